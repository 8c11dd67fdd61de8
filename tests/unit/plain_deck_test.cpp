// ---------------------------------------------------------------------------
// plain_deck_test.cpp
// Plain batch deck against TACT's own record
// ---------------------------------------------------------------------------
#include "audit/decks.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

#include <fmt/format.h>

#include <gtest/gtest.h>

#include "batch_run.h"
#include "child_process.h"
#include "engine/netlist.h"
#include "ring/drive.h"
#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

// sg13g2_inv_1 A rising at the typical corner: small, and it loads PSP
// through pre_osdi, which is the part of a plain deck most easily wrong
TEST(PlainDeck, ChargeAndDelayEqualTheRecord)
{
    const std::string ngspice = program_path("ngspice");
    ASSERT_FALSE(ngspice.empty()) << "ngspice is not on PATH, so the plain deck cannot run";

    const Kit kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", "sg13g2");
    const KitCorner& corner = kit.corners.front();
    const std::string cell = kit.driver_cell;
    const Scratch scratch("tact_plain");
    const fs::path& folder = scratch.path();
    AuditPaths paths;
    paths.root = TACT_SOURCE_DIR;
    paths.build = folder / "build";

    // decks of the audit's plan
    const auto decks = write_plain_decks(paths, kit, corner, {cell}, folder / "decks");
    ASSERT_EQ(decks.size(), 2u) << "one state per edge of the inverter's A";
    const PlainDeck& deck = decks.front().measurement.edge == Edge::Rise ? decks.front() : decks.back();
    ASSERT_EQ(deck.measurement.edge, Edge::Rise);

    // TACT's record of the same measurement
    const LibertyLibrary shipped = read_liberty(corner.liberty, {cell});
    HarnessSetup setup;
    setup.kit = &kit;
    setup.corner = &corner;
    setup.shipped = &shipped;
    setup.cell = cell;
    setup.netlists = prepare_netlists(kit, {cell}, fs::absolute(paths.build / "netlist").string(), TACT_SOURCE_DIR);
    setup.template_path = std::string(TACT_SOURCE_DIR) + "/decks/harness.sp";
    const Harness harness(setup);
    fs::create_directories(folder / "run");
    const auto [status, report] = simulate_in_child(
        [&](Session& session) {
            harness.load(session);
            const Record record = harness.measure(session, deck.measurement.pin, deck.measurement.edge,
                                                  deck.measurement.state);
            return fmt::format("{:.12e} {:.12e}", record.windows.q_delay, record.driver_delay);
        },
        folder / "run");
    ASSERT_EQ(status, 0) << report;
    double record_charge = 0, record_delay = 0;
    std::istringstream(report) >> record_charge >> record_delay;

    // the same measurement as a plain batch deck, with no .spiceinit and an empty HOME
    fs::create_directories(folder / "home");
    fs::create_directories(folder / "plain");
    const fs::path log_path = folder / "plain" / "ngspice.log";
    const std::string command = fmt::format("cd '{}' && env HOME='{}' '{}' -b -n '{}' > '{}' 2>&1",
                                            (folder / "plain").string(), (folder / "home").string(), ngspice,
                                            (folder / "decks" / deck.file).string(), log_path.string());
    const int exit_code = std::system(command.c_str());
    std::ifstream in(log_path);
    const std::string log((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    ASSERT_EQ(exit_code, 0) << log;
    const double plain_q = meas_value(log, plain_charge);
    const double plain_d = meas_value(log, plain_delay);

    // Charge is held to 0.05 % and delay to 0.001 % of the record, because both
    // integrate the same accepted points and a threshold moved by 1 % of itself
    // already shifts the delay by about 0.5 %.
    std::printf("charge %.6e C plain, %.6e C TACT (%+.4f %%); delay %.5f ps plain, %.5f ps TACT (%+.5f %%)\n",
                plain_q, record_charge, (plain_q / record_charge - 1) * 100, plain_d * 1e12, record_delay * 1e12,
                (plain_d / record_delay - 1) * 100);
    ASSERT_GT(record_charge, 0) << "a rising pin draws positive charge";
    EXPECT_NEAR(plain_q / record_charge, 1, 0.0005);
    EXPECT_NEAR(plain_d / record_delay, 1, 0.00001);
}

// sg13g2_inv_1 A rising at the typical corner with the driver ramped over
// the slowest input transition of the inv_1 table, the greatest value of the
// ring pin's range in the timing library. The plain deck takes the circuit of
// the audit's deck and the ramped harness's own commands, and ngspice's
// measure in batch mode takes the charge.
TEST(PlainDeck, SlowestDriverRampChargeEqualsTheRecord)
{
    const std::string ngspice = program_path("ngspice");
    ASSERT_FALSE(ngspice.empty()) << "ngspice is not on PATH, so the plain deck cannot run";

    const Kit kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", "sg13g2");
    const KitCorner& corner = kit.corners.front();
    const std::string cell = kit.driver_cell;
    const Scratch scratch("tact_plain_ramp");
    const fs::path& folder = scratch.path();
    AuditPaths paths;
    paths.root = TACT_SOURCE_DIR;
    paths.build = folder / "build";

    const auto decks = write_plain_decks(paths, kit, corner, {cell}, folder / "decks");
    const PlainDeck& deck = decks.front().measurement.edge == Edge::Rise ? decks.front() : decks.back();
    ASSERT_EQ(deck.measurement.edge, Edge::Rise);

    // harness at the slowest ramp, and at the template's own
    const CellSetups prepared = prepare_cells(paths, kit, corner, {cell});
    HarnessSetup setup = prepared.setup_of(kit, corner, cell);
    const Harness fast_harness(setup);
    const std::vector<double> ramps = drive_ramps(kit, prepared.shipped, 1.0);
    setup.ramp = ramps.back();
    ASSERT_NEAR(setup.ramp, 2.5074e-9 / 0.6, 1e-12) << "the slowest sg13g2_inv_1 input transition, 20 to 80 %";
    const Harness harness(setup);
    EXPECT_NEAR(harness.timing().stop - fast_harness.timing().stop, setup.ramp - fast_harness.timing().ramp, 1e-12);

    fs::create_directories(folder / "run");
    const auto [status, report] = simulate_in_child(
        [&](Session& session) {
            harness.load(session);
            const Record slow = harness.measure(session, deck.measurement.pin, Edge::Rise, deck.measurement.state);
            fast_harness.load(session);
            const Record fast =
                fast_harness.measure(session, deck.measurement.pin, Edge::Rise, deck.measurement.state);
            return fmt::format("{:.12e} {:.12e}", slow.windows.q_delay, fast.windows.q_delay);
        },
        folder / "run");
    ASSERT_EQ(status, 0) << report;
    double record_charge = 0, fast_charge = 0;
    std::istringstream(report) >> record_charge >> fast_charge;

    // circuit of the audit's deck, commands of the ramped harness, measures of the audit's deck
    const std::string text = deck.text;
    const size_t control = text.find(".control\n");
    const size_t tran = text.find("\ntran ", control);
    const size_t measures = text.find('\n', tran + 1) + 1;
    ASSERT_NE(control, std::string::npos);
    ASSERT_NE(tran, std::string::npos);
    std::string plain = text.substr(0, control) + ".control\nset num_threads=1\n";
    for (const auto& library : kit.osdi) plain += "pre_osdi " + library + "\n";
    for (const auto& line : harness.script(deck.measurement.pin, Edge::Rise, deck.measurement.state))
        plain += line + "\n";
    plain += text.substr(measures);
    const std::string log = run_batch(folder / "plain", "ramp", plain);
    const double plain_q = meas_value(log, plain_charge);

    std::printf("charge at a %.4g ns ramp %.6e C plain, %.6e C TACT (%+.4f %%), %.6e C at the template's ramp\n",
                setup.ramp * 1e9, plain_q, record_charge, (plain_q / record_charge - 1) * 100, fast_charge);
    ASSERT_GT(record_charge, 0) << "a rising pin draws positive charge";
    EXPECT_NEAR(plain_q / record_charge, 1, 0.0005);
    EXPECT_GT(record_charge / fast_charge, 1.05) << "the slow ramp must raise the charge, as the ring report shows";
}

// A flip-flop keeps the template's ramp, because its sequence is timed by it
TEST(PlainDeck, DriverRampOfAFlipFlopFails)
{
    const Kit kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", "sg13g2");
    const KitCorner& corner = kit.corners.front();
    const Scratch scratch("tact_plain_ramp_ff");
    AuditPaths paths;
    paths.root = TACT_SOURCE_DIR;
    paths.build = scratch.path() / "build";
    const CellSetups prepared = prepare_cells(paths, kit, corner, {"sg13g2_sdfrbpq_1"});
    HarnessSetup setup = prepared.setup_of(kit, corner, "sg13g2_sdfrbpq_1");
    setup.ramp = 1e-9;
    EXPECT_THROW(Harness{setup}, std::runtime_error);
}

// sky130_fd_sc_hd__nor2_8 B with A=0 at the typical corner, both edges. The
// slew window of each edge must differ from the delay window and from the
// other edge's slew window, so an exchange of either cannot pass.
TEST(PlainDeck, SlewChargeEqualsTheRecordOnBothEdges)
{
    const std::string ngspice = program_path("ngspice");
    ASSERT_FALSE(ngspice.empty()) << "ngspice is not on PATH, so the plain deck cannot run";

    const Kit kit = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", "sky130hd");
    const KitCorner& corner = kit.corners.front();
    ASSERT_EQ(corner.name, "tt_025C_1v80");
    const std::string cell = "sky130_fd_sc_hd__nor2_8";
    const std::string pin = "B";
    const std::string state = "A=0";
    const Scratch scratch("tact_plain_slew");
    const fs::path& folder = scratch.path();
    AuditPaths paths;
    paths.root = TACT_SOURCE_DIR;
    paths.build = folder / "build";

    // decks of the audit's plan, B in its sensitizing state
    const auto decks = write_plain_decks(paths, kit, corner, {cell}, folder / "decks");
    std::map<Edge, const PlainDeck*> chosen;
    for (const auto& deck : decks)
        if (deck.measurement.pin == pin && deck.measurement.state.text() == state) {
            ASSERT_EQ(chosen.count(deck.measurement.edge), 0u) << "two decks of " << pin << " "
                                                               << edge_name(deck.measurement.edge);
            chosen[deck.measurement.edge] = &deck;
        }
    ASSERT_EQ(chosen.size(), 2u) << "the plan has no " << pin << " deck of one edge in state " << state;

    // harness of TACT's records
    const CellSetups prepared = prepare_cells(paths, kit, corner, {cell});
    const Harness harness(prepared.setup_of(kit, corner, cell));
    const Thresholds& thresholds = prepared.shipped.thresholds;

    struct Result {
        double plain_slew   = 0;
        double record_slew  = 0;
        double record_delay = 0;
    };
    std::map<Edge, Result> results;
    const std::map<Edge, double> audit_slew = {{Edge::Rise, 21.90e-15}, {Edge::Fall, 15.52e-15}};

    for (const auto& [edge, deck] : chosen) {
        const std::string label = edge_name(edge);
        Result& result = results[edge];

        // TACT's record
        const fs::path run = folder / ("run_" + label);
        fs::create_directories(run);
        const auto [status, report] = simulate_in_child(
            [&](Session& session) {
                harness.load(session);
                const Record record = harness.measure(session, pin, edge, deck->measurement.state);
                return fmt::format("{:.12e} {:.12e}", record.windows.c_slew, record.windows.c_delay);
            },
            run);
        ASSERT_EQ(status, 0) << report;
        std::istringstream(report) >> result.record_slew >> result.record_delay;

        // plain deck, with C_slew signed positive on both edges
        const std::string log = run_batch(folder / ("plain_" + label), label, deck->text);
        const double q_slew = meas_value(log, plain_slew_charge);
        const double dv_slew = (thresholds.slew_upper(edge) - thresholds.slew_lower(edge)) / 100 * corner.vdd;
        result.plain_slew = q_slew / (edge == Edge::Rise ? dv_slew : -dv_slew);

        std::printf("%s: C_slew %.6f fF plain, %.6f fF TACT (%+.4f %%); C_delay %.6f fF TACT\n", label.c_str(),
                    result.plain_slew * 1e15, result.record_slew * 1e15,
                    (result.plain_slew / result.record_slew - 1) * 100, result.record_delay * 1e15);
        ASSERT_GT(result.record_slew, 0);
        EXPECT_NEAR(result.plain_slew / result.record_slew, 1, 0.001);
        EXPECT_NEAR(result.plain_slew / audit_slew.at(edge), 1, 0.01);
    }

    // The other window and the other edge lie far outside the 0.1 % match.
    for (const auto& [edge, result] : results) {
        const Edge other = edge == Edge::Rise ? Edge::Fall : Edge::Rise;
        EXPECT_GT(std::fabs(result.plain_slew / result.record_delay - 1), 0.05)
            << edge_name(edge) << " C_slew is close to its C_delay";
        EXPECT_GT(std::fabs(result.plain_slew / results.at(other).record_slew - 1), 0.05)
            << edge_name(edge) << " C_slew is close to the " << edge_name(other) << " record";
    }
}

}  // namespace
}  // namespace tact

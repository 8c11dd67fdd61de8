// ---------------------------------------------------------------------------
// plain_deck_test.cpp
// Plain batch deck against TACT's own record
// ---------------------------------------------------------------------------
#include "audit/decks.h"

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <fmt/format.h>

#include <gtest/gtest.h>

#include "batch_run.h"
#include "child_process.h"
#include "engine/netlist.h"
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

}  // namespace
}  // namespace tact

// ---------------------------------------------------------------------------
// decks.cpp
// Plain ngspice batch decks of the audit's plan
// ---------------------------------------------------------------------------
#include "audit/decks.h"

#include <fstream>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "engine/text.h"

namespace tact {

namespace fs = std::filesystem;

namespace {

Edge opposite(Edge edge) { return edge == Edge::Rise ? Edge::Fall : Edge::Rise; }

}  // namespace

// ---------------------------------------------------------------------------
// One deck
// ---------------------------------------------------------------------------
std::string plain_deck(const Harness& harness, const Kit& kit, const KitCorner& corner, const std::string& cell,
                       const Thresholds& thresholds, const Measurement& measurement)
{
    const std::string& pin = measurement.pin;
    const Edge edge = measurement.edge;
    const PinState& state = measurement.state;
    const std::vector<std::string>& circuit = harness.deck();
    if (circuit.size() < 2 || lower(circuit.back()) != ".end")
        throw std::runtime_error(fmt::format("{} {}: harness deck does not end with .end", kit.name, cell));

    std::ostringstream deck;
    deck << fmt::format("* TACT plain deck {} {} {} {} {} state '{}'\n", kit.name, corner.name, cell, pin,
                        edge_name(edge), state.text());
    for (size_t k = 1; k + 1 < circuit.size(); ++k) deck << circuit[k] << "\n";

    // control block
    deck << "\n.control\n";
    deck << "set num_threads=1\n";

    // OSDI models must be registered before the circuit is parsed, which
    // pre_osdi does in batch mode; a plain osdi line comes too late
    for (const auto& library : kit.osdi) deck << "pre_osdi " << library << "\n";

    // measurement script, with the current of each driver-off point printed
    std::string off_output;
    for (const auto& line : harness.script(pin, edge, state)) {
        deck << line << "\n";
        if (line.rfind("* off ", 0) == 0) std::istringstream(line.substr(6)) >> off_output;
        if (line == "op") deck << fmt::format("print i({})\n", hold_of(off_output));
    }

    // The window ends at another result, which a netlist .meas line cannot
    // take (ngspice 45 stops on an undefined parameter), so the measurements
    // are meas commands after the transient, where $& reads the result.
    const double vdd = corner.vdd;
    const std::string start = spice_value(harness.edge_start(state));
    const Edge driver_edge = opposite(edge);
    deck << fmt::format("meas tran t_threshold when v({})={} {}=1 td={}\n", node_of(pin),
                        spice_value(thresholds.input(edge) / 100 * vdd), edge_name(edge), start);
    deck << fmt::format("meas tran {} integ i({}) from={} to=$&t_threshold\n", plain_charge, sense_of(pin), start);

    // slew window, from the threshold the pin crosses first
    const bool rise           = edge == Edge::Rise;
    const std::string first   = rise ? "t_lower" : "t_upper";
    const std::string second  = rise ? "t_upper" : "t_lower";
    const double v_first      = (rise ? thresholds.slew_lower(edge) : thresholds.slew_upper(edge)) / 100 * vdd;
    const double v_second     = (rise ? thresholds.slew_upper(edge) : thresholds.slew_lower(edge)) / 100 * vdd;
    deck << fmt::format("meas tran {} when v({})={} {}=1 td={}\n", first, node_of(pin), spice_value(v_first),
                        edge_name(edge), start);
    deck << fmt::format("meas tran {} when v({})={} {}=1 td=$&{}\n", second, node_of(pin), spice_value(v_second),
                        edge_name(edge), first);
    deck << fmt::format("meas tran {} integ i({}) from=$&{} to=$&{}\n", plain_slew_charge, sense_of(pin), first,
                        second);

    deck << fmt::format("meas tran {} trig v(drive_in_{}) val={} {}=1 td={} targ v({}) val={} {}=1 td={}\n",
                        plain_delay, lower(pin), spice_value(thresholds.input(driver_edge) / 100 * vdd),
                        edge_name(driver_edge), start, node_of(pin),
                        spice_value(thresholds.output(edge) / 100 * vdd), edge_name(edge), start);
    deck << "quit\n.endc\n.end\n";
    return deck.str();
}

// ---------------------------------------------------------------------------
// Every deck of the plan
// ---------------------------------------------------------------------------
std::vector<PlainDeck> write_plain_decks(const AuditPaths& paths, const Kit& kit, const KitCorner& corner,
                                         const std::vector<std::string>& only_cells, const fs::path& out)
{
    const CellSetups prepared = prepare_cells(paths, kit, corner, only_cells);
    const LibertyLibrary& shipped = prepared.shipped;

    fs::create_directories(out);
    std::vector<PlainDeck> decks;
    std::ostringstream list;
    for (const auto& kit_cell : prepared.cells) {
        const LibertyCell& cell = shipped.cell(kit_cell.name);
        const HarnessSetup setup = prepared.setup_of(kit, corner, cell.name);
        const Harness harness(setup);

        int index = 0;
        for (const auto& job : split_jobs(cell, plan_measurements(cell, kit_cell.ties)))
            for (const auto& measurement : job) {
                PlainDeck deck;
                deck.file = fmt::format("{}_{:03}.sp", cell.name, index++);
                deck.cell = cell.name;
                deck.measurement = measurement;
                deck.text = plain_deck(harness, kit, corner, cell.name, shipped.thresholds, measurement);

                std::ofstream file(out / deck.file);
                if (!(file << deck.text)) throw std::runtime_error("cannot write " + (out / deck.file).string());
                list << fmt::format("{}\t{}\t{}\t{}\t{}\n", deck.file, deck.cell, measurement.pin,
                                    edge_name(measurement.edge), measurement.state.text());
                decks.push_back(std::move(deck));
            }
    }

    std::ofstream file(out / "decks.txt");
    if (!(file << list.str())) throw std::runtime_error("cannot write " + (out / "decks.txt").string());
    return decks;
}

}  // namespace tact

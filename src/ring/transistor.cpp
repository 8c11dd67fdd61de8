// ---------------------------------------------------------------------------
// transistor.cpp
// Ring oscillators and ramp-driven ring stages in ngspice
// ---------------------------------------------------------------------------
#include "ring/transistor.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "engine/harness.h"
#include "engine/models.h"
#include "engine/text.h"
#include "liberty/table.h"

namespace tact {

// ---------------------------------------------------------------------------
// Period
// ---------------------------------------------------------------------------
std::vector<double> level_crossings(const Samples& samples, double level, Edge edge)
{
    check_samples(samples, "waveform");
    if (!std::isfinite(level)) throw MeasureError(fmt::format("waveform: crossing level {} is not finite", level));

    std::vector<double> times;
    for (size_t k = 1; k < samples.time.size(); ++k) {
        const double va = samples.value[k - 1];
        const double vb = samples.value[k];
        const bool crossed = edge == Edge::Rise ? (va < level && vb >= level) : (va > level && vb <= level);
        if (!crossed) continue;
        const double ta = samples.time[k - 1];
        times.push_back(ta + (level - va) / (vb - va) * (samples.time[k] - ta));
    }
    return times;
}

double ring_period(const Samples& node, double level, const std::string& ring, const std::string& corner)
{
    std::vector<double> rising;
    try {
        rising = level_crossings(node, level, Edge::Rise);
    } catch (const std::exception& error) {
        throw MeasureError(fmt::format("ring {} at {}: {}", ring, corner, error.what()));
    }
    if (static_cast<int>(rising.size()) < ring_last_crossing)
        throw MeasureError(fmt::format("ring {} at {}: {} rising crossings of {:.4g} V, the period needs {}", ring,
                                       corner, rising.size(), level, ring_last_crossing));
    const double first = rising[ring_first_crossing - 1];
    const double last = rising[ring_last_crossing - 1];
    return (last - first) / (ring_last_crossing - ring_first_crossing);
}

// ---------------------------------------------------------------------------
// Set-up
// ---------------------------------------------------------------------------
const char* variant_name(RingVariant variant)
{
    switch (variant) {
    case RingVariant::Audit: return "audit";
    case RingVariant::Schematic: return "schematic";
    case RingVariant::DiscreteModels: return "discrete_models";
    }
    return "unknown";
}

double read_slew_derate(const std::string& liberty_path)
{
    std::ifstream in(liberty_path);
    if (!in) throw std::runtime_error("cannot read Liberty file " + liberty_path);

    // the header ends at the first cell group
    static const std::regex cell_pattern(R"(^\s*cell\s*\()");
    static const std::regex derate_pattern(R"(^\s*slew_derate_from_library\s*:\s*([^;\s]+)\s*;)");
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (std::regex_search(line, cell_pattern)) break;
        std::smatch match;
        if (line.find("slew_derate_from_library") == std::string::npos) continue;
        if (!std::regex_search(line, match, derate_pattern))
            throw std::runtime_error(fmt::format("{}:{}: unreadable slew_derate_from_library", liberty_path, number));
        double value = 0;
        try {
            value = parse_spice_number(match[1].str());
        } catch (const std::exception& error) {
            throw std::runtime_error(fmt::format("{}:{}: {}", liberty_path, number, error.what()));
        }
        if (!(value > 0) || value > 1)
            throw std::runtime_error(
                fmt::format("{}:{}: slew_derate_from_library {} lies outside (0, 1]", liberty_path, number, value));
        return value;
    }
    throw std::runtime_error(liberty_path + ": header has no slew_derate_from_library");
}

std::vector<std::string> ring_cells(const Kit& kit)
{
    std::vector<std::string> cells;
    for (const auto& ring : kit.rings)
        if (std::find(cells.begin(), cells.end(), ring.cell) == cells.end()) cells.push_back(ring.cell);
    return cells;
}

// The schematic file gives sizes such as w=650000u, which is 0.65 as a
// number. The sky130 model libraries set .option scale=1.0u themselves, so
// this is 0.65 um, as the extraction's w=0.65 is, and no scale is added here.
std::map<std::string, Subckt> schematic_netlists(const Kit& kit)
{
    if (kit.ring_variants.schematic.empty())
        throw std::runtime_error(kit.source_file + ": kit " + kit.name + " has no schematic netlist for the rings");
    std::map<std::string, Subckt> netlists;
    for (const auto& cell : ring_cells(kit)) netlists[cell] = read_subckt(kit.ring_variants.schematic, cell);
    return netlists;
}

namespace {

const Subckt& subckt_of(const RingSetup& setup, const std::string& cell)
{
    auto found = setup.netlists.find(cell);
    if (found == setup.netlists.end()) throw std::runtime_error("no netlist prepared for " + cell);
    return found->second;
}

const KitRing& ring_named(const Kit& kit, const std::string& name)
{
    for (const auto& ring : kit.rings)
        if (ring.name == name) return ring;
    throw std::runtime_error(fmt::format("kit {} has no ring {}", kit.name, name));
}

// Instance of a ring cell by port name, with the ring's ties on the supplies
std::string instance(const RingSetup& setup, const KitRing& ring, const std::string& name, const std::string& input,
                     const std::string& output)
{
    const Subckt& subckt = subckt_of(setup, ring.cell);
    std::string line = name;
    for (const auto& port : subckt.ports) {
        auto supply = setup.kit->supplies.find(port);
        auto tie = ring.ties.find(port);
        if (supply != setup.kit->supplies.end())
            line += " " + supply->second;
        else if (port == ring.input)
            line += " " + input;
        else if (port == ring.output)
            line += " " + output;
        else if (tie != ring.ties.end())
            line += tie->second ? " vdd" : " 0";
        else
            throw std::runtime_error(
                fmt::format("{}: port {} of {} is neither in ring {} nor tied", subckt.path, port, ring.cell, ring.name));
    }
    return line + " " + ring.cell;
}

std::string models_and_netlists(const RingSetup& setup, std::string text)
{
    const Kit& kit = *setup.kit;
    std::string models = kit.models;
    if (setup.variant == RingVariant::DiscreteModels) {
        if (kit.ring_variants.discrete_models.empty())
            throw std::runtime_error(kit.source_file + ": kit " + kit.name + " has no discrete-bin models");
        models = kit.ring_variants.discrete_models;
    }
    std::set<std::string> files;
    for (const auto& entry : setup.netlists) files.insert(entry.second.path);
    std::string netlists;
    for (const auto& file : files) netlists += fmt::format(".include \"{}\"\n", file);

    text = fill_placeholder(text, "temperature", spice_value(setup.corner->temperature));
    text = fill_placeholder(text, "models", model_section(models, setup.corner->section));
    text = fill_placeholder(text, "netlists", netlists);
    return fill_placeholder(text, "vdd", spice_value(setup.corner->vdd));
}

std::vector<std::string> deck_lines(const std::string& title, const std::string& text)
{
    std::vector<std::string> deck{title};
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) deck.push_back(line);
    return deck;
}

void check_setup(const RingSetup& setup)
{
    if (!setup.kit || !setup.corner) throw std::runtime_error("ring set-up has no kit or corner");
    if (setup.kit->rings.empty()) throw std::runtime_error(setup.kit->source_file + ": kit has no ring");
    if (!(setup.slew_derate > 0) || setup.slew_derate > 1)
        throw std::runtime_error(fmt::format("{} {}: slew derate {} lies outside (0, 1]", setup.kit->name,
                                             setup.corner->name, setup.slew_derate));
    const Thresholds& levels = setup.thresholds;
    for (Edge edge : {Edge::Rise, Edge::Fall})
        if (!(levels.slew_lower(edge) > 0 && levels.slew_lower(edge) < levels.output(edge)
              && levels.output(edge) < levels.slew_upper(edge) && levels.slew_upper(edge) < 100
              && levels.input(edge) > 0 && levels.input(edge) < 100))
            throw std::runtime_error(fmt::format("{} {}: thresholds of the {} edge are not ordered within 0 % to 100 %",
                                                 setup.kit->name, setup.corner->name, edge_name(edge)));
}

// OSDI libraries stay registered for the life of the process
void load_osdi(Session& session, const Kit& kit)
{
    static std::set<std::string> loaded;
    for (const auto& library : kit.osdi) {
        if (loaded.count(library)) continue;
        session.command("osdi " + library);
        loaded.insert(library);
    }
}

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::string ring_node(const KitRing& ring, int index) { return lower(fmt::format("ring_{}_{}", ring.name, index)); }

int measured_stage(const KitRing& ring) { return ring.stages / 2; }

double last_before(const std::vector<double>& times, double limit)
{
    double found = NAN;
    for (double time : times)
        if (time <= limit) found = time;
    return found;
}

double first_after(const std::vector<double>& times, double limit)
{
    for (double time : times)
        if (time > limit) return time;
    return NAN;
}

// threshold-to-threshold time of the edge that crosses its middle at middle
double edge_transition(const Samples& node, Edge edge, double middle, const Thresholds& thresholds, double vdd)
{
    const double lower = thresholds.slew_lower(edge) / 100 * vdd;
    const double upper = thresholds.slew_upper(edge) / 100 * vdd;
    const double first_level = edge == Edge::Rise ? lower : upper;
    const double second_level = edge == Edge::Rise ? upper : lower;
    const double first = last_before(level_crossings(node, first_level, edge), middle);
    const double second = first_after(level_crossings(node, second_level, edge), middle);
    if (std::isnan(first) || std::isnan(second))
        throw MeasureError(fmt::format("{} edge at {:.6g} s has no slew threshold crossing on both sides",
                                       edge_name(edge), middle));
    return second - first;
}

Edge other(Edge edge) { return edge == Edge::Rise ? Edge::Fall : Edge::Rise; }

// crossing times of edge_shares by the edge whose middle is near `middle`,
// from the first share, in units of the edge's slew-threshold time
std::vector<double> edge_shape(const Samples& node, Edge edge, double middle, const Thresholds& thresholds,
                               double vdd)
{
    auto level = [&](double share) { return (edge == Edge::Rise ? share : 1 - share) * vdd; };
    double half = NAN;
    for (double time : level_crossings(node, level(0.5), edge))
        if (std::isnan(half) || std::fabs(time - middle) < std::fabs(half - middle)) half = time;
    if (std::isnan(half))
        throw MeasureError(fmt::format("{} edge at {:.6g} s has no middle", edge_name(edge), middle));
    // a share counts only between the edges of the other direction around it
    const auto others = level_crossings(node, level(0.5), other(edge));
    const double after = last_before(others, half), before = first_after(others, half);
    std::vector<double> times;
    for (double share : edge_shares) {
        const auto crossings = level_crossings(node, level(share), edge);
        const double time = share < 0.5 ? last_before(crossings, half) : share > 0.5 ? first_after(crossings, half)
                                                                                      : half;
        if (std::isnan(time) || (!std::isnan(after) && time <= after) || (!std::isnan(before) && time >= before))
            throw MeasureError(fmt::format("{} edge at {:.6g} s does not reach {:.0f} % of the swing", edge_name(edge),
                                           middle, 100 * share));
        times.push_back(time);
    }
    const double threshold_time = edge_transition(node, edge, half, thresholds, vdd);
    const double origin = times.front();
    for (double& time : times) time = (time - origin) / threshold_time;
    return times;
}

// rings of the circuit, in the kit's order
std::vector<KitRing> circuit_rings(const RingSetup& setup)
{
    std::vector<KitRing> rings;
    for (const auto& ring : setup.kit->rings)
        if (setup.only_ring.empty() || ring.name == setup.only_ring) rings.push_back(ring);
    if (rings.empty())
        throw std::runtime_error(fmt::format("{}: the kit has no ring {}", setup.kit->source_file, setup.only_ring));
    return rings;
}

}  // namespace

// ---------------------------------------------------------------------------
// Way 1
// ---------------------------------------------------------------------------
std::vector<std::string> ring_deck(const RingSetup& setup)
{
    check_setup(setup);
    const Kit& kit = *setup.kit;
    const double vdd = setup.corner->vdd;

    // Alternate levels around each ring. The stages are odd, so the last
    // stage and node 0 disagree, and that conflict starts the ring.
    std::string rings, initial;
    std::set<std::string> saves;
    for (const auto& ring : circuit_rings(setup)) {
        if (ring.stages < 3 || ring.stages % 2 == 0)
            throw std::runtime_error(fmt::format("{}:{}: ring {} needs an odd number of 3 or more stages",
                                                 kit.source_file, ring.line, ring.name));
        rings += fmt::format("* ring {} of {} stages of {}\n", ring.name, ring.stages, ring.cell);
        initial += ".ic";
        for (int k = 0; k < ring.stages; ++k) {
            const std::string input = ring_node(ring, k);
            const std::string output = ring_node(ring, (k + 1) % ring.stages);
            rings += instance(setup, ring, lower(fmt::format("x{}_{}", ring.name, k)), input, output) + "\n";
            initial += fmt::format(" v({})={}", input, spice_value(k % 2 == 0 ? 0.0 : vdd));
        }
        initial += "\n";
        const int stage = measured_stage(ring);
        saves.insert(ring_node(ring, 0));
        saves.insert(ring_node(ring, stage));
        saves.insert(ring_node(ring, stage + 1));
    }

    std::string save_list;
    for (const auto& node : saves) save_list += fmt::format(" v({})", node);

    std::string text = models_and_netlists(setup, read_text_file(setup.ring_template));
    text = fill_placeholder(text, "rings", rings);
    text = fill_placeholder(text, "initial", initial);
    text = fill_placeholder(text, "saves", save_list);
    return deck_lines(fmt::format("* TACT rings {} {} {}{}", kit.name, setup.corner->name, variant_name(setup.variant),
                                  setup.only_ring.empty() ? "" : " " + setup.only_ring),
                      text);
}

std::vector<RingResult> evaluate_rings(const RingSetup& setup, const Transient& run)
{
    check_setup(setup);
    const double vdd = setup.corner->vdd;
    const std::string& corner = setup.corner->name;
    const Thresholds& thresholds = setup.thresholds;

    std::vector<RingResult> results;
    for (const auto& ring : circuit_rings(setup)) {
        RingResult result;
        result.ring = ring.name;
        result.cell = ring.cell;
        result.stages = ring.stages;
        result.measured_stage = measured_stage(ring);

        const Samples node = run.samples(ring_node(ring, 0));
        const std::vector<double> rising = level_crossings(node, vdd / 2, Edge::Rise);
        result.rising_crossings = static_cast<int>(rising.size());
        if (rising.empty())
            throw MeasureError(fmt::format("ring {} at {} does not oscillate", ring.name, corner));
        result.period = ring_period(node, vdd / 2, ring.name, corner);
        const double window_start = rising[ring_first_crossing - 1];
        const double window_end = rising[ring_last_crossing - 1];

        // stage edges whose output crosses its delay threshold in the window
        const Samples input = run.samples(ring_node(ring, result.measured_stage));
        const Samples output = run.samples(ring_node(ring, result.measured_stage + 1));
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            StageEdge& stage = edge == Edge::Rise ? result.rise : result.fall;
            const Edge input_edge = other(edge);
            const std::vector<double> input_times =
                level_crossings(input, thresholds.input(input_edge) / 100 * vdd, input_edge);
            const std::vector<double> output_times =
                level_crossings(output, thresholds.output(edge) / 100 * vdd, edge);
            try {
                for (double out_time : output_times) {
                    if (out_time < window_start || out_time >= window_end) continue;
                    const double in_time = last_before(input_times, out_time);
                    if (std::isnan(in_time))
                        throw MeasureError(fmt::format("output edge at {:.6g} s has no input edge before it", out_time));
                    stage.delay += out_time - in_time;
                    stage.input_transition += edge_transition(input, input_edge, in_time, thresholds, vdd);
                    const std::vector<double> shape = edge_shape(input, input_edge, in_time, thresholds, vdd);
                    if (stage.input_shape.empty()) stage.input_shape.assign(shape.size(), 0.0);
                    for (size_t k = 0; k < shape.size(); ++k) stage.input_shape[k] += shape[k];
                    stage.output_transition += edge_transition(output, edge, out_time, thresholds, vdd);
                    ++stage.cycles;
                }
            } catch (const std::exception& error) {
                throw MeasureError(fmt::format("ring {} at {}, stage {} output {}: {}", ring.name, corner,
                                               result.measured_stage, edge_name(edge), error.what()));
            }
            const int expected = ring_last_crossing - ring_first_crossing;
            if (stage.cycles != expected)
                throw MeasureError(fmt::format("ring {} at {}, stage {} output {}: {} edges between crossings {} and "
                                               "{}, expected {}",
                                               ring.name, corner, result.measured_stage, edge_name(edge),
                                               stage.cycles, ring_first_crossing, ring_last_crossing, expected));
            stage.delay /= stage.cycles;
            stage.input_transition /= stage.cycles;
            stage.output_transition /= stage.cycles;
            for (double& time : stage.input_shape) time /= stage.cycles;
        }
        results.push_back(result);
    }
    return results;
}

std::vector<std::pair<double, double>> normalised_edge(const std::vector<double>& rise_shape,
                                                       const std::vector<double>& fall_shape)
{
    if (rise_shape.size() != edge_shares.size() || fall_shape.size() != edge_shares.size())
        throw std::runtime_error("an edge shape does not hold a time for every share");
    std::vector<std::pair<double, double>> points;
    for (size_t k = 0; k < edge_shares.size(); ++k) {
        const double time = 0.5 * (rise_shape[k] + fall_shape[k]);
        if (!std::isfinite(time) || (!points.empty() && !(time > points.back().first)))
            throw std::runtime_error(fmt::format("the edge shape does not advance at {:.0f} % of the swing",
                                                 100 * edge_shares[k]));
        points.emplace_back(time, edge_shares[k]);
    }

    // outermost segments carried on to the rails
    auto carried = [](const std::pair<double, double>& from, const std::pair<double, double>& to, double share) {
        return from.first + (share - from.second) * (to.first - from.first) / (to.second - from.second);
    };
    const double start = carried(points[0], points[1], 0.0);
    const double end = carried(points[points.size() - 2], points.back(), 1.0);
    points.insert(points.begin(), {start, 0.0});
    points.emplace_back(end, 1.0);
    for (auto& point : points) point.first -= start;
    return points;
}

RingRun run_rings(Session& session, const RingSetup& setup)
{
    const std::vector<std::string> deck = ring_deck(setup);
    const auto params = read_deck_params(read_text_file(setup.ring_template), setup.ring_template);
    auto take = [&](const std::string& key) { return deck_param(params, key, setup.ring_template); };
    const double step = take("tact_ring_step");
    double stop = 0;
    for (const auto& ring : circuit_rings(setup))
        stop = std::max(stop, take(lower("tact_ring_stop_" + setup.kit->name + "_" + ring.name)));
    const double max_step = take("tact_ring_max_step");

    RingRun out;
    out.kit = setup.kit->name;
    out.corner = setup.corner->name;
    out.variant = setup.variant;

    auto start = std::chrono::steady_clock::now();
    load_osdi(session, *setup.kit);
    session.load_circuit(deck);
    out.load_seconds = seconds_since(start);

    start = std::chrono::steady_clock::now();
    const Transient run = session.transient(step, stop, max_step);
    out.transient_seconds = seconds_since(start);
    out.time_points = run.time.size();

    out.rings = evaluate_rings(setup, run);
    return out;
}

// ---------------------------------------------------------------------------
// Ramp-driven stages
// ---------------------------------------------------------------------------
namespace {

struct StageTiming {
    double start = 0, settle = 0, step = 0, max_step = 0;
};

StageTiming stage_timing(const RingSetup& setup)
{
    const auto params = read_deck_params(read_text_file(setup.stage_template), setup.stage_template);
    auto take = [&](const std::string& key) { return deck_param(params, key, setup.stage_template); };
    return {take("tact_stage_start"), take("tact_stage_settle"), take("tact_stage_step"),
            take("tact_stage_max_step")};
}

// full rail-to-rail ramp of an input edge whose threshold time is given
double full_ramp(const RingSetup& setup, Edge input_edge, double threshold_time)
{
    require_positive(threshold_time, "input transition");
    return threshold_time / ramp_transition(1.0, setup.thresholds, input_edge, 1.0);
}

// time of a share on a (time, share) edge, by linear interpolation
double share_time(const std::vector<std::pair<double, double>>& shape, double share)
{
    for (size_t k = 1; k < shape.size(); ++k)
        if (shape[k].second >= share && shape[k].second > shape[k - 1].second)
            return shape[k - 1].first + (share - shape[k - 1].second) / (shape[k].second - shape[k - 1].second) *
                                            (shape[k].first - shape[k - 1].first);
    throw std::runtime_error(fmt::format("the input waveform never reaches {:.0f} % of the swing", 100 * share));
}

// seconds per unit of the waveform's time for an input edge of the given
// threshold time
double waveform_scale(const RingSetup& setup, Edge input_edge, double threshold_time)
{
    require_positive(threshold_time, "input transition");
    const double lower = setup.thresholds.slew_lower(input_edge) / 100;
    const double upper = setup.thresholds.slew_upper(input_edge) / 100;
    const bool rise = input_edge == Edge::Rise;
    const double span = share_time(setup.waveform, rise ? upper : 1 - lower) -
                        share_time(setup.waveform, rise ? lower : 1 - upper);
    require_positive(span, "waveform time between the slew thresholds");
    return threshold_time / span;
}

// duration of a table case's input edge
double table_ramp(const RingSetup& setup, const TableCase& item)
{
    const double threshold_time = item.transition * setup.slew_derate;
    if (setup.waveform.empty()) return full_ramp(setup, other(item.output_edge), threshold_time);
    const double scale = waveform_scale(setup, other(item.output_edge), threshold_time);
    return (setup.waveform.back().first - setup.waveform.front().first) * scale;
}

// PWL points of a table case's input: the kit's waveform where given, else a
// linear ramp, starting at `start`
std::string table_points(const RingSetup& setup, const TableCase& item, double start, double vdd)
{
    const Edge input_edge = other(item.output_edge);
    const double from = input_edge == Edge::Rise ? 0.0 : vdd;
    const double to = vdd - from;
    std::string points = fmt::format("0 {} {} {}", spice_value(from), spice_value(start), spice_value(from));
    if (setup.waveform.empty())
        return points + fmt::format(" {} {}", spice_value(start + table_ramp(setup, item)), spice_value(to));

    const double scale = waveform_scale(setup, input_edge, item.transition * setup.slew_derate);
    for (const auto& [time, share] : setup.waveform) {
        if (time == setup.waveform.front().first) continue;
        points += fmt::format(" {} {}", spice_value(start + (time - setup.waveform.front().first) * scale),
                              spice_value(from + share * (to - from)));
    }
    return points;
}

double waveform_ramp(const RingSetup& setup, const WaveformCase& item)
{
    return full_ramp(setup, other(item.output_edge), item.input_transition);
}

std::string ramp_source(const std::string& name, const std::string& node, Edge input_edge, double start, double ramp,
                        double vdd)
{
    const double from = input_edge == Edge::Rise ? 0.0 : vdd;
    const double to = vdd - from;
    return fmt::format("{0} {1} 0 pwl(0 {2} {3} {2} {4} {5})\n", name, node, spice_value(from), spice_value(start),
                       spice_value(start + ramp), spice_value(to));
}

double stage_stop(const RingSetup& setup, const StageTiming& timing, const std::vector<TableCase>& table,
                  const std::vector<WaveformCase>& waveform)
{
    double longest = 0;
    for (const auto& item : table) longest = std::max(longest, table_ramp(setup, item));
    for (const auto& item : waveform) longest = std::max(longest, waveform_ramp(setup, item));
    // whole steps, because the tran command prints the stop to six digits
    return std::ceil((timing.start + longest + timing.settle) / timing.step) * timing.step;
}

StageResult measure_stage(const RingSetup& setup, const Transient& run, const std::string& input_node,
                          const std::string& output_node, Edge output_edge, double start)
{
    const double vdd = setup.corner->vdd;
    const Thresholds& thresholds = setup.thresholds;
    const Edge input_edge = other(output_edge);
    const Samples input = run.samples(input_node);
    const Samples output = run.samples(output_node);

    const double in_time = crossing(input, thresholds.input(input_edge) / 100 * vdd, input_edge, start);
    const double out_time = crossing(output, thresholds.output(output_edge) / 100 * vdd, output_edge, start);
    StageResult result;
    result.delay = out_time - in_time;
    result.output_transition =
        edge_transition(output, output_edge, out_time, thresholds, vdd) / setup.slew_derate;
    return result;
}

}  // namespace

std::vector<std::string> stage_deck(const RingSetup& setup, const std::vector<TableCase>& table,
                                    const std::vector<WaveformCase>& waveform)
{
    check_setup(setup);
    if (table.empty() && waveform.empty()) throw std::runtime_error("stage run has no case");
    const Kit& kit = *setup.kit;
    const double vdd = setup.corner->vdd;
    const StageTiming timing = stage_timing(setup);

    std::string stages, saves;
    for (size_t k = 0; k < table.size(); ++k) {
        const TableCase& item = table[k];
        const KitRing& ring = ring_named(kit, item.ring);
        require_positive(item.load, "load capacitance");
        const std::string in = fmt::format("table_{}_in", k), out = fmt::format("table_{}_out", k);
        stages += fmt::format("* table case {}: {} output {}\n", k, ring.name, edge_name(item.output_edge));
        stages += fmt::format("vtable_{} {} 0 pwl({})\n", k, in, table_points(setup, item, timing.start, vdd));
        stages += instance(setup, ring, fmt::format("xtable_{}", k), in, out) + "\n";
        stages += fmt::format("ctable_{} {} 0 {}\n", k, out, spice_value(item.load));
        saves += fmt::format(" v({}) v({})", in, out);
    }
    for (size_t k = 0; k < waveform.size(); ++k) {
        const WaveformCase& item = waveform[k];
        const KitRing& ring = ring_named(kit, item.ring);
        const std::string prefix = fmt::format("wave_{}", k);
        stages += fmt::format("* waveform case {}: {} output {}\n", k, ring.name, edge_name(item.output_edge));
        stages += ramp_source("v" + prefix, prefix + "_in", other(item.output_edge), timing.start,
                              waveform_ramp(setup, item), vdd);
        stages += instance(setup, ring, "x" + prefix, prefix + "_in", prefix + "_out") + "\n";
        stages += instance(setup, ring, "x" + prefix + "_next", prefix + "_out", prefix + "_next") + "\n";
        stages += instance(setup, ring, "x" + prefix + "_last", prefix + "_next", prefix + "_last") + "\n";
        saves += fmt::format(" v({0}_in) v({0}_out)", prefix);
    }

    std::string text = models_and_netlists(setup, read_text_file(setup.stage_template));
    text = fill_placeholder(text, "stages", stages);
    text = fill_placeholder(text, "saves", saves);
    return deck_lines(
        fmt::format("* TACT ring stages {} {} {}", kit.name, setup.corner->name, variant_name(setup.variant)), text);
}

StageRuns run_stages(Session& session, const RingSetup& setup, const std::vector<TableCase>& table,
                     const std::vector<WaveformCase>& waveform)
{
    const std::vector<std::string> deck = stage_deck(setup, table, waveform);
    const StageTiming timing = stage_timing(setup);
    const double stop = stage_stop(setup, timing, table, waveform);

    StageRuns out;
    auto start = std::chrono::steady_clock::now();
    load_osdi(session, *setup.kit);
    session.load_circuit(deck);
    out.load_seconds = seconds_since(start);

    start = std::chrono::steady_clock::now();
    const Transient run = session.transient(timing.step, stop, timing.max_step);
    out.transient_seconds = seconds_since(start);

    const std::string where = fmt::format("{} {}", setup.kit->name, setup.corner->name);
    for (size_t k = 0; k < table.size(); ++k) {
        try {
            out.table.push_back(measure_stage(setup, run, fmt::format("table_{}_in", k), fmt::format("table_{}_out", k),
                                              table[k].output_edge, timing.start));
        } catch (const std::exception& error) {
            throw MeasureError(fmt::format("{} table case {} ({} output {}): {}", where, k, table[k].ring,
                                           edge_name(table[k].output_edge), error.what()));
        }
    }
    for (size_t k = 0; k < waveform.size(); ++k) {
        try {
            out.waveform.push_back(measure_stage(setup, run, fmt::format("wave_{}_in", k),
                                                 fmt::format("wave_{}_out", k), waveform[k].output_edge,
                                                 timing.start));
        } catch (const std::exception& error) {
            throw MeasureError(fmt::format("{} waveform case {} ({} output {}): {}", where, k, waveform[k].ring,
                                           edge_name(waveform[k].output_edge), error.what()));
        }
    }
    return out;
}

// ---------------------------------------------------------------------------
// Table cases in rounds
// ---------------------------------------------------------------------------
StageRuns run_table_rounds(Session& session, const RingSetup& setup, const std::vector<TableCase>& cases,
                           const std::vector<int>& slot_of)
{
    if (cases.empty()) throw std::runtime_error("timing run has no case");
    if (slot_of.size() != cases.size()) throw std::runtime_error("every case needs a slot");
    const StageTiming timing = stage_timing(setup);
    const double vdd = setup.corner->vdd;

    // cases of each slot in order, the first of each placed in the deck
    std::map<int, std::vector<size_t>> slots;
    for (size_t k = 0; k < cases.size(); ++k) {
        if (slot_of[k] < 0) throw std::runtime_error("a slot number is negative");
        if (!slots.count(slot_of[k]) && slot_of[k] != static_cast<int>(slots.size()))
            throw std::runtime_error("slots must be numbered from zero in the order of their first case");
        slots[slot_of[k]].push_back(k);
    }
    std::vector<TableCase> first;
    size_t rounds = 0;
    for (const auto& [slot, members] : slots) {
        first.push_back(cases[members.front()]);
        if (cases[members.front()].ring != cases[members.back()].ring)
            throw std::runtime_error(fmt::format("slot {} holds cases of two rings", slot));
        rounds = std::max(rounds, members.size());
    }

    StageRuns out;
    out.table.resize(cases.size());
    auto start = std::chrono::steady_clock::now();
    load_osdi(session, *setup.kit);
    session.load_circuit(stage_deck(setup, first, {}));
    out.load_seconds = seconds_since(start);

    start = std::chrono::steady_clock::now();
    const std::string where = fmt::format("{} {}", setup.kit->name, setup.corner->name);
    for (size_t round = 0; round < rounds; ++round) {
        // each slot's case of this round, or its last one again
        std::vector<TableCase> placed;
        for (const auto& [slot, members] : slots) {
            const TableCase& item = cases[members[std::min(round, members.size() - 1)]];
            require_positive(item.load, "load capacitance");
            if (round > 0) {
                session.command(fmt::format("alter @vtable_{}[pwl] = [ {} ]", slot,
                                            table_points(setup, item, timing.start, vdd)));
                session.command(fmt::format("alter ctable_{} = {}", slot, spice_value(item.load)));
            }
            placed.push_back(item);
        }
        const Transient run = session.transient(timing.step, stage_stop(setup, timing, placed, {}), timing.max_step);

        for (const auto& [slot, members] : slots) {
            if (round >= members.size()) continue;
            const size_t k = members[round];
            try {
                out.table[k] = measure_stage(setup, run, fmt::format("table_{}_in", slot),
                                             fmt::format("table_{}_out", slot), cases[k].output_edge, timing.start);
            } catch (const std::exception& error) {
                throw MeasureError(fmt::format("{} table case {} ({} output {}, {:.4g} s, {:.4g} F): {}", where, k,
                                               cases[k].ring, edge_name(cases[k].output_edge), cases[k].transition,
                                               cases[k].load, error.what()));
            }
        }
    }
    out.transient_seconds = seconds_since(start);
    return out;
}

// ---------------------------------------------------------------------------
// Fanout-of-two path
// ---------------------------------------------------------------------------
namespace {

struct PathTiming {
    double start = 0, ramp = 0, hold = 0, step = 0, max_step = 0;
};

PathTiming path_timing(const RingSetup& setup)
{
    const auto params = read_deck_params(read_text_file(setup.path_template), setup.path_template);
    auto take = [&](const std::string& key) { return deck_param(params, key, setup.path_template); };
    return {take("tact_path_start"), take("tact_path_ramp"), take("tact_path_hold"), take("tact_path_step"),
            take("tact_path_max_step")};
}

const KitRing& driver_ring(const Kit& kit)
{
    for (const auto& ring : kit.rings)
        if (ring.cell == kit.driver_cell) return ring;
    throw std::runtime_error(fmt::format("{}: no [[ring]] of the driver cell {}, which the path needs",
                                         kit.source_file, kit.driver_cell));
}

std::string path_node(PathVariant variant, const std::string& name)
{
    return fmt::format("path_{}_{}", path_variant_name(variant), name);
}

}  // namespace

std::vector<std::string> path_deck(const RingSetup& setup)
{
    check_setup(setup);
    const Kit& kit = *setup.kit;
    if (kit.timing.path.empty()) throw std::runtime_error(kit.source_file + ": the kit has no [timing] path");
    const double vdd = setup.corner->vdd;
    const PathTiming timing = path_timing(setup);
    require_positive(timing.ramp, "path ramp");
    if (!(timing.hold > timing.ramp)) throw std::runtime_error(setup.path_template + ": the hold is not longer than the ramp");
    const KitRing& driver = driver_ring(kit);
    const int stages = static_cast<int>(kit.timing.path.size());

    std::string paths, saves;
    for (PathVariant variant : {PathVariant::Open, PathVariant::Loaded}) {
        const std::string name = path_variant_name(variant);
        auto node = [&](const std::string& part) { return path_node(variant, part); };
        paths += fmt::format("* {} variant\n", name);
        paths += fmt::format("vpath_{} {} 0 pwl(0 0 {} 0 {} {} {} {} {} 0)\n", name, node("source"),
                             spice_value(timing.start), spice_value(timing.start + timing.ramp), spice_value(vdd),
                             spice_value(timing.start + timing.hold), spice_value(vdd),
                             spice_value(timing.start + timing.hold + timing.ramp));
        paths += instance(setup, driver, "x" + node("driver_1"), node("source"), node("driver")) + "\n";
        paths += instance(setup, driver, "x" + node("driver_2"), node("driver"), node("0")) + "\n";

        // stages, each with its side stages
        for (int stage = 1; stage <= stages; ++stage) {
            const KitRing& ring = ring_named(kit, kit.timing.path[stage - 1]);
            const std::string output = node(std::to_string(stage));
            paths += instance(setup, ring, "x" + node("stage_" + std::to_string(stage)),
                              node(std::to_string(stage - 1)), output) + "\n";
            for (int side = 1; side <= (stage == stages ? 2 : 1); ++side) {
                const std::string label = fmt::format("side_{}_{}", stage, side);
                paths += instance(setup, driver, "x" + node(label), output, node(label)) + "\n";
                if (variant == PathVariant::Loaded)
                    paths += instance(setup, driver, "x" + node(label + "_load"), node(label),
                                      node(label + "_load")) + "\n";
            }
        }
        saves += fmt::format(" v({}) v({})", node("0"), node(std::to_string(stages)));
    }

    std::string text = models_and_netlists(setup, read_text_file(setup.path_template));
    text = fill_placeholder(text, "paths", paths);
    text = fill_placeholder(text, "saves", saves);
    return deck_lines(fmt::format("* TACT fanout-of-two path {} {}", kit.name, setup.corner->name), text);
}

std::vector<PathResult> run_path(Session& session, const RingSetup& setup)
{
    const std::vector<std::string> deck = path_deck(setup);
    const PathTiming timing = path_timing(setup);
    const double vdd = setup.corner->vdd;
    const Thresholds& thresholds = setup.thresholds;
    const bool inverting = setup.kit->timing.path.size() % 2 == 1;

    load_osdi(session, *setup.kit);
    session.load_circuit(deck);
    // whole steps, because the tran command prints the stop to six digits
    const double stop = std::ceil((timing.start + 2 * timing.hold) / timing.step) * timing.step;
    const Transient run = session.transient(timing.step, stop, timing.max_step);

    std::vector<PathResult> results;
    const std::string where = fmt::format("{} {} path", setup.kit->name, setup.corner->name);
    for (PathVariant variant : {PathVariant::Open, PathVariant::Loaded}) {
        const Samples input = run.samples(lower(path_node(variant, "0")));
        const Samples output = run.samples(lower(path_node(variant, std::to_string(setup.kit->timing.path.size()))));
        // the driver pair passes the source's rising edge on as a rising launch
        for (Edge launch : {Edge::Rise, Edge::Fall}) {
            const double after = launch == Edge::Rise ? timing.start : timing.start + timing.hold;
            const Edge output_edge = inverting ? other(launch) : launch;
            try {
                const double in_time = crossing(input, thresholds.input(launch) / 100 * vdd, launch, after);
                const double out_time =
                    crossing(output, thresholds.output(output_edge) / 100 * vdd, output_edge, in_time);
                const double next = launch == Edge::Rise ? timing.start + timing.hold : stop;
                if (!(out_time < next))
                    throw MeasureError(fmt::format("the output crosses at {:.6g} s, after the next edge at {:.6g} s",
                                                   out_time, next));
                PathResult result;
                result.variant = variant;
                result.launch = launch;
                result.delay = out_time - in_time;
                result.input_transition =
                    edge_transition(input, launch, in_time, thresholds, vdd) / setup.slew_derate;
                results.push_back(result);
            } catch (const std::exception& error) {
                throw MeasureError(fmt::format("{}, {} variant, {} launch: {}", where, path_variant_name(variant),
                                               edge_name(launch), error.what()));
            }
        }
    }
    return results;
}

}  // namespace tact

// ---------------------------------------------------------------------------
// skew.cpp
// Simultaneous switching sweep of the two-input gates
// ---------------------------------------------------------------------------
#include "audit/skew.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "audit/states.h"
#include "audit/text_table.h"
#include "engine/cache.h"
#include "engine/session.h"

namespace tact {

namespace fs = std::filesystem;

// ---------------------------------------------------------------------------
// Grid
// ---------------------------------------------------------------------------
SkewGrid read_skew_grid(const std::string& template_text, const std::string& path)
{
    const auto values = read_deck_params(template_text, path);
    auto whole = [&](const std::string& key) {
        const double value = deck_param(values, key, path);
        if (value != std::floor(value) || value > 1000)
            throw std::runtime_error(fmt::format("{}: .param {} must be a whole number up to 1000", path, key));
        return static_cast<int>(value);
    };
    SkewGrid grid;
    grid.steps = whole("tact_skew_steps");
    grid.span = deck_param(values, "tact_skew_span", path);
    grid.tolerance = deck_param(values, "tact_skew_tolerance", path);
    grid.runs = whole("tact_skew_runs");
    if (grid.steps < 3 || grid.steps % 2 == 0)
        throw std::runtime_error(fmt::format("{}: .param tact_skew_steps must be odd and at least 3, so that zero "
                                             "skew is a step", path));
    return grid;
}

std::vector<double> skew_targets(const SkewGrid& grid, double transition)
{
    if (!(transition > 0) || !std::isfinite(transition))
        throw std::runtime_error(fmt::format("driver transition of {:.4g} s is not positive", transition));
    if (grid.steps < 3 || grid.steps % 2 == 0) throw std::runtime_error("the skew grid needs an odd step count");
    std::vector<double> targets;
    const int middle = (grid.steps - 1) / 2;
    for (int k = 0; k < grid.steps; ++k) targets.push_back(grid.span * transition * (k - middle) / middle);
    return targets;
}

double first_skew_offset(const std::vector<SkewPlacement>& placed, double target, double lead)
{
    if (placed.empty()) return target + lead;
    const double last = placed.back().offset - placed.back().skew;
    if (placed.size() == 1) return target + last;

    // The lead is carried on by half of its last change. A whole change
    // overshoots where the lead turns, as on sky130 nor2_8 near zero skew.
    const SkewPlacement& earlier = placed[placed.size() - 2];
    return target + last + (last - (earlier.offset - earlier.skew)) / 2;
}

SkewPlacement place_skew(const std::function<double(double)>& skew_of, double target, double first_offset,
                         const SkewGrid& grid, const std::optional<SkewPlacement>& before)
{
    int runs = 0;
    auto miss_at = [&](double offset) {
        ++runs;
        return skew_of(offset) - target;
    };
    auto undecided = [&](const std::string& why) {
        return std::runtime_error(fmt::format("skew {:.3f} ps not placed within {:.3f} ps in {} runs: {}",
                                              target * 1e12, grid.tolerance * 1e12, runs, why));
    };

    double low = first_offset;
    double low_miss = miss_at(low);
    if (std::fabs(low_miss) <= grid.tolerance) return {low, target + low_miss, runs};

    // A first run past the target is bracketed by the step before
    double high = 0;
    double high_miss = 0;
    const double before_miss = before ? before->skew - target : 0;
    if (before && before->offset != low && (before_miss > 0) != (low_miss > 0)) {
        high = before->offset;
        high_miss = before_miss;
    } else {
        // Bracket, stepping against the miss at the slope from the step
        // before and doubling the step while the sign holds. Near a skew at
        // which the output switches, the side's own delay shrinks as it
        // starts later and the skew moves at a tenth of the offset, so the
        // slope is held between 0.1 and 10.
        double slope = 1;
        if (before && before->offset != low) {
            const double measured = (target + low_miss - before->skew) / (low - before->offset);
            if (measured > 0) slope = std::clamp(measured, 0.1, 10.0);
        }
        double step = -low_miss / slope;
        high = low + step;
        high_miss = miss_at(high);
        while ((high_miss > 0) == (low_miss > 0)) {
            if (std::fabs(high_miss) <= grid.tolerance) return {high, target + high_miss, runs};
            if (runs >= grid.runs)
                throw undecided(fmt::format("no bracket, last skew {:.3f} ps", (target + high_miss) * 1e12));
            low = high;
            low_miss = high_miss;
            step *= 2;
            high = low + step;
            high_miss = miss_at(high);
        }
        if (std::fabs(high_miss) <= grid.tolerance) return {high, target + high_miss, runs};
    }

    // Illinois variant of regula falsi inside the bracket
    int kept = 0;
    while (runs < grid.runs) {
        const double offset = (low * high_miss - high * low_miss) / (high_miss - low_miss);
        const double miss = miss_at(offset);
        if (std::fabs(miss) <= grid.tolerance) return {offset, target + miss, runs};
        if ((miss > 0) == (high_miss > 0)) {
            high = offset;
            high_miss = miss;
            if (kept == -1) low_miss /= 2;
            kept = -1;
        } else {
            low = offset;
            low_miss = miss;
            if (kept == 1) high_miss /= 2;
            kept = 1;
        }
    }
    throw undecided(fmt::format("bracket {:.3f} to {:.3f} ps of offset gives skews {:.3f} and {:.3f} ps",
                                low * 1e12, high * 1e12, (target + low_miss) * 1e12, (target + high_miss) * 1e12));
}

// ---------------------------------------------------------------------------
// JSON
// ---------------------------------------------------------------------------
void to_json(nlohmann::json& out, const SkewSweep& sweep)
{
    out = {{"kit", sweep.kit},
           {"corner", sweep.corner},
           {"cell", sweep.cell},
           {"pin", sweep.pin},
           {"side", sweep.side},
           {"state", sweep.state},
           {"edge", edge_name(sweep.edge)},
           {"transition", sweep.transition},
           {"single_c_delay", sweep.single_c_delay},
           {"single_c_slew", sweep.single_c_slew},
           {"points", nlohmann::json::array()}};
    for (const auto& point : sweep.points)
        out["points"].push_back({{"step", point.step},
                                 {"target", point.target},
                                 {"skew", point.skew},
                                 {"offset", point.offset},
                                 {"c_delay", point.c_delay},
                                 {"c_slew", point.c_slew},
                                 {"runs", point.runs}});
}

void from_json(const nlohmann::json& in, SkewSweep& sweep)
{
    auto field = [](const nlohmann::json& object, const char* key) -> const nlohmann::json& {
        if (!object.is_object() || !object.contains(key))
            throw std::runtime_error(fmt::format("skew sweep has no field '{}'", key));
        return object.at(key);
    };
    auto text = [&](const nlohmann::json& object, const char* key) {
        const auto& value = field(object, key);
        if (!value.is_string()) throw std::runtime_error(fmt::format("skew sweep field '{}' is no text", key));
        return value.get<std::string>();
    };
    auto number = [&](const nlohmann::json& object, const char* key) {
        const auto& value = field(object, key);
        if (!value.is_number() || !std::isfinite(value.get<double>()))
            throw std::runtime_error(fmt::format("skew sweep field '{}' is no finite number", key));
        return value.get<double>();
    };
    auto whole = [&](const nlohmann::json& object, const char* key) {
        const auto& value = field(object, key);
        if (!value.is_number_integer()) throw std::runtime_error(fmt::format("skew sweep field '{}' is no integer", key));
        return value.get<int>();
    };
    SkewSweep out;
    out.kit = text(in, "kit");
    out.corner = text(in, "corner");
    out.cell = text(in, "cell");
    out.pin = text(in, "pin");
    out.side = text(in, "side");
    out.state = text(in, "state");
    out.edge = parse_edge(text(in, "edge"));
    out.transition = number(in, "transition");
    out.single_c_delay = number(in, "single_c_delay");
    out.single_c_slew = number(in, "single_c_slew");
    const auto& points = field(in, "points");
    if (!points.is_array()) throw std::runtime_error("skew sweep field 'points' is no array");
    for (const auto& entry : points) {
        SkewPoint point;
        point.step = whole(entry, "step");
        point.target = number(entry, "target");
        point.skew = number(entry, "skew");
        point.offset = number(entry, "offset");
        point.c_delay = number(entry, "c_delay");
        point.c_slew = number(entry, "c_slew");
        point.runs = whole(entry, "runs");
        out.points.push_back(point);
    }
    sweep = std::move(out);
}

// ---------------------------------------------------------------------------
// Pins and states
// ---------------------------------------------------------------------------
std::string side_input(const LibertyCell& cell, const std::string& pin)
{
    const auto inputs = cell.inputs();
    if (inputs.size() != 2 || std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
        throw std::runtime_error(fmt::format("{}: the skew sweep takes a cell of two inputs, one of them {}, and "
                                             "this cell has {} inputs", cell.name, pin, inputs.size()));
    return inputs[0] == pin ? inputs[1] : inputs[0];
}

PinState single_input_state(const LibertyCell& cell, const std::string& pin, Edge edge,
                            const std::map<std::string, bool>& ties)
{
    std::vector<PinState> found;
    for (const auto& state : enumerate_states(cell, pin, edge, ties))
        if (state_class(state, edge) == StateClass::Sensitizing) found.push_back(state);
    if (found.size() != 1)
        throw std::runtime_error(fmt::format("{} {} {}: the skew sweep needs exactly one sensitizing state, and "
                                             "there are {}", cell.name, pin, edge_name(edge), found.size()));
    return found.front();
}

// ---------------------------------------------------------------------------
// Range and gate
// ---------------------------------------------------------------------------
namespace {

const SkewPoint& step_of(const SkewSweep& sweep, int step)
{
    const SkewPoint* found = nullptr;
    for (const auto& point : sweep.points) {
        if (point.step != step) continue;
        if (found)
            throw std::runtime_error(fmt::format("{} {} {} {}: skew step {} is given twice", sweep.corner, sweep.cell,
                                                 sweep.pin, edge_name(sweep.edge), step));
        found = &point;
    }
    if (!found)
        throw std::runtime_error(fmt::format("{} {} {} {}: skew step {} is missing", sweep.corner, sweep.cell,
                                             sweep.pin, edge_name(sweep.edge), step));
    return *found;
}

}  // namespace

SkewRange delay_range(const SkewSweep& sweep, int steps, double written)
{
    for (int k = 0; k < steps; ++k) step_of(sweep, k);
    if (static_cast<int>(sweep.points.size()) != steps)
        throw std::runtime_error(fmt::format("{} {} {} {}: {} skew steps against a grid of {}", sweep.corner,
                                             sweep.cell, sweep.pin, edge_name(sweep.edge), sweep.points.size(),
                                             steps));
    if (!(written > 0)) throw std::runtime_error("the written single-input value is not positive");
    SkewRange range{written, written};
    for (int k = 0; k < steps; ++k) {
        const double value = step_of(sweep, k).c_delay;
        if (!(value > 0) || !std::isfinite(value))
            throw std::runtime_error(fmt::format("{} {} {} {}: C_delay of skew step {} is not positive", sweep.corner,
                                                 sweep.cell, sweep.pin, edge_name(sweep.edge), k));
        range.least = std::min(range.least, value);
        range.greatest = std::max(range.greatest, value);
    }
    return range;
}

namespace {

// zero-skew step of one window against its single-input value
double zero_change(const SkewSweep& sweep, int steps, double SkewPoint::*window, double single, const char* name)
{
    if (steps < 3 || steps % 2 == 0) throw std::runtime_error("the skew grid needs an odd step count");
    const SkewPoint& zero = step_of(sweep, (steps - 1) / 2);
    if (!(single > 0))
        throw std::runtime_error(fmt::format("{} {} {} {}: the single-input {} is not positive", sweep.corner,
                                             sweep.cell, sweep.pin, edge_name(sweep.edge), name));
    return 100 * (zero.*window - single) / single;
}

}  // namespace

double zero_skew_change_pct(const SkewSweep& sweep, int steps)
{
    return zero_change(sweep, steps, &SkewPoint::c_delay, sweep.single_c_delay, "C_delay");
}

double zero_skew_slew_change_pct(const SkewSweep& sweep, int steps)
{
    return zero_change(sweep, steps, &SkewPoint::c_slew, sweep.single_c_slew, "C_slew");
}

bool is_skew_figure(const KitSkew& skew, const SkewSweep& sweep)
{
    return sweep.cell == skew.figure_cell && sweep.pin == skew.figure_pin && edge_name(sweep.edge) == skew.figure_edge;
}

std::optional<double> skew_figure(const std::vector<SkewSweep>& sweeps, const std::string& kit,
                                  const std::string& corner, const KitSkew& skew, int steps)
{
    std::optional<double> figure;
    for (const auto& sweep : sweeps) {
        if (sweep.kit != kit || sweep.corner != corner)
            throw std::runtime_error(fmt::format("skew sweep of {} {} {} is of {} at {}, not of {} at {}", sweep.cell,
                                                 sweep.pin, edge_name(sweep.edge), sweep.kit, sweep.corner, kit,
                                                 corner));
        if (!is_skew_figure(skew, sweep)) continue;
        if (figure)
            throw std::runtime_error(fmt::format("skew sweep of {} {} {} is given twice", sweep.cell, sweep.pin,
                                                 edge_name(sweep.edge)));
        figure = zero_skew_change_pct(sweep, steps);
    }
    return figure;
}

std::string judge_skew_gate(const KitSkew& skew, const std::optional<double>& change_pct)
{
    const std::string name = fmt::format("{} {} {}", skew.figure_cell, skew.figure_pin, skew.figure_edge);
    if (!change_pct || !std::isfinite(*change_pct))
        return fmt::format("simultaneous switching gate: {} has no zero-skew figure", name);
    if (skew.predicted.empty()) return {};
    if (skew.predicted != "larger" && skew.predicted != "smaller")
        throw std::runtime_error("simultaneous switching gate: predicted sense '" + skew.predicted + "' is unknown");
    const double along = skew.predicted == "larger" ? *change_pct : -*change_pct;
    if (along >= skew.min_pct) return {};
    return fmt::format("simultaneous switching gate: {} misses, C_delay at zero skew is {:+.3f} % from the "
                       "single-input value, and the circuit argument predicts it {} by at least {:g} %",
                       name, *change_pct, skew.predicted, skew.min_pct);
}

// ---------------------------------------------------------------------------
// Sweep job
// ---------------------------------------------------------------------------
nlohmann::json sweep_job(const SkewJob& job, const std::string& run_folder)
{
    const auto started = std::chrono::steady_clock::now();
    const Harness harness(job.setup);
    std::string deck;
    for (const auto& line : harness.deck()) deck += line + "\n";
    {
        std::ofstream out(fs::path(run_folder) / "skew.sp");
        out << deck;
    }

    std::optional<Cache> cache;
    if (!job.cache_folder.empty()) cache.emplace(job.cache_folder);
    Session& session = Session::instance();
    bool loaded = false;
    int hits = 0;

    // one transient, from the cache where it holds the same run
    auto run = [&](const std::string& pin, const PinState& state, const SideEdge* side) {
        std::string key;
        if (cache) {
            CacheInputs inputs;
            inputs.deck = deck;
            inputs.commands = harness.script(pin, job.edge, state, side);
            inputs.state = state_json(state, job.edge).dump();
            inputs.file_digests = job.file_digests;
            inputs.ngspice_version = job.ngspice_version;
            inputs.source_digest = measurement_source_digest();
            key = cache_key(inputs);
            if (auto found = cache->find(key)) {
                ++hits;
                return *found;
            }
        }
        if (!loaded) {
            session.start(run_folder);
            if (cache && session.version() != job.ngspice_version)
                throw std::runtime_error("ngspice reports version '" + session.version() + "', not the probed '" +
                                         job.ngspice_version + "'");
            harness.load(session);
            loaded = true;
        }
        const Record record = harness.measure(session, pin, job.edge, state, side);
        if (cache) cache->store(key, record);
        return record;
    };
    auto verified = [&](const Record& record, const std::string& what) {
        check_direction(record);
        if (!record.verified)
            throw std::runtime_error(fmt::format("{}: {} not verified: {}", job.label, what, record.verify_message));
    };

    // Single-input runs of the pin and of the side, each with the other input
    // held through its own driver as in the skew runs. An ideal source holds
    // it harder, and on sky130 nor2_8 A rising that run drew 0.7 % less.
    const SideEdge held_side{job.side, 0, true};
    const Record single = run(job.pin, job.state, &held_side);
    verified(single, fmt::format("single-input run of {} in state '{}'", job.pin, job.state.text()));
    const SideEdge held_pin{job.pin, 0, true};
    const Record side_single = run(job.side, job.side_state, &held_pin);
    verified(side_single, fmt::format("single-input run of {} in state '{}'", job.side, job.side_state.text()));

    SkewSweep sweep;
    sweep.kit = single.kit;
    sweep.corner = single.corner;
    sweep.cell = single.cell;
    sweep.pin = job.pin;
    sweep.side = job.side;
    sweep.state = job.state.text();
    sweep.edge = job.edge;
    sweep.transition = std::fabs(single.windows.t_upper - single.windows.t_lower);
    sweep.single_c_delay = single.windows.c_delay;
    sweep.single_c_slew = single.windows.c_slew;

    // Both single-input runs start their drivers together, so their crossings
    // give the offset of zero skew. Later steps start from the leads of the
    // steps before.
    const std::vector<double> targets = skew_targets(job.grid, sweep.transition);
    const double lead = single.windows.t_threshold - side_single.windows.t_threshold;
    std::vector<SkewPlacement> placed_steps;
    for (size_t k = 0; k < targets.size(); ++k) {
        Record last;
        auto skew_of = [&](double offset) {
            const SideEdge side{job.side, offset};
            last = run(job.pin, job.state, &side);
            verified(last, fmt::format("skew run of {} with {} offset by {:.3f} ps", job.pin, job.side,
                                       offset * 1e12));
            return last.skew();
        };
        SkewPlacement placed;
        try {
            std::optional<SkewPlacement> before;
            if (!placed_steps.empty()) before = placed_steps.back();
            placed = place_skew(skew_of, targets[k], first_skew_offset(placed_steps, targets[k], lead), job.grid,
                                before);
        } catch (const std::exception& error) {
            throw std::runtime_error(fmt::format("{}: skew step {}: {}", job.label, k, error.what()));
        }
        SkewPoint point;
        point.step = static_cast<int>(k);
        point.target = targets[k];
        point.skew = placed.skew;
        point.offset = placed.offset;
        point.c_delay = last.windows.c_delay;
        point.c_slew = last.windows.c_slew;
        point.runs = placed.runs;
        sweep.points.push_back(point);
        placed_steps.push_back(placed);
    }

    return {{"sweep", sweep},
            {"model_loads", session.model_loads()},
            {"transients", session.transients()},
            {"cache_hits", hits},
            {"seconds", std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count()}};
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------
SkewSummary summarize_sweep(const SkewSweep& sweep, int steps, double written, double shipped,
                            const std::string& shipped_attribute)
{
    SkewSummary summary;
    summary.sweep = sweep;
    summary.range = delay_range(sweep, steps, written);
    summary.written = written;
    summary.shipped = shipped;
    summary.shipped_attribute = shipped_attribute;
    summary.zero_change_pct = zero_skew_change_pct(sweep, steps);
    summary.zero_slew_change_pct = zero_skew_slew_change_pct(sweep, steps);
    return summary;
}

namespace {

const char* const figure_title = "Simultaneous switching figure of ";
const char* const figure_delay_label = "delay window, judged";
const char* const figure_slew_label = "slew window, reported";

}  // namespace

void write_skew_text(std::ostream& out, const std::vector<SkewSummary>& summaries)
{
    if (summaries.empty()) return;
    using Align = TextTable::Align;
    auto femto = [](double value) { return fmt::format("{:.3f}", value * 1e15); };
    auto percent = [](double value, double base) { return fmt::format("{:+.2f}", 100 * (value - base) / base); };

    TextTable steps;
    for (const char* header : {"cell", "pin", "edge", "side"}) steps.column(header, Align::Left);
    for (const char* header : {"step", "skew_ps", "skew_T", "C_delay_fF", "Miller_d_fF", "Miller_d_%", "C_slew_fF",
                               "Miller_s_fF", "Miller_s_%", "runs"})
        steps.column(header, Align::Right);
    for (const auto& summary : summaries) {
        const SkewSweep& sweep = summary.sweep;
        for (const auto& point : sweep.points)
            steps.row({sweep.cell, sweep.pin, edge_name(sweep.edge), sweep.side, std::to_string(point.step),
                       fmt::format("{:.1f}", point.skew * 1e12), fmt::format("{:+.2f}", point.skew / sweep.transition),
                       femto(point.c_delay), fmt::format("{:+.3f}", (point.c_delay - sweep.single_c_delay) * 1e15),
                       percent(point.c_delay, sweep.single_c_delay), femto(point.c_slew),
                       fmt::format("{:+.3f}", (point.c_slew - sweep.single_c_slew) * 1e15),
                       percent(point.c_slew, sweep.single_c_slew), std::to_string(point.runs)});
    }
    out << "\nSimultaneous switching. The side input switches in the same direction as the pin, driven by its\n"
           "own inv_1, and the skew is its input threshold crossing less the pin's, in driver transitions T of\n"
           "the pin's single-input edge. Miller_d and Miller_s are C_delay and C_slew less those of the\n"
           "single-input run with the side held, in the same deck.\n\n";
    steps.write(out);

    TextTable ranges;
    for (const char* header : {"cell", "pin", "edge"}) ranges.column(header, Align::Left);
    for (const char* header : {"T_ps", "single_fF", "zero_skew_fF", "zero_%", "zero_slew_%", "least_fF",
                               "greatest_fF", "written_fF", "shipped_fF"})
        ranges.column(header, Align::Right);
    ranges.column("attribute", Align::Left);
    ranges.column("flag", Align::Left);
    int flagged = 0;
    for (const auto& summary : summaries) {
        const SkewSweep& sweep = summary.sweep;
        const SkewPoint& zero = step_of(sweep, static_cast<int>(sweep.points.size() - 1) / 2);
        flagged += summary.flagged() ? 1 : 0;
        ranges.row({sweep.cell, sweep.pin, edge_name(sweep.edge), fmt::format("{:.1f}", sweep.transition * 1e12),
                    femto(sweep.single_c_delay), femto(zero.c_delay), fmt::format("{:+.2f}", summary.zero_change_pct),
                    fmt::format("{:+.2f}", summary.zero_slew_change_pct), femto(summary.range.least), femto(summary.range.greatest), femto(summary.written),
                    femto(summary.shipped), summary.shipped_attribute, summary.flagged() ? "outside" : "-"});
    }
    out << "\nRange of C_delay over skew, with the written single-input value, as written to\n"
           "rise_capacitance_range and fall_capacitance_range. A pin edge is flagged outside when its\n"
           "shipped value lies outside that range. zero_% is the change of C_delay at zero skew from the\n"
           "single-input value, and zero_slew_% the same change of C_slew, reported and not judged.\n\n";
    ranges.write(out);
    out << fmt::format("\n{} of {} swept pin edges flagged.\n", flagged, summaries.size());
    for (const auto& summary : summaries) {
        if (!summary.figure) continue;
        const SkewSweep& sweep = summary.sweep;
        out << fmt::format("\n{}{} {} {}\n", figure_title, sweep.cell, sweep.pin, edge_name(sweep.edge));
        out << fmt::format("  {:<24} {:+.2f} %\n", figure_delay_label, summary.zero_change_pct);
        out << fmt::format("  {:<24} {:+.2f} %\n", figure_slew_label, summary.zero_slew_change_pct);
    }
}

SkewFigureText read_skew_figure_text(const std::string& text, const std::string& path)
{
    std::istringstream in(text);
    std::string line;
    int number = 0;
    SkewFigureText figure;
    bool found = false;
    while (std::getline(in, line)) {
        ++number;
        if (line.rfind(figure_title, 0) != 0) continue;
        std::istringstream words(line.substr(std::string(figure_title).size()));
        std::string edge, rest;
        if (!(words >> figure.cell >> figure.pin >> edge) || (words >> rest))
            throw std::runtime_error(fmt::format("{}:{}: garbled simultaneous switching figure '{}'", path, number, line));
        try {
            figure.edge = parse_edge(edge);
        } catch (const std::exception& error) {
            throw std::runtime_error(fmt::format("{}:{}: {}", path, number, error.what()));
        }
        found = true;
        break;
    }
    if (!found) throw std::runtime_error(fmt::format("{}: no line '{}...'", path, figure_title));

    // the two windows below the title
    for (auto [label, value] : {std::make_pair(figure_delay_label, &figure.delay_pct),
                                std::make_pair(figure_slew_label, &figure.slew_pct)}) {
        ++number;
        const std::string head = "  " + std::string(label);
        if (!std::getline(in, line) || line.rfind(head, 0) != 0)
            throw std::runtime_error(fmt::format("{}:{}: expected '{}' under the simultaneous switching figure", path,
                                                 number, label));
        std::istringstream words(line.substr(head.size()));
        std::string percent, rest;
        if (!(words >> *value >> percent) || percent != "%" || (words >> rest) || !std::isfinite(*value))
            throw std::runtime_error(fmt::format("{}:{}: garbled figure '{}'", path, number, line));
    }
    return figure;
}

void write_skew_csv(std::ostream& out, const std::vector<SkewSummary>& summaries)
{
    out << "kit,corner,cell,pin,side,edge,step,target_ps,skew_ps,skew_transitions,transition_ps,c_delay_ff,"
           "c_slew_ff,single_c_delay_ff,single_c_slew_ff,miller_delay_ff,miller_slew_ff,least_ff,greatest_ff,"
           "shipped_ff,runs\n";
    for (const auto& summary : summaries) {
        const SkewSweep& s = summary.sweep;
        for (const auto& p : s.points)
            out << fmt::format("{},{},{},{},{},{},{},{:.3f},{:.3f},{:.4f},{:.3f},{:.5f},{:.5f},{:.5f},{:.5f},{:.5f},"
                               "{:.5f},{:.5f},{:.5f},{:.5f},{}\n",
                               s.kit, s.corner, s.cell, s.pin, s.side, edge_name(s.edge), p.step, p.target * 1e12,
                               p.skew * 1e12, p.skew / s.transition, s.transition * 1e12, p.c_delay * 1e15,
                               p.c_slew * 1e15, s.single_c_delay * 1e15, s.single_c_slew * 1e15,
                               (p.c_delay - s.single_c_delay) * 1e15, (p.c_slew - s.single_c_slew) * 1e15,
                               summary.range.least * 1e15, summary.range.greatest * 1e15, summary.shipped * 1e15,
                               p.runs);
    }
}

}  // namespace tact

// ---------------------------------------------------------------------------
// timing.cpp
// Timing tables of the ring cells
// ---------------------------------------------------------------------------
#include "ring/timing.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "liberty/function.h"

namespace tact {

namespace {

// rounded down to two significant digits
double round_down(double value)
{
    const double scale = std::pow(10.0, std::floor(std::log10(value)) - 1);
    return std::floor(value / scale * (1 + 1e-12)) * scale;
}

std::vector<double> axis(const std::vector<double>& shipped, const std::vector<double>& added, double unit,
                         double least, const char* name)
{
    if (shipped.empty()) throw std::runtime_error(fmt::format("the shipped ring arc has no {} index", name));
    if (!(least > 0) || !std::isfinite(least))
        throw std::runtime_error(fmt::format("the ring's least {} is not positive", name));
    std::vector<double> points;
    for (double value : shipped) {
        if (!points.empty() && !(value * unit > points.back()))
            throw std::runtime_error(fmt::format("the shipped ring arc's {} index does not increase", name));
        points.push_back(value * unit);
    }
    for (double value : added) {
        if (std::any_of(points.begin(), points.end(), [&](double p) { return std::fabs(p - value * unit) <= 1e-9 * p; }))
            throw std::runtime_error(fmt::format("the added {} point {:g} is already on the grid", name, value));
        points.insert(std::upper_bound(points.begin(), points.end(), value * unit), value * unit);
    }
    if (least < points.front()) points.insert(points.begin(), round_down(0.9 * least / unit) * unit);
    return points;
}

LibertyTable table_of(const TimingGrid& grid, double time_unit, double load_unit)
{
    LibertyTable table;
    for (double value : grid.transitions) table.index_1.push_back(value / time_unit);
    for (double value : grid.loads) table.index_2.push_back(value / load_unit);
    table.values.assign(grid.transitions.size(), std::vector<double>(grid.loads.size(), 0.0));
    return table;
}

}  // namespace

// ---------------------------------------------------------------------------
// Arc and grid
// ---------------------------------------------------------------------------
std::string ring_when(const KitRing& ring)
{
    std::string text;
    for (const auto& [pin, high] : ring.ties) text += (text.empty() ? "" : "&") + std::string(high ? "" : "!") + pin;
    return text;
}

std::string ring_sdf_cond(const KitRing& ring)
{
    std::string text;
    for (const auto& [pin, high] : ring.ties)
        text += fmt::format("{}{} == 1'b{}", text.empty() ? "" : " && ", pin, high ? 1 : 0);
    return text;
}

const LibertyTiming& shipped_ring_arc(const LibertyLibrary& shipped, const KitRing& ring)
{
    const LibertyCell& cell = shipped.cell(ring.cell);
    const LibertyPin* output = cell.pin(ring.output);
    if (!output)
        throw std::runtime_error(fmt::format("{}: {} has no pin {}", shipped.path, ring.cell, ring.output));

    const LibertyTiming* bare = nullptr;
    const LibertyTiming* conditioned = nullptr;
    for (const auto& timing : output->timings) {
        if (timing.related_pin != ring.input) continue;
        if (timing.when.empty()) {
            if (bare)
                throw std::runtime_error(fmt::format("{}: {} has two arcs from {} without a when", shipped.path,
                                                     ring.cell, ring.input));
            bare = &timing;
            continue;
        }
        bool holds = false;
        try {
            holds = parse_function(timing.when).eval(ring.ties);
        } catch (const FunctionError&) {
            holds = false;   // a condition on a pin that the ring does not tie
        }
        if (!holds) continue;
        if (conditioned)
            throw std::runtime_error(fmt::format("{}: {} has two arcs from {} whose when holds in the ring's state",
                                                 shipped.path, ring.cell, ring.input));
        conditioned = &timing;
    }
    if (conditioned) return *conditioned;
    if (bare) return *bare;
    throw std::runtime_error(fmt::format("{}: {} has no arc from {} to {} in the ring's state", shipped.path,
                                         ring.cell, ring.input, ring.output));
}

TimingGrid timing_grid(const LibertyTable& shipped, double time_unit, double load_unit, double least_transition,
                       double least_load, const KitTiming& added)
{
    if (!(time_unit > 0) || !(load_unit > 0)) throw std::runtime_error("the library's units are not positive");
    return {axis(shipped.index_1, added.transitions, time_unit, least_transition, "transition"),
            axis(shipped.index_2, added.loads, load_unit, least_load, "load")};
}

// ---------------------------------------------------------------------------
// Tables
// ---------------------------------------------------------------------------
std::vector<TableCase> timing_cases(const KitRing& ring, const TimingGrid& grid)
{
    std::vector<TableCase> cases;
    for (Edge edge : {Edge::Rise, Edge::Fall})
        for (double transition : grid.transitions)
            for (double load : grid.loads) cases.push_back({ring.name, edge, transition, load});
    return cases;
}

std::vector<int> timing_slots(const std::vector<TableCase>& cases)
{
    std::vector<std::pair<std::string, Edge>> seen;
    std::vector<int> slots;
    for (const auto& item : cases) {
        const std::pair<std::string, Edge> key{item.ring, item.output_edge};
        auto found = std::find(seen.begin(), seen.end(), key);
        if (found == seen.end()) found = seen.insert(seen.end(), key);
        slots.push_back(static_cast<int>(found - seen.begin()));
    }
    return slots;
}

TimingArcTables timing_tables(const KitRing& ring, const TimingGrid& grid, const std::vector<StageResult>& results,
                              double time_unit, double load_unit)
{
    const size_t rows = grid.transitions.size(), columns = grid.loads.size();
    if (results.size() != 2 * rows * columns)
        throw std::runtime_error(fmt::format("ring {}: {} timing results for a grid of {} by {} on two edges",
                                             ring.name, results.size(), rows, columns));
    TimingArcTables arc;
    arc.output = ring.output;
    arc.related_pin = ring.input;
    arc.when = ring_when(ring);
    arc.sdf_cond = ring_sdf_cond(ring);
    arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = table_of(grid, time_unit, load_unit);

    size_t k = 0;
    for (Edge edge : {Edge::Rise, Edge::Fall})
        for (size_t i = 0; i < rows; ++i)
            for (size_t j = 0; j < columns; ++j, ++k) {
                const StageResult& result = results[k];
                if (!std::isfinite(result.delay) || !(result.output_transition > 0))
                    throw std::runtime_error(fmt::format(
                        "ring {} output {} at {:.4g} s and {:.4g} F: delay {:.4g} s and transition {:.4g} s, "
                        "expected a finite delay and a positive transition", ring.name, edge_name(edge),
                        grid.transitions[i], grid.loads[j], result.delay, result.output_transition));
                (edge == Edge::Rise ? arc.cell_rise : arc.cell_fall).values[i][j] = result.delay / time_unit;
                (edge == Edge::Rise ? arc.rise_transition : arc.fall_transition).values[i][j] =
                    result.output_transition / time_unit;
            }
    return arc;
}

}  // namespace tact

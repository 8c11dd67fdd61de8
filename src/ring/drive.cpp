// ---------------------------------------------------------------------------
// drive.cpp
// Ring pin capacitance over the driver's input transitions
// ---------------------------------------------------------------------------
#include "ring/drive.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "liberty/table.h"
#include "measure/choice.h"

namespace tact {

std::vector<double> drive_ramps(const Kit& kit, const LibertyLibrary& shipped, double slew_derate)
{
    if (!(slew_derate > 0) || slew_derate > 1)
        throw std::runtime_error(fmt::format("{}: slew derate {} lies outside (0, 1]", shipped.path, slew_derate));
    const Thresholds& levels = shipped.thresholds;
    const double span = levels.slew_upper(Edge::Rise) - levels.slew_lower(Edge::Rise);
    if (!(span > 0) || std::fabs(span - (levels.slew_upper(Edge::Fall) - levels.slew_lower(Edge::Fall))) > 1e-9)
        throw std::runtime_error(fmt::format("{}: the slew thresholds of the rising and the falling edge span "
                                             "different shares of the swing", shipped.path));

    // the driver's own arc
    const LibertyPin* output = shipped.cell(kit.driver_cell).pin(kit.driver_output);
    const LibertyTiming* arc = nullptr;
    if (output)
        for (const auto& timing : output->timings)
            if (timing.related_pin == kit.driver_input && timing.cell_rise) arc = &timing;
    if (!arc)
        throw std::runtime_error(fmt::format("{}: {} has no cell_rise from {} to {}", shipped.path, kit.driver_cell,
                                             kit.driver_input, kit.driver_output));

    std::vector<double> ramps;
    const double unit = time_unit_seconds(shipped.time_unit);
    for (double transition : arc->cell_rise->index_1) {
        if (!(transition > 0))
            throw std::runtime_error(fmt::format("{}: input transition {} of {} is not positive", shipped.path,
                                                 transition, kit.driver_cell));
        ramps.push_back(transition * unit * slew_derate / (span / 100));
    }
    if (ramps.empty()) throw std::runtime_error(fmt::format("{}: {} has no input transition", shipped.path,
                                                            kit.driver_cell));
    return ramps;
}

double drive_value(const std::vector<Record>& records, const std::string& pin, Edge edge)
{
    std::vector<Record> edge_records;
    for (const auto& record : records)
        if (record.pin == pin && record.edge == edge) edge_records.push_back(record);
    if (edge_records.empty())
        throw std::runtime_error(fmt::format("no record of pin {} {}", pin, edge_name(edge)));
    return choose_value(edge_records).c_delay;
}

std::pair<double, double> drive_range(double written, const std::vector<double>& values)
{
    std::pair<double, double> range{written, written};
    for (double value : values) {
        range.first = std::min(range.first, value);
        range.second = std::max(range.second, value);
    }
    for (double value : values)
        if (!std::isfinite(value) || value <= 0)
            throw std::runtime_error(fmt::format("capacitance {} over the drive transition is not positive", value));
    if (!std::isfinite(written) || written <= 0)
        throw std::runtime_error(fmt::format("written capacitance {} is not positive", written));
    return range;
}

}  // namespace tact

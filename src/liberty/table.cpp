// ---------------------------------------------------------------------------
// table.cpp
// Liberty table lookup and the driver's timing group
// ---------------------------------------------------------------------------
#include "liberty/table.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

namespace tact {

namespace {

void check_index(const std::vector<double>& index, const char* name)
{
    if (index.empty()) throw std::runtime_error(fmt::format("delay table has an empty {}", name));
    for (size_t k = 0; k < index.size(); ++k) {
        if (!std::isfinite(index[k]))
            throw std::runtime_error(fmt::format("{} entry {} of the delay table is not finite", name, k + 1));
        if (k > 0 && !(index[k] > index[k - 1]))
            throw std::runtime_error(fmt::format("{} of the delay table is not increasing at entry {}", name, k + 1));
    }
}

struct Position {
    size_t low      = 0;
    size_t high     = 0;
    double fraction = 0;
    bool   outside  = false;
};

// The fraction lies outside [0, 1] beyond either end of the index
Position locate(const std::vector<double>& index, double x)
{
    Position position;
    if (index.size() == 1) {
        position.outside = x != index.front();
        return position;
    }

    const size_t above = static_cast<size_t>(std::upper_bound(index.begin(), index.end(), x) - index.begin());
    position.low = std::min(above == 0 ? 0 : above - 1, index.size() - 2);
    position.high = position.low + 1;
    position.fraction = (x - index[position.low]) / (index[position.high] - index[position.low]);
    position.outside = x < index.front() || x > index.back();
    return position;
}

}  // namespace

void require_positive(double value, const char* name)
{
    if (!std::isfinite(value) || !(value > 0))
        throw std::runtime_error(fmt::format("{} must be a positive number, got {}", name, value));
}

// ---------------------------------------------------------------------------
// Table lookup
// ---------------------------------------------------------------------------
Interpolated interpolate(const LibertyTable& table, double transition, double load)
{
    check_index(table.index_1, "index_1");
    check_index(table.index_2, "index_2");
    if (table.values.size() != table.index_1.size())
        throw std::runtime_error(fmt::format("delay table has {} rows of values for {} index_1 entries",
                                             table.values.size(), table.index_1.size()));
    for (size_t i = 0; i < table.values.size(); ++i) {
        if (table.values[i].size() != table.index_2.size())
            throw std::runtime_error(fmt::format("row {} of the delay table has {} values for {} index_2 entries",
                                                 i + 1, table.values[i].size(), table.index_2.size()));
        for (double value : table.values[i]) {
            if (!std::isfinite(value))
                throw std::runtime_error(fmt::format("row {} of the delay table holds a value that is not finite",
                                                     i + 1));
        }
    }
    if (!std::isfinite(transition) || !std::isfinite(load))
        throw std::runtime_error(
            fmt::format("delay table lookup at transition {} and load {} is not finite", transition, load));

    const Position row = locate(table.index_1, transition);
    const Position column = locate(table.index_2, load);
    const double u = row.fraction;
    const double w = column.fraction;
    const auto& v = table.values;

    Interpolated result;
    result.value = (1 - u) * (1 - w) * v[row.low][column.low] + (1 - u) * w * v[row.low][column.high] +
                   u * (1 - w) * v[row.high][column.low] + u * w * v[row.high][column.high];
    result.extrapolated = row.outside || column.outside;
    return result;
}

double time_unit_seconds(const std::string& time_unit)
{
    if (time_unit == "1ns") return 1e-9;
    if (time_unit == "100ps") return 1e-10;
    if (time_unit == "10ps") return 1e-11;
    if (time_unit == "1ps") return 1e-12;
    throw std::runtime_error(
        fmt::format("time_unit '{}' is not one of 1ns, 100ps, 10ps and 1ps", time_unit));
}

// ---------------------------------------------------------------------------
// Driver transition
// ---------------------------------------------------------------------------

// Both kit headers set slew_derate_from_library to 1, so the default applies
// no derating to the ramp's threshold-to-threshold time.
double ramp_transition(double ramp_seconds, const Thresholds& thresholds, Edge driver_input_edge,
                       double slew_derate)
{
    require_positive(ramp_seconds, "ramp time");
    const double lower = thresholds.slew_lower(driver_input_edge);
    const double upper = thresholds.slew_upper(driver_input_edge);
    if (!std::isfinite(lower) || !std::isfinite(upper) || lower < 0 || upper > 100 || !(lower < upper))
        throw std::runtime_error(fmt::format("slew thresholds of the {} edge ({} % to {} %) are not ordered "
                                             "within 0 % to 100 %",
                                             edge_name(driver_input_edge), lower, upper));
    if (!std::isfinite(slew_derate) || !(slew_derate > 0) || slew_derate > 1)
        throw std::runtime_error(fmt::format("slew_derate_from_library {} lies outside (0, 1]", slew_derate));

    return ramp_seconds * (upper - lower) / 100 / slew_derate;
}

// ---------------------------------------------------------------------------
// Driver timing group
// ---------------------------------------------------------------------------
const LibertyTiming& driver_timing(const LibertyLibrary& library, const std::string& driver_cell,
                                   const std::string& driver_output, const std::string& driver_input)
{
    const LibertyCell& cell = library.cell(driver_cell);
    const LibertyPin* output = cell.pin(driver_output);
    if (!output)
        throw std::runtime_error(fmt::format("{}: {} has no pin {}", library.path, driver_cell, driver_output));

    const LibertyTiming* timing = nullptr;
    for (const LibertyTiming& candidate : output->timings) {
        if (candidate.related_pin != driver_input) continue;
        if (timing)
            throw std::runtime_error(fmt::format("{}:{}: {} pin {} has more than one timing group related to {}",
                                                 library.path, output->line, driver_cell, driver_output,
                                                 driver_input));
        timing = &candidate;
    }
    if (!timing)
        throw std::runtime_error(fmt::format("{}:{}: {} pin {} has no timing group related to {}", library.path,
                                             output->line, driver_cell, driver_output, driver_input));

    return *timing;
}

}  // namespace tact

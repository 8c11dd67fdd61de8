// ---------------------------------------------------------------------------
// delay_shift.cpp
// Fanout-of-one delay shift from the driver's tables
// ---------------------------------------------------------------------------
#include "audit/delay_shift.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

namespace tact {

// ---------------------------------------------------------------------------
// Delay shift
// ---------------------------------------------------------------------------
DelayShift delay_shift(const LibertyLibrary& library, const std::string& driver_cell,
                       const std::string& driver_output, const std::string& driver_input, Edge edge,
                       double transition, double c_measured, double c_shipped)
{
    require_positive(transition, "driver input transition");
    require_positive(c_measured, "measured capacitance");
    require_positive(c_shipped, "shipped capacitance");

    const LibertyTiming* timing = &driver_timing(library, driver_cell, driver_output, driver_input);
    const LibertyPin* output = library.cell(driver_cell).pin(driver_output);

    const char* table_name = edge == Edge::Rise ? "cell_rise" : "cell_fall";
    const auto& table = edge == Edge::Rise ? timing->cell_rise : timing->cell_fall;
    if (!table)
        throw std::runtime_error(fmt::format("{}:{}: {} pin {} has no {} related to {}", library.path, output->line,
                                             driver_cell, driver_output, table_name, driver_input));

    // Units
    double second = 0;
    try {
        second = time_unit_seconds(library.time_unit);
    } catch (const std::exception& error) {
        throw std::runtime_error(fmt::format("{}: {}", library.path, error.what()));
    }
    const double farad = library.capacitive_load_unit_farads;
    if (!std::isfinite(farad) || !(farad > 0))
        throw std::runtime_error(fmt::format("{}: capacitive_load_unit is not positive", library.path));

    // Lookups
    auto lookup = [&](double capacitance) {
        try {
            return interpolate(*table, transition / second, capacitance / farad);
        } catch (const std::exception& error) {
            throw std::runtime_error(fmt::format("{}: {} pin {} {}: {}", library.path, driver_cell, driver_output,
                                                 table_name, error.what()));
        }
    };
    const Interpolated measured = lookup(c_measured);
    const Interpolated shipped = lookup(c_shipped);

    DelayShift result;
    result.delay_measured = measured.value * second;
    result.delay_shipped = shipped.value * second;
    result.shift = result.delay_measured - result.delay_shipped;
    result.extrapolated = measured.extrapolated || shipped.extrapolated;
    return result;
}

}  // namespace tact

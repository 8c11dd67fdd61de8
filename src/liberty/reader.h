// ---------------------------------------------------------------------------
// reader.h
// Liberty library reader for headers, pins and tables
// ---------------------------------------------------------------------------
#pragma once

#include "measure/edge.h"

#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace tact {

class LibertyError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Axes are held as index_1 = input_net_transition and index_2 =
// total_output_net_capacitance whatever order the template gives. An axis
// that the template lacks is left empty and counts as size one.
struct LibertyTable {
    std::vector<double> index_1, index_2;
    std::vector<std::vector<double>> values;   // values[i1][i2]
};

struct LibertyTiming {
    std::string related_pin, timing_sense, timing_type, when;
    std::optional<LibertyTable> cell_rise, cell_fall, rise_transition, fall_transition;
};

// Capacitances are in the library's capacitive_load_unit, as written
struct LibertyPin {
    std::string name, direction, function, three_state;
    std::optional<double> capacitance, rise_capacitance, fall_capacitance;
    std::optional<std::pair<double, double>> rise_capacitance_range, fall_capacitance_range;   // least, greatest
    std::vector<LibertyTiming> timings;
    int line = 0;
};

struct LibertyFlipFlop {
    std::string iq, iqn, next_state, clocked_on, clear, preset;
    bool present = false;
};

struct LibertyCell {
    std::string name;
    double area = 0;
    std::vector<LibertyPin> pins;
    LibertyFlipFlop ff;
    int line = 0;

    const LibertyPin* pin(const std::string& pin_name) const;

    // pin names in Liberty order
    std::vector<std::string> inputs() const;
    std::vector<std::string> outputs() const;
    std::vector<std::string> three_state_outputs() const;
};

struct LibertyLibrary {
    std::string path, name;
    std::string time_unit, voltage_unit, current_unit, pulling_resistance_unit, leakage_power_unit;
    double capacitive_load_unit_farads = 0;
    std::string capacitive_load_unit_text;   // "1, pf"
    Thresholds thresholds;
    double nom_process = 0, nom_voltage = 0, nom_temperature = 0;
    std::string default_operating_conditions;

    struct OperatingConditions {
        std::string name;
        double process = 0, voltage = 0, temperature = 0;
    };
    std::vector<OperatingConditions> operating_conditions;

    std::map<std::string, LibertyCell> cells;
    int line = 0;

    const LibertyCell& cell(const std::string& cell_name) const;
};

LibertyLibrary read_liberty(const std::string& path);
LibertyLibrary read_liberty(const std::string& path, const std::set<std::string>& only_cells);

// Same as read_liberty, from text held in memory; `path` only names it in errors
LibertyLibrary parse_liberty(const std::string& text, const std::string& path,
                             const std::set<std::string>* only_cells = nullptr);

}  // namespace tact

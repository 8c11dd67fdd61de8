// ---------------------------------------------------------------------------
// states.cpp
// Side-input states of a pin from the Liberty function
// ---------------------------------------------------------------------------
#include "audit/states.h"

#include <algorithm>
#include <map>
#include <optional>
#include <stdexcept>

#include <fmt/format.h>

#include "liberty/function.h"

namespace tact {

namespace {

struct OutputFunctions {
    BoolExpr function;
    std::optional<BoolExpr> three_state;
};

BoolExpr parse_attribute(const LibertyCell& cell, const LibertyPin& pin, const char* attribute,
                         const std::string& text)
{
    try {
        return parse_function(text);
    } catch (const std::exception& error) {
        throw std::runtime_error(fmt::format("{} output {} {}: {}", cell.name, pin.name, attribute, error.what()));
    }
}

// A function may name only inputs of the cell, so that every level is set
void check_variables(const LibertyCell& cell, const LibertyPin& pin, const BoolExpr& expr,
                     const std::vector<std::string>& inputs)
{
    for (const auto& name : expr.variables())
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
            throw std::runtime_error(fmt::format("{} output {}: '{}' names {}, which is not an input of the cell",
                                                 cell.name, pin.name, expr.text(), name));
}

}  // namespace

std::vector<std::string> measured_pins(const LibertyCell& cell)
{
    std::vector<std::string> pins = cell.inputs();
    for (const auto& name : cell.three_state_outputs()) pins.push_back(name);
    return pins;
}

std::vector<PinState> enumerate_states(const LibertyCell& cell, const std::string& pin)
{
    const auto inputs = cell.inputs();
    const auto three_state = cell.three_state_outputs();
    const bool measured_output = std::find(three_state.begin(), three_state.end(), pin) != three_state.end();
    if (!measured_output && std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
        throw std::runtime_error(fmt::format("{}: {} is neither an input nor a three-state output", cell.name, pin));
    if (cell.ff.present)
        throw std::runtime_error(fmt::format("{}: sequential cells are not enumerated yet", cell.name));

    // output functions
    std::map<std::string, OutputFunctions> functions;
    for (const auto& output : cell.pins) {
        if (output.direction != "output") continue;
        if (output.function.empty())
            throw std::runtime_error(fmt::format("{}: output {} has no function", cell.name, output.name));
        OutputFunctions parsed{parse_attribute(cell, output, "function", output.function), std::nullopt};
        check_variables(cell, output, parsed.function, inputs);
        if (!output.three_state.empty()) {
            parsed.three_state = parse_attribute(cell, output, "three_state", output.three_state);
            check_variables(cell, output, *parsed.three_state, inputs);
        }
        functions.emplace(output.name, std::move(parsed));
    }
    if (functions.empty()) throw std::runtime_error(cell.name + ": no output with a function");

    std::vector<std::string> sides;
    for (const auto& name : inputs)
        if (name != pin) sides.push_back(name);

    // every side assignment
    std::vector<PinState> states;
    for (unsigned row = 0; row < (1u << sides.size()); ++row) {
        PinState state;
        std::map<std::string, bool> values;
        for (size_t k = 0; k < sides.size(); ++k) {
            state.sides[sides[k]] = (row >> k) & 1u;
            values[sides[k]] = (row >> k) & 1u;
        }

        for (const auto& [name, parsed] : functions) {
            OutputLevels levels;
            for (bool high : {false, true}) {
                if (!measured_output) values[pin] = high;
                const bool level = parsed.function.eval(values);
                const bool off = parsed.three_state && parsed.three_state->eval(values);
                (high ? levels.with_pin_high : levels.with_pin_low) = level;
                (high ? levels.off_with_pin_high : levels.off_with_pin_low) = off;
            }
            state.outputs[name] = levels;
        }

        // the measured output must be off, or its own driver fights the harness
        if (measured_output && !state.outputs.at(pin).off_with_pin_low) continue;
        states.push_back(state);
    }
    if (states.empty())
        throw std::runtime_error(fmt::format("{}: no state turns the driver of {} off", cell.name, pin));
    return states;
}

}  // namespace tact

// ---------------------------------------------------------------------------
// states.cpp
// Side-input states of a pin from the Liberty function
// ---------------------------------------------------------------------------
#include "audit/states.h"

#include <algorithm>
#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <tuple>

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

// A tied side keeps its tie level, and the tied pin itself is measured with
// every level of the others. A tie on a pin of the counterpart alone is
// ignored here, because counterpart matching judges it.
bool tie_levels_hold(const std::map<std::string, bool>& sides, const std::map<std::string, bool>& ties)
{
    for (const auto& [name, level] : ties) {
        auto side = sides.find(name);
        if (side != sides.end() && side->second != level) return false;
    }
    return true;
}

// ---------------------------------------------------------------------------
// Flip-flops
// ---------------------------------------------------------------------------
struct FlipFlop {
    std::string clock;
    BoolExpr next_state;
    std::optional<BoolExpr> clear, preset;
    std::set<std::string> asynchronous;
    std::map<std::string, BoolExpr> outputs;   // over the two state names

    bool cleared(const std::map<std::string, bool>& levels) const { return clear && clear->eval(levels); }
    bool preset_on(const std::map<std::string, bool>& levels) const { return preset && preset->eval(levels); }

    // state after the levels settle, where a clear or preset overrides
    bool forced(const std::map<std::string, bool>& levels, bool otherwise) const
    {
        if (cleared(levels)) return false;
        if (preset_on(levels)) return true;
        return otherwise;
    }
};

FlipFlop read_flip_flop(const LibertyCell& cell, const std::vector<std::string>& inputs)
{
    const LibertyFlipFlop& ff = cell.ff;
    auto parse = [&](const std::string& attribute, const std::string& text) {
        try {
            return parse_function(text);
        } catch (const std::exception& error) {
            throw std::runtime_error(fmt::format("{} ff {}: {}", cell.name, attribute, error.what()));
        }
    };
    auto only_inputs = [&](const std::string& attribute, const BoolExpr& expr) {
        for (const auto& name : expr.variables())
            if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
                throw std::runtime_error(fmt::format("{} ff {}: '{}' names {}, which is not an input of the cell",
                                                     cell.name, attribute, expr.text(), name));
    };

    FlipFlop out;
    const BoolExpr clocked = parse("clocked_on", ff.clocked_on);
    const auto clocks = clocked.variables();
    if (clocks.size() != 1 || !same_function(clocked, parse_function(*clocks.begin())))
        throw std::runtime_error(fmt::format("{}: clocked_on '{}' is not the rising edge of one pin", cell.name,
                                             ff.clocked_on));
    out.clock = *clocks.begin();
    only_inputs("clocked_on", clocked);

    out.next_state = parse("next_state", ff.next_state);
    only_inputs("next_state", out.next_state);
    if (out.next_state.variables().count(out.clock))
        throw std::runtime_error(fmt::format("{}: next_state names the clock {}", cell.name, out.clock));
    for (const auto& [attribute, text, target] :
         {std::tuple{"clear", ff.clear, &out.clear}, std::tuple{"preset", ff.preset, &out.preset}}) {
        if (text.empty()) continue;
        *target = parse(attribute, text);
        only_inputs(attribute, **target);
        for (const auto& name : (*target)->variables()) out.asynchronous.insert(name);
    }

    // outputs are functions of the two state names
    for (const auto& pin : cell.pins) {
        if (pin.direction != "output") continue;
        if (pin.function.empty())
            throw std::runtime_error(fmt::format("{}: output {} has no function", cell.name, pin.name));
        const BoolExpr function = parse_attribute(cell, pin, "function", pin.function);
        for (const auto& name : function.variables())
            if (name != ff.iq && name != ff.iqn)
                throw std::runtime_error(fmt::format("{}: output {} function '{}' names {}, which is not a state of "
                                                     "the ff group", cell.name, pin.name, pin.function, name));
        if (!pin.three_state.empty())
            throw std::runtime_error(fmt::format("{}: three-state flip-flop outputs are not measured", cell.name));
        out.outputs.emplace(pin.name, function);
    }
    if (out.outputs.empty()) throw std::runtime_error(cell.name + ": no output with a function");
    return out;
}

bool output_level(const LibertyCell& cell, const BoolExpr& function, bool state)
{
    return function.eval({{cell.ff.iq, state}, {cell.ff.iqn, !state}});
}

// Input levels for the store pulse: the levels before the edge with every
// clear and preset released, and as few data pins flipped as give next_state
// the wanted state
std::map<std::string, bool> store_levels(const LibertyCell& cell, const FlipFlop& ff,
                                         const std::map<std::string, bool>& before, bool stored)
{
    std::vector<std::string> asynchronous(ff.asynchronous.begin(), ff.asynchronous.end());
    std::vector<std::string> data;
    for (const auto& [name, level] : before)
        if (name != ff.clock && !ff.asynchronous.count(name)) data.push_back(name);

    auto released = [&](std::map<std::string, bool> levels) -> std::optional<std::map<std::string, bool>> {
        for (unsigned row = 0; row < (1u << asynchronous.size()); ++row) {
            for (size_t k = 0; k < asynchronous.size(); ++k)
                levels[asynchronous[k]] = ((row >> k) & 1u) ? !before.at(asynchronous[k]) : before.at(asynchronous[k]);
            if (!ff.cleared(levels) && !ff.preset_on(levels)) return levels;
        }
        return std::nullopt;
    };
    const auto base = released(before);
    if (!base) throw std::runtime_error(fmt::format("{}: no level releases clear and preset", cell.name));

    // fewest flips first
    for (const unsigned row : rows_fewest_high(data.size())) {
        std::map<std::string, bool> levels = *base;
        for (size_t k = 0; k < data.size(); ++k)
            if ((row >> k) & 1u) levels[data[k]] = !levels[data[k]];
        if (ff.next_state.eval(levels) != stored) continue;

        std::map<std::string, bool> changed;
        for (const auto& [name, level] : levels)
            if (before.at(name) != level) changed[name] = level;
        return changed;
    }
    throw std::runtime_error(fmt::format("{}: no input levels store {}={}", cell.name, cell.ff.iq, stored ? 1 : 0));
}

std::vector<PinState> flip_flop_states(const LibertyCell& cell, const std::string& pin, Edge edge,
                                       const std::map<std::string, bool>& ties)
{
    const auto inputs = cell.inputs();
    if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
        throw std::runtime_error(fmt::format("{}: {} is not an input", cell.name, pin));
    const FlipFlop ff = read_flip_flop(cell, inputs);
    const bool rising = edge == Edge::Rise;

    std::vector<std::string> sides;
    for (const auto& name : inputs)
        if (name != pin) sides.push_back(name);

    std::vector<PinState> states;
    for (unsigned row = 0; row < (1u << sides.size()); ++row) {
        std::map<std::string, bool> side_levels;
        for (size_t k = 0; k < sides.size(); ++k) side_levels[sides[k]] = (row >> k) & 1u;
        if (!tie_levels_hold(side_levels, ties)) continue;

        std::map<std::string, bool> before = side_levels, after = side_levels;
        before[pin] = !rising;
        after[pin] = rising;

        // Every pin is measured with either stored state. The written value is
        // the largest C_delay over the verified states, so a stored state left
        // out could only make it too small. Where the read takes the stored
        // state, Q must stay put through the read.
        const bool clock = pin == ff.clock;
        const bool read = ff.forced(after, ff.next_state.eval(after));

        for (bool stored : {false, true}) {
            if (ff.forced(before, stored) != stored) continue;
            const bool taken = clock && rising;
            const bool settled = ff.forced(after, taken ? ff.next_state.eval(after) : stored);

            PinState state;
            state.sides = side_levels;
            Sequence sequence;
            sequence.clock = ff.clock;
            sequence.state_name = cell.ff.iq;
            sequence.stored = stored;
            std::map<std::string, bool> data_before = before;
            data_before.erase(ff.clock);
            sequence.store = store_levels(cell, ff, data_before, stored);
            for (const auto& [name, function] : ff.outputs) {
                OutputLevels levels;
                const bool level_before = output_level(cell, function, stored);
                const bool level_after = output_level(cell, function, settled);
                levels.with_pin_low = rising ? level_before : level_after;
                levels.with_pin_high = rising ? level_after : level_before;
                state.outputs[name] = levels;
                sequence.read[name] = output_level(cell, function, read);
            }
            state.sequence = sequence;
            states.push_back(state);
        }
    }
    if (states.empty())
        throw std::runtime_error(fmt::format("{}: no state for {} {}", cell.name, pin, edge_name(edge)));
    return states;
}

}  // namespace

std::vector<std::string> measured_pins(const LibertyCell& cell)
{
    std::vector<std::string> pins = cell.inputs();
    for (const auto& name : cell.three_state_outputs()) pins.push_back(name);
    return pins;
}

std::vector<PinState> enumerate_states(const LibertyCell& cell, const std::string& pin,
                                       const std::map<std::string, bool>& ties)
{
    const auto inputs = cell.inputs();
    const auto three_state = cell.three_state_outputs();
    const bool measured_output = std::find(three_state.begin(), three_state.end(), pin) != three_state.end();
    if (!measured_output && std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
        throw std::runtime_error(fmt::format("{}: {} is neither an input nor a three-state output", cell.name, pin));
    if (cell.ff.present)
        throw std::runtime_error(fmt::format("{}: a flip-flop's states depend on the edge", cell.name));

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
        if (!tie_levels_hold(state.sides, ties)) continue;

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

std::vector<PinState> enumerate_states(const LibertyCell& cell, const std::string& pin, Edge edge,
                                       const std::map<std::string, bool>& ties)
{
    if (cell.ff.present) return flip_flop_states(cell, pin, edge, ties);
    return enumerate_states(cell, pin, ties);
}

}  // namespace tact

// ---------------------------------------------------------------------------
// state.cpp
// Side-input state of a measured pin and its class
// ---------------------------------------------------------------------------
#include "measure/state.h"

#include <stdexcept>

#include <fmt/format.h>

namespace tact {

std::string PinState::text() const
{
    std::string out;
    for (const auto& [pin, level] : sides) {
        if (!out.empty()) out += ' ';
        out += fmt::format("{}={}", pin, level ? 1 : 0);
    }
    if (sequence) out += fmt::format("{}{}={}", out.empty() ? "" : " ", sequence->state_name, sequence->stored ? 1 : 0);
    return out;
}

const char* role_name(OutputRole role)
{
    switch (role) {
    case OutputRole::Switches: return "switches";
    case OutputRole::Holds:    return "holds";
    case OutputRole::Enables:  return "enables";
    case OutputRole::TurnsOff: return "turns_off";
    case OutputRole::Off:      return "off";
    }
    return "?";
}

const char* class_name(StateClass state_class)
{
    switch (state_class) {
    case StateClass::Sensitizing: return "sensitizing";
    case StateClass::Holding:     return "holding";
    case StateClass::TurnsOff:    return "turns_off";
    case StateClass::DriverOff:   return "driver_off";
    }
    return "?";
}

StateClass parse_class(const std::string& text)
{
    for (StateClass value : {StateClass::Sensitizing, StateClass::Holding, StateClass::TurnsOff,
                             StateClass::DriverOff})
        if (text == class_name(value)) return value;
    throw std::runtime_error(fmt::format("unknown state class '{}' (expected sensitizing, holding, "
                                         "turns_off or driver_off)", text));
}

// ---------------------------------------------------------------------------
// Classification
// ---------------------------------------------------------------------------
OutputRole output_role(const OutputLevels& levels, Edge edge)
{
    const bool before = high_before(edge);
    const bool off_before = levels.off(before);
    const bool off_after = levels.off(!before);
    if (off_before && off_after) return OutputRole::Off;
    if (off_before) return OutputRole::Enables;
    if (off_after) return OutputRole::TurnsOff;
    return levels.level(before) != levels.level(!before) ? OutputRole::Switches : OutputRole::Holds;
}

StateClass state_class(const PinState& state, Edge edge)
{
    if (state.outputs.empty()) throw std::runtime_error(fmt::format("state '{}' has no output", state.text()));
    bool turns_off = false, off = false;
    for (const auto& [name, levels] : state.outputs) {
        const OutputRole role = output_role(levels, edge);
        if (role == OutputRole::Switches || role == OutputRole::Enables) return StateClass::Sensitizing;
        turns_off = turns_off || role == OutputRole::TurnsOff;
        off = off || role == OutputRole::Off;
    }
    if (turns_off) return StateClass::TurnsOff;
    return off ? StateClass::DriverOff : StateClass::Holding;
}

nlohmann::json state_json(const PinState& state, Edge edge)
{
    nlohmann::json outputs = nlohmann::json::object();
    for (const auto& [name, levels] : state.outputs)
        outputs[name] = {{"with_pin_low", levels.with_pin_low},
                         {"with_pin_high", levels.with_pin_high},
                         {"off_with_pin_low", levels.off_with_pin_low},
                         {"off_with_pin_high", levels.off_with_pin_high},
                         {"role", role_name(output_role(levels, edge))}};
    nlohmann::json out = {{"sides", state.sides},
                          {"outputs", outputs},
                          {"edge", edge_name(edge)},
                          {"class", class_name(state_class(state, edge))}};
    if (state.sequence)
        out["sequence"] = {{"clock", state.sequence->clock},
                           {"state_name", state.sequence->state_name},
                           {"stored", state.sequence->stored},
                           {"store", state.sequence->store},
                           {"read", state.sequence->read}};
    return out;
}

}  // namespace tact

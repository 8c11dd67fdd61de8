// ---------------------------------------------------------------------------
// harness.cpp
// Harness deck and one pin measurement
// ---------------------------------------------------------------------------
#include "engine/harness.h"
#include "engine/models.h"
#include "engine/text.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "liberty/function.h"
#include "liberty/table.h"

namespace tact {

std::string read_text_file(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read deck template " + path);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

std::string fill_placeholder(std::string text, const std::string& key, const std::string& value)
{
    const std::string token = "{" + key + "}";
    size_t at = 0;
    bool found = false;
    while ((at = text.find(token, at)) != std::string::npos) {
        text.replace(at, token.size(), value);
        at += value.size();
        found = true;
    }
    if (!found) throw std::runtime_error("deck template has no placeholder " + token);
    return text;
}

std::string spice_value(double value) { return fmt::format("{:.9g}", value); }

namespace {

std::string number(double value) { return spice_value(value); }

}  // namespace

// ---------------------------------------------------------------------------
// Names and numbers
// ---------------------------------------------------------------------------
std::string node_of(const std::string& pin) { return "pin_" + lower(pin); }
std::string sense_of(const std::string& pin) { return "vsense_" + lower(pin); }
std::string hold_of(const std::string& pin) { return "vhold_" + lower(pin); }

double parse_spice_number(const std::string& text)
{
    static const std::regex pattern(R"(^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)\s*$)");
    std::smatch match;
    if (!std::regex_match(text, match, pattern))
        throw std::runtime_error("not a SPICE number: '" + text + "'");
    const double mantissa = std::stod(match[1].str());
    const std::string suffix = lower(match[2].str());
    if (suffix.empty()) return mantissa;
    if (suffix.rfind("meg", 0) == 0) return mantissa * 1e6;
    switch (suffix[0]) {
    case 't': return mantissa * 1e12;
    case 'g': return mantissa * 1e9;
    case 'k': return mantissa * 1e3;
    case 'm': return mantissa * 1e-3;
    case 'u': return mantissa * 1e-6;
    case 'n': return mantissa * 1e-9;
    case 'p': return mantissa * 1e-12;
    case 'f': return mantissa * 1e-15;
    case 's': case 'v': case 'a': return mantissa;
    }
    throw std::runtime_error("unknown SPICE suffix in '" + text + "'");
}

std::map<std::string, double> read_deck_params(const std::string& template_text, const std::string& path)
{
    static const std::regex line_pattern(R"(^\.param\s+(tact_\w+)\s*=\s*(\S+)\s*$)");
    std::map<std::string, double> values;
    std::istringstream in(template_text);
    std::string line;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        if (line.rfind(".param", 0) != 0) continue;
        std::smatch match;
        if (!std::regex_match(line, match, line_pattern))
            throw std::runtime_error(fmt::format("{}:{}: unreadable .param line", path, number_of_line));
        try {
            values[match[1].str()] = parse_spice_number(match[2].str());
        } catch (const std::exception& error) {
            throw std::runtime_error(fmt::format("{}:{}: {}", path, number_of_line, error.what()));
        }
    }
    return values;
}

double deck_param(const std::map<std::string, double>& values, const std::string& key, const std::string& path)
{
    auto found = values.find(key);
    if (found == values.end()) throw std::runtime_error(fmt::format("{}: no .param {}", path, key));
    if (!(found->second > 0)) throw std::runtime_error(fmt::format("{}: .param {} must be positive", path, key));
    return found->second;
}

HarnessTiming read_harness_timing(const std::string& template_text, const std::string& path)
{
    const auto values = read_deck_params(template_text, path);
    auto take = [&](const std::string& key) { return deck_param(values, key, path); };
    HarnessTiming timing;
    timing.edge_start = take("tact_edge_start");
    timing.ramp       = take("tact_ramp");
    timing.stop       = take("tact_stop");
    timing.step       = take("tact_step");
    timing.max_step   = take("tact_max_step");
    timing.fine_spacing = take("tact_fine_spacing");
    timing.fine_margin  = take("tact_fine_margin");
    timing.hold_on    = take("tact_hold_on");
    timing.hold_off   = take("tact_hold_off");
    timing.release    = take("tact_release");
    timing.off_current = take("tact_off_current");
    // flip-flop sequence: every key or none
    const std::vector<std::pair<const char*, double*>> sequence = {
        {"tact_store", &timing.store},
        {"tact_store_end", &timing.store_end},
        {"tact_settle", &timing.settle},
        {"tact_sequence_edge", &timing.sequence_edge},
        {"tact_read_low", &timing.read_low},
        {"tact_read", &timing.read},
        {"tact_sequence_stop", &timing.sequence_stop}};
    size_t given = 0;
    for (const auto& [key, value] : sequence) given += values.count(key);
    if (given != 0 && given != sequence.size())
        throw std::runtime_error(fmt::format("{}: gives {} of the {} flip-flop sequence parameters, so the sequence "
                                             "is incomplete", path, given, sequence.size()));
    timing.sequence = given != 0;
    for (const auto& [key, value] : sequence)
        if (timing.sequence) *value = take(key);
    for (size_t k = 1; timing.sequence && k < sequence.size(); ++k)
        if (*sequence[k].second < *sequence[k - 1].second + timing.ramp)
            throw std::runtime_error(fmt::format("{}: {} must come at least tact_ramp after {}", path,
                                                 sequence[k].first, sequence[k - 1].first));
    if (timing.release >= timing.edge_start)
        throw std::runtime_error(path + ": tact_release must come before tact_edge_start");
    if (timing.stop <= timing.edge_start + timing.ramp)
        throw std::runtime_error(path + ": tact_stop ends before the driver edge");
    return timing;
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------
Harness::Harness(HarnessSetup setup) : setup_(std::move(setup))
{
    const Kit& kit = *setup_.kit;
    const LibertyCell& cell = setup_.shipped->cell(setup_.cell);
    vdd_ = setup_.corner->vdd;
    inputs_ = cell.inputs();
    outputs_ = cell.outputs();
    three_state_ = cell.three_state_outputs();
    if (inputs_.empty()) throw std::runtime_error(setup_.cell + ": no input pin");

    // driver must invert
    const LibertyCell& driver = setup_.shipped->cell(kit.driver_cell);
    const LibertyPin* driver_out = driver.pin(kit.driver_output);
    if (!driver_out || driver_out->function.empty()
        || !same_function(parse_function(driver_out->function), parse_function("!" + kit.driver_input)))
        throw std::runtime_error(kit.driver_cell + ": the driver must be an inverter of "
                                 + kit.driver_input);

    const std::string text = read_text_file(setup_.template_path);
    timing_ = read_harness_timing(text, setup_.template_path);
    if (setup_.ramp > 0) {
        if (timing_.sequence && cell.ff.present)
            throw std::runtime_error(setup_.cell + ": a driver ramp of its own is not given to a flip-flop sequence");
        // whole steps, because the tran command prints the stop to six digits
        const double stop = timing_.stop + std::max(0.0, setup_.ramp - timing_.ramp);
        timing_.stop = std::ceil(stop / timing_.step - 1e-6) * timing_.step;
        timing_.ramp = setup_.ramp;
    }

    auto subckt = [&](const std::string& name) -> const Subckt& {
        auto found = setup_.netlists.find(name);
        if (found == setup_.netlists.end()) throw std::runtime_error("no netlist prepared for " + name);
        return found->second;
    };

    // instance line by port name
    auto instance = [&](const std::string& name, const std::string& cell_name,
                        const std::map<std::string, std::string>& signals) {
        std::string line = name;
        for (const auto& port : subckt(cell_name).ports) {
            auto supply = kit.supplies.find(port);
            if (supply != kit.supplies.end()) {
                line += " " + supply->second;
                continue;
            }
            auto signal = signals.find(port);
            if (signal == signals.end())
                throw std::runtime_error(fmt::format("{}: port {} of {} has no connection",
                                                     subckt(cell_name).path, port, cell_name));
            line += " " + signal->second;
        }
        return line + " " + cell_name;
    };

    std::string models = model_section(kit.models, setup_.corner->section);

    std::set<std::string> files;
    for (const auto& entry : setup_.netlists) files.insert(entry.second.path);
    std::string netlists;
    for (const auto& file : files) netlists += fmt::format(".include \"{}\"\n", file);

    // three-state outputs are measured as inputs, with the driver off
    measured_ = inputs_;
    measured_.insert(measured_.end(), three_state_.begin(), three_state_.end());

    std::string drivers;
    for (const auto& pin : measured_) {
        const std::string name = lower(pin);
        drivers += fmt::format("vdrive_{0} drive_in_{0} 0 pwl(0 0 1 0)\n", name);
        drivers += instance("xdriver_" + name, kit.driver_cell,
                            {{kit.driver_input, "drive_in_" + name},
                             {kit.driver_output, "drive_out_" + name}}) + "\n";
        drivers += fmt::format("{} drive_out_{} sense_{} 0\n", sense_of(pin), name, name);
        drivers += fmt::format("rdrive_{0} sense_{0} {1} {2}\n", name, node_of(pin), number(timing_.hold_off));
        drivers += fmt::format("vhold_{0} hold_{0} 0 pwl(0 0 1 0)\n", name);
        drivers += fmt::format("rhold_{0} hold_{0} {1} {2}\n", name, node_of(pin), number(timing_.hold_off));
    }

    // A three-state output whose driver is off before the edge is preset to a
    // rail through a switch that opens at tact_release, because a resistor
    // cannot let go of the node during the transient.
    for (const auto& pin : three_state_) {
        const std::string name = lower(pin);
        drivers += fmt::format("vpreset_{0} preset_{0} 0 pwl(0 0 1 0)\n", name);
        drivers += fmt::format("spreset_{0} hold_{0} {1} preset_{0} 0 tact_switch\n", name, node_of(pin));
    }

    std::map<std::string, std::string> dut_signals;
    for (const auto& pin : inputs_) dut_signals[pin] = node_of(pin);
    for (const auto& pin : outputs_) dut_signals[pin] = node_of(pin);
    const std::string dut = instance("xdut", setup_.cell, dut_signals);

    // an output that is itself measured must carry no load, so each load hangs on a switch
    std::string loads;
    for (const auto& pin : outputs_) {
        const std::string name = lower(pin);
        loads += fmt::format("rload_{0} {1} load_in_{0} {2}\n", name, node_of(pin), number(timing_.hold_on));
        loads += instance("xload_" + name, kit.driver_cell,
                          {{kit.driver_input, "load_in_" + name}, {kit.driver_output, "load_out_" + name}})
                 + "\n";
    }

    std::string saves;
    for (const auto& pin : measured_)
        saves += fmt::format(" v({}) i({}) v(drive_in_{})", node_of(pin), sense_of(pin), lower(pin));
    for (const auto& pin : outputs_)
        if (std::find(measured_.begin(), measured_.end(), pin) == measured_.end())
            saves += fmt::format(" v({})", node_of(pin));
    for (const auto& pin : three_state_) saves += fmt::format(" i({})", hold_of(pin));

    std::string filled = text;
    filled = fill_placeholder(filled, "temperature", number(setup_.corner->temperature));
    filled = fill_placeholder(filled, "models", models);
    filled = fill_placeholder(filled, "netlists", netlists);
    filled = fill_placeholder(filled, "vdd", number(vdd_));
    filled = fill_placeholder(filled, "drivers", drivers);
    filled = fill_placeholder(filled, "dut", dut);
    filled = fill_placeholder(filled, "loads", loads);
    filled = fill_placeholder(filled, "saves", saves);

    // title line first, as ngspice takes the first line as the title
    deck_.push_back(fmt::format("* TACT harness {} {} {}", kit.name, setup_.cell, setup_.corner->name));
    std::istringstream lines(filled);
    std::string line;
    while (std::getline(lines, line)) deck_.push_back(line);
}

// ---------------------------------------------------------------------------
// Measurement commands
// ---------------------------------------------------------------------------
namespace {

const std::string operating_point = "op";

Samples samples_until(const Samples& samples, double end)
{
    Samples out;
    for (size_t k = 0; k < samples.time.size(); ++k) {
        out.time.push_back(samples.time[k]);
        out.value.push_back(samples.value[k]);
        if (samples.time[k] >= end) break;
    }
    return out;
}

// Bands as shares of vdd: where an output must start, and where a held
// output or a completed pin edge must end
constexpr double start_band = 0.1;
constexpr double end_band   = 0.02;

}  // namespace

double Harness::edge_start(const PinState& state) const
{
    return state.sequence ? timing_.sequence_edge : timing_.edge_start;
}

double Harness::stop(const PinState& state) const
{
    return state.sequence ? timing_.sequence_stop : timing_.stop;
}

double Harness::measure_end(const PinState& state) const
{
    return state.sequence ? timing_.read_low : timing_.stop;
}

double Harness::max_step() const
{
    return setup_.fine_throughout ? timing_.step : timing_.max_step;
}

double Harness::fine_end(const std::string& pin, Edge edge, const PinState& state) const
{
    if (setup_.fine_throughout) return stop(state);
    const LibertyLibrary& shipped = *setup_.shipped;
    const Kit& kit = *setup_.kit;
    const std::string where = fmt::format("{} {} {} {}", setup_.cell, pin, edge_name(edge), shipped.path);

    // largest shipped capacitance of the pin
    const LibertyPin* shipped_pin = shipped.cell(setup_.cell).pin(pin);
    double capacitance = 0;
    if (shipped_pin)
        for (const auto& value : {shipped_pin->capacitance, shipped_pin->rise_capacitance,
                                  shipped_pin->fall_capacitance})
            if (value) capacitance = std::max(capacitance, *value);
    if (!(capacitance > 0))
        throw std::runtime_error(fmt::format("{}: no shipped capacitance, so the fine step has no end", where));

    // driver delay and transition at that load
    try {
        const LibertyTiming& timing = driver_timing(shipped, kit.driver_cell, kit.driver_output, kit.driver_input);
        const auto& delay = edge == Edge::Rise ? timing.cell_rise : timing.cell_fall;
        const auto& transition = edge == Edge::Rise ? timing.rise_transition : timing.fall_transition;
        if (!delay || !transition)
            throw std::runtime_error(fmt::format("{} {} lacks a delay or transition table of the {} edge",
                                                 kit.driver_cell, kit.driver_output, edge_name(edge)));
        const double second = time_unit_seconds(shipped.time_unit);
        const Edge driver_edge = edge == Edge::Rise ? Edge::Fall : Edge::Rise;
        const double input = ramp_transition(timing_.ramp, shipped.thresholds, driver_edge) / second;
        const double span = (interpolate(*delay, input, capacitance).value
                             + interpolate(*transition, input, capacitance).value) * second;
        require_positive(span, "driver delay plus transition");

        // whole pulse periods of three breakpoints each
        const double length = timing_.ramp + timing_.fine_margin * span;
        const double period = 3 * timing_.fine_spacing;
        return edge_start(state) + std::ceil(length / period - 1e-9) * period;
    } catch (const std::exception& error) {
        throw std::runtime_error(fmt::format("{}: {}", where, error.what()));
    }
}

Harness::Steps Harness::sequence_steps(const std::string& pin, Edge edge, const PinState& state) const
{
    const Sequence& sequence = *state.sequence;
    Steps steps;
    auto change = [&](double time, bool level) {
        const bool current = steps.changes.empty() ? steps.initial : steps.changes.back().second;
        if (level != current) steps.changes.push_back({time, level});
    };
    auto store_level = [&](const std::string& name, bool otherwise) {
        auto found = sequence.store.find(name);
        return found == sequence.store.end() ? otherwise : found->second;
    };

    // clock: store pulse, level of the state, then the read edge
    if (pin == sequence.clock) {
        steps.initial = false;
        change(timing_.store, true);
        bool high = false;
        if (auto side = state.sides.find(pin); side != state.sides.end()) {
            high = side->second;
            if (!high) change(timing_.store_end, false);
        } else {
            if (edge == Edge::Rise) change(timing_.store_end, false);
            high = edge == Edge::Rise;
            change(timing_.sequence_edge, high);
        }
        if (high) change(timing_.read_low, false);
        change(timing_.read, true);
        return steps;
    }

    // data, clear and preset pins: store level, state level, then the edge
    if (auto side = state.sides.find(pin); side != state.sides.end()) {
        steps.initial = store_level(pin, side->second);
        change(timing_.settle, side->second);
        return steps;
    }
    const bool before = high_before(edge);
    steps.initial = store_level(pin, before);
    change(timing_.settle, before);
    change(timing_.sequence_edge, !before);
    return steps;
}

std::string Harness::steps_pwl(const Steps& steps, bool inverted) const
{
    auto volts = [&](bool level) { return number(level != inverted ? vdd_ : 0.0); };
    std::string out = "[ 0 " + volts(steps.initial);
    bool current = steps.initial;
    for (const auto& [time, level] : steps.changes) {
        out += fmt::format(" {} {} {} {}", number(time), volts(current), number(time + timing_.ramp), volts(level));
        current = level;
    }
    return out + " 1 " + volts(current) + " ]";
}

std::vector<std::string> Harness::commands(const std::string& pin, Edge edge, const PinState& state,
                                           const SideEdge* side) const
{
    if (std::find(measured_.begin(), measured_.end(), pin) == measured_.end())
        throw std::runtime_error(fmt::format("{}: {} is not a measured pin", setup_.cell, pin));
    if (state.sequence && !timing_.sequence)
        throw std::runtime_error(fmt::format("{} {}: {} has no flip-flop sequence for state '{}'", setup_.cell, pin,
                                             setup_.template_path, state.text()));
    if (side) {
        if (state.sequence || side->pin == pin
            || std::find(inputs_.begin(), inputs_.end(), side->pin) == inputs_.end())
            throw std::runtime_error(fmt::format("{} {}: {} cannot switch as a side input in state '{}'",
                                                 setup_.cell, pin, side->pin, state.text()));
        if (!state.sides.count(side->pin))
            throw std::runtime_error(fmt::format("{} {}: state '{}' gives no level for the side input {}",
                                                 setup_.cell, pin, state.text(), side->pin));
        if (!side->held && timing_.edge_start + side->offset <= 0)
            throw std::runtime_error(fmt::format("{} {}: side input {} would start {:.4g} s before time zero, so "
                                                 "tact_edge_start of {} is too early for this skew", setup_.cell,
                                                 pin, side->pin, -(timing_.edge_start + side->offset),
                                                 setup_.template_path));
    }

    std::vector<std::string> out;
    auto constant = [&](const std::string& source, double level) {
        out.push_back(fmt::format("alter @{}[pwl] = [ 0 {} 1 {} ]", source, number(level), number(level)));
    };
    auto resistor = [&](const std::string& name, bool closed) {
        out.push_back(fmt::format("alter {} = {}", name, number(closed ? timing_.hold_on : timing_.hold_off)));
    };

    for (const auto& other : measured_) {
        const std::string name = lower(other);
        if (state.sequence && other == pin) {
            resistor("rdrive_" + name, true);
            resistor("rhold_" + name, false);
            out.push_back(fmt::format("alter @vdrive_{}[pwl] = {}", name,
                                      steps_pwl(sequence_steps(other, edge, state), true)));
            constant("vhold_" + name, high_before(edge) ? vdd_ : 0.0);
            continue;
        }
        if (state.sequence && state.sides.count(other)) {
            const bool level = state.sides.at(other);
            resistor("rdrive_" + name, false);
            resistor("rhold_" + name, true);
            out.push_back(fmt::format("alter @vhold_{}[pwl] = {}", name,
                                      steps_pwl(sequence_steps(other, edge, state), false)));
            constant("vdrive_" + name, level ? 0.0 : vdd_);
            continue;
        }
        if (side && side->held && other == side->pin) {
            const double volts = state.sides.at(other) ? vdd_ : 0.0;
            resistor("rdrive_" + name, true);
            resistor("rhold_" + name, false);
            constant("vdrive_" + name, vdd_ - volts);
            constant("vhold_" + name, volts);
            continue;
        }
        if (other == pin || (side && other == side->pin)) {
            // the driver inverts, so a rising pin needs a falling driver input
            const double from = edge == Edge::Rise ? vdd_ : 0.0;
            const double to = vdd_ - from;
            const double start = timing_.edge_start + (other == pin ? 0.0 : side->offset);
            resistor("rdrive_" + name, true);
            resistor("rhold_" + name, false);
            out.push_back(fmt::format("alter @vdrive_{}[pwl] = [ 0 {} {} {} {} {} ]", name, number(from),
                                      number(start), number(from), number(start + timing_.ramp), number(to)));
            constant("vhold_" + name, vdd_ - from);
            continue;
        }
        resistor("rdrive_" + name, false);
        auto level = state.sides.find(other);
        if (level == state.sides.end()) {
            if (std::find(inputs_.begin(), inputs_.end(), other) != inputs_.end())
                throw std::runtime_error(fmt::format("{} {}: state '{}' gives no level for {}", setup_.cell,
                                                     pin, state.text(), other));
            resistor("rhold_" + name, false);
            continue;
        }
        const double volts = level->second ? vdd_ : 0.0;
        resistor("rhold_" + name, true);
        constant("vhold_" + name, volts);
        constant("vdrive_" + name, vdd_ - volts);
    }

    // preset of a three-state output that is off before the edge
    for (const auto& output : three_state_) {
        const std::string name = lower(output);
        auto levels = state.outputs.find(output);
        if (levels == state.outputs.end())
            throw std::runtime_error(fmt::format("{} {}: state '{}' gives no levels for {}", setup_.cell, pin,
                                                 state.text(), output));
        const OutputRole role = output_role(levels->second, edge);
        if (output == pin || (role != OutputRole::Enables && role != OutputRole::Off)) {
            constant("vpreset_" + name, 0);
            continue;
        }

        // an enabled output starts at the rail it leaves, so that it must cross
        const bool before = high_before(edge);
        const bool high = role == OutputRole::Enables ? !levels->second.level(!before) : levels->second.level(before);
        constant("vhold_" + name, high ? vdd_ : 0.0);
        out.push_back(fmt::format("alter @vpreset_{}[pwl] = [ 0 1 {} 1 {} 0 ]", name, number(timing_.release),
                                  number(timing_.release + timing_.step)));
    }

    for (const auto& output : outputs_) resistor("rload_" + lower(output), output != pin);

    // Breakpoints of the fine step, from the rise, top and fall corners of a
    // flat pulse. A PWL source with one corner per breakpoint needs an alter
    // line of about 2000 characters, and libngspice 45 overran it and handed
    // garbage to the shell.
    // A skew run takes them over both pin edges.
    const double spacing = timing_.fine_spacing;
    double delay = 1;
    long pulses = 1;
    if (!setup_.fine_throughout) {
        delay = edge_start(state);
        double end = fine_end(pin, edge, state);
        if (side && !side->held) {
            delay = std::min(delay, delay + side->offset);
            end = std::max(end, fine_end(side->pin, edge, state) + side->offset);
        }
        pulses = std::lround(std::ceil((end - delay) / (3 * spacing) - 1e-9));
    }
    out.push_back(fmt::format("alter @vbreak[pulse] = [ 0 0 {0} {1} {1} {1} {2} {3} ]", number(delay), number(spacing),
                              number(3 * spacing), pulses));
    return out;
}

std::vector<std::string> Harness::script(const std::string& pin, Edge edge, const PinState& state,
                                         const SideEdge* side) const
{
    const std::vector<std::string> transient = commands(pin, edge, state, side);
    std::vector<std::string> out;

    // driver-off currents: each output held at each rail, at every pin level
    // at which three_state turns its driver off
    for (const auto& output : three_state_) {
        const OutputLevels& levels = state.outputs.at(output);
        for (bool pin_high : {false, true}) {
            if (!levels.off(pin_high)) continue;
            if (output == pin && pin_high != high_before(edge)) continue;
            for (bool rail_high : {false, true}) {
                out.insert(out.end(), transient.begin(), transient.end());
                const std::string name = lower(output);
                if (output != pin) {
                    const double driver_in = pin_high ? 0.0 : vdd_;
                    out.push_back(fmt::format("alter @vdrive_{}[pwl] = [ 0 {} 1 {} ]", lower(pin),
                                              number(driver_in), number(driver_in)));
                }
                const double rail = rail_high ? vdd_ : 0.0;
                out.push_back(fmt::format("alter rdrive_{} = {}", name, number(timing_.hold_off)));
                out.push_back(fmt::format("alter rhold_{} = {}", name, number(timing_.hold_on)));
                out.push_back(fmt::format("alter @vhold_{}[pwl] = [ 0 {} 1 {} ]", name, number(rail), number(rail)));
                out.push_back(fmt::format("alter @vpreset_{}[pwl] = [ 0 0 1 0 ]", name));
                out.push_back(fmt::format("* off {} {} {}", output, pin_high ? 1 : 0, rail_high ? 1 : 0));
                out.push_back(operating_point);
            }
        }
    }

    out.insert(out.end(), transient.begin(), transient.end());
    out.push_back(Session::transient_command(timing_.step, stop(state), max_step()));
    return out;
}

void Harness::load(Session& session) const
{
    for (const auto& library : setup_.kit->osdi) session.command("osdi " + library);
    session.load_circuit(deck_);
}

Record Harness::measure(Session& session, const std::string& pin, Edge edge, const PinState& state,
                        const SideEdge* side) const
{
    std::vector<OffCurrent> currents;
    OffCurrent next;
    for (const auto& line : script(pin, edge, state, side)) {
        if (line.rfind("* off ", 0) == 0) {
            std::istringstream words(line.substr(6));
            int pin_high = 0, rail_high = 0;
            words >> next.output >> pin_high >> rail_high;
            next.pin_high = pin_high == 1;
            next.rail = rail_high == 1 ? vdd_ : 0.0;
            continue;
        }
        if (line == operating_point) {
            const auto values = session.operating_point();
            const std::string vector = lower(hold_of(next.output)) + "#branch";
            auto found = values.find(vector);
            if (found == values.end())
                throw SimulatorError(fmt::format("{} {}: operating point has no {}", setup_.cell, pin, vector));

            // ngspice gives a source's current from its positive node through it, so into the output is minus that
            next.current = -found->second;
            currents.push_back(next);
            continue;
        }
        if (line.rfind("tran ", 0) == 0)
            return evaluate(session.transient(timing_.step, stop(state), max_step()), currents, pin, edge, state,
                            side);
        session.command(line);
    }
    throw std::runtime_error(fmt::format("{} {}: measurement script has no transient", setup_.cell, pin));
}

// ---------------------------------------------------------------------------
// Evaluation
// ---------------------------------------------------------------------------
Record Harness::evaluate(const Transient& run, const std::vector<OffCurrent>& currents, const std::string& pin,
                         Edge edge, const PinState& state, const SideEdge* side) const
{
    const Thresholds& thresholds = setup_.shipped->thresholds;
    const std::string where = fmt::format("{} {} {} {} {} state '{}'", setup_.kit->name,
                                          setup_.corner->name, setup_.cell, pin, edge_name(edge),
                                          state.text());
    Record record;
    record.kit = setup_.kit->name;
    record.corner = setup_.corner->name;
    record.cell = setup_.cell;
    record.pin = pin;
    record.state = state.text();
    record.edge = edge;
    record.state_class = state_class(state, edge);
    const double start = edge_start(state);

    // outputs are judged from the earlier of the two edges of a skew run
    const bool side_moves = side && !side->held;
    const double outputs_from = side_moves ? std::min(start, start + side->offset) : start;

    // A run ends a rounding step short of its stop time, so the end is taken within it
    const double end = run.time.empty() ? measure_end(state) : std::min(measure_end(state), run.time.back());

    // driver-off currents
    std::vector<std::string> faults;
    std::map<std::string, OutputCheck> checks;
    for (const auto& [name, levels] : state.outputs) {
        OutputCheck& check = checks[name];
        check.pin = name;
        check.role = output_role(levels, edge);
        const bool off_somewhere = check.role == OutputRole::Off || check.role == OutputRole::TurnsOff
                                || check.role == OutputRole::Enables;
        bool checked_off = false;
        for (const auto& item : currents) {
            if (item.output != name) continue;
            checked_off = true;
            check.off_current = std::max(check.off_current, std::fabs(item.current));
            if (std::fabs(item.current) > timing_.off_current)
                faults.push_back(fmt::format("{} draws {:.3g} uA held at {:.3g} V with {} {}, so its driver is on",
                                             name, 1e6 * item.current, item.rail, pin, item.pin_high ? 1 : 0));
        }
        if (off_somewhere && !checked_off) faults.push_back(fmt::format("{} has no driver-off check", name));
    }

    try {
        // a flip-flop's read sequence moves the clock again, so the pin is cut there
        const Samples voltage = samples_until(run.samples(node_of(pin)), end);
        const Samples current = samples_until(run.samples(sense_of(pin) + "#branch"), end);
        record.windows = measure_windows(voltage, current, start, edge, thresholds, vdd_);

        // the windows must close inside the fine step
        const double window_end = std::max({record.windows.t_threshold, record.windows.t_lower,
                                            record.windows.t_upper});
        const double fine = fine_end(pin, edge, state);
        if (window_end > fine)
            throw std::runtime_error(fmt::format("the windows end at {:.4g} s, after the fine step ends at {:.4g} s, "
                                                 "so tact_fine_margin is too small for this pin", window_end, fine));

        // edge must be complete at the end of the run, or before a flip-flop's read
        const double target = edge == Edge::Rise ? vdd_ : 0.0;
        const double at_end = value_at(voltage, end);
        if (std::fabs(at_end - target) > end_band * vdd_)
            throw std::runtime_error(fmt::format("pin ends at {:.4g} V, not at its rail, by {:.4g} s", at_end, end));

        // driver delay, input 50 % to output 50 %
        const Edge driver_edge = edge == Edge::Rise ? Edge::Fall : Edge::Rise;
        const Samples driver_in = run.samples("drive_in_" + lower(pin));
        const double t_in = crossing(driver_in, thresholds.input(driver_edge) / 100 * vdd_, driver_edge, start);
        const double t_out = crossing(voltage, thresholds.output(edge) / 100 * vdd_, edge, start);
        record.driver_delay = t_out - t_in;

        // side input of a skew run: its crossing, and a complete edge
        if (side_moves) {
            const Samples side_voltage = samples_until(run.samples(node_of(side->pin)), end);
            record.side_pin = side->pin;
            record.side_offset = side->offset;
            try {
                record.side_crossing = crossing(side_voltage, thresholds.input(edge) / 100 * vdd_, edge, outputs_from);
            } catch (const std::exception&) {
                throw std::runtime_error(fmt::format("side input {} does not cross its {} threshold", side->pin,
                                                     edge_name(edge)));
            }
            const double side_end = value_at(side_voltage, end);
            if (std::fabs(side_end - target) > end_band * vdd_)
                throw std::runtime_error(fmt::format("side input {} ends at {:.4g} V, not at its rail, by {:.4g} s",
                                                     side->pin, side_end, end));
        }
    } catch (const std::exception& error) {
        // a driver that is on can stop the edge itself, so its current is named first
        std::string reason;
        for (const auto& fault : faults) reason += fault + "; ";
        if (!reason.empty()) reason += "and the pin edge could not be measured: ";
        throw std::runtime_error(where + ": " + reason + error.what());
    }

    // output verification
    const bool before = high_before(edge);
    for (const auto& [name, levels] : state.outputs) {
        OutputCheck check = checks.at(name);

        // a measured output has no waveform of its own to judge
        if (name == pin) {
            record.outputs.push_back(check);
            continue;
        }

        const Samples out = run.samples(node_of(name));
        const bool start_high = check.role == OutputRole::Enables ? !levels.level(!before) : levels.level(before);
        const double start_rail = start_high ? vdd_ : 0.0;
        for (size_t k = 0; k < out.time.size(); ++k)
            if (out.time[k] >= outputs_from && out.time[k] <= end)
                check.max_deviation = std::max(check.max_deviation, std::fabs(out.value[k] - start_rail) / vdd_);
        check.end_offset = (value_at(out, end) - start_rail) / vdd_;

        const double at_start = value_at(out, outputs_from);
        const bool level_known = check.role != OutputRole::Off;
        if (level_known && std::fabs(at_start - start_rail) > start_band * vdd_)
            faults.push_back(fmt::format("{} starts at {:.3g} V, not at {:.3g} V", name, at_start, start_rail));

        if (check.role == OutputRole::Switches || check.role == OutputRole::Enables) {
            const Edge out_edge = start_high ? Edge::Fall : Edge::Rise;
            try {
                check.t_cross = crossing(out, thresholds.output(out_edge) / 100 * vdd_, out_edge, outputs_from);
                check.crossed = check.t_cross <= end;
                if (!check.crossed)
                    faults.push_back(fmt::format("{} crosses its {} threshold only at {:.4g} s, after the read "
                                                 "sequence starts", name, edge_name(out_edge), check.t_cross));
            } catch (const std::exception&) {
                faults.push_back(fmt::format("{} does not cross its {} threshold", name, edge_name(out_edge)));
            }
        } else if (check.role == OutputRole::Holds) {
            // Feedthrough from the pin bumps a held output by about a tenth of
            // the supply before the cell pulls it back, so only a crossing of the
            // input threshold or a late end fails it.
            const Edge away = start_high ? Edge::Fall : Edge::Rise;
            const double threshold = thresholds.input(away) / 100 * vdd_;
            for (size_t k = 0; k < out.value.size(); ++k) {
                if (out.time[k] < outputs_from || out.time[k] > end) continue;
                if (start_high ? out.value[k] <= threshold : out.value[k] >= threshold) {
                    faults.push_back(fmt::format("{} crosses the input threshold of {:.3g} V at {:.4g} s in a "
                                                 "holding state (bump {:.1f} % of vdd)", name, threshold,
                                                 out.time[k], 100 * check.max_deviation));
                    break;
                }
            }
            if (std::fabs(check.end_offset) > end_band)
                faults.push_back(fmt::format("{} ends {:.1f} % of vdd from its rail in a holding state", name,
                                             100 * std::fabs(check.end_offset)));
        }
        record.outputs.push_back(check);
    }

    // stored state read by the later clock edge
    if (state.sequence) {
        for (const auto& [name, high] : state.sequence->read) {
            const double level = run.samples(node_of(name)).value.back();
            const double rail = high ? vdd_ : 0.0;
            if (std::fabs(level - rail) > end_band * vdd_)
                faults.push_back(fmt::format("{} reads {:.3g} V after the read clock edge, not {:.3g} V", name, level,
                                             rail));
        }
    }
    record.verified = faults.empty();
    for (const auto& fault : faults) record.verify_message += (record.verify_message.empty() ? "" : "; ") + fault;
    return record;
}

}  // namespace tact

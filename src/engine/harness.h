// ---------------------------------------------------------------------------
// harness.h
// Harness deck and one pin measurement
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "engine/kit.h"
#include "engine/netlist.h"
#include "engine/session.h"
#include "liberty/reader.h"
#include "measure/record.h"
#include "measure/state.h"

namespace tact {

// Settings read from the deck template's .param lines. release is when a
// preset three-state output is let go; off_current is the largest current
// into an output held at a rail that still counts as its driver being off.
struct HarnessTiming {
    double edge_start  = 0;
    double ramp        = 0;
    double stop        = 0;
    double step        = 0;
    double max_step    = 0;
    double fine_spacing = 0;
    double fine_margin  = 0;
    double hold_on     = 0;
    double hold_off    = 0;
    double release     = 0;
    double off_current = 0;

    // flip-flop sequence, absent from a template that measures no flip-flop
    bool   sequence      = false;
    double store         = 0;
    double store_end     = 0;
    double settle        = 0;
    double sequence_edge = 0;
    double read_low      = 0;
    double read          = 0;
    double sequence_stop = 0;
};

// Current into a three-state output held at one rail, from an operating point
struct OffCurrent {
    std::string output;
    bool        pin_high = false;
    double      rail     = 0;
    double      current  = 0;
};

// SPICE number with an engineering suffix (1p, 1.5n, 1T, 1m, 2meg)
double parse_spice_number(const std::string& text);
HarnessTiming read_harness_timing(const std::string& template_text, const std::string& path);

// deck template helpers shared by the harness and the reference circuit
std::map<std::string, double> read_deck_params(const std::string& template_text, const std::string& path);
double deck_param(const std::map<std::string, double>& values, const std::string& key, const std::string& path);
std::string read_text_file(const std::string& path);
std::string fill_placeholder(std::string text, const std::string& key, const std::string& value);
std::string spice_value(double value);

// Side input of a skew run, driven through its own inv_1. Its driver ramps
// in the measured pin's direction, starting offset seconds after the
// measured pin's driver, or holds the state's level where held is set.
struct SideEdge {
    std::string pin;
    double offset = 0;
    bool   held   = false;
};

struct HarnessSetup {
    const Kit* kit = nullptr;
    const KitCorner* corner = nullptr;
    const LibertyLibrary* shipped = nullptr;
    std::string cell;
    std::map<std::string, Subckt> netlists;   // the cell and the kit's driver cell
    std::string template_path;

    // 1 ps maximum step for the whole run and no breakpoints, only for the
    // comparison that holds the window step to it
    bool fine_throughout = false;

    // driver input ramp in seconds in place of the template's, where
    // positive; the stop moves out by the extra length of the ramp
    double ramp = 0;
};

class Harness {
public:
    explicit Harness(HarnessSetup setup);

    // deck text with every placeholder filled
    const std::vector<std::string>& deck() const { return deck_; }
    const HarnessTiming& timing() const { return timing_; }
    const std::vector<std::string>& input_pins() const { return inputs_; }
    const std::vector<std::string>& output_pins() const { return outputs_; }
    const std::vector<std::string>& measured_pins() const { return measured_; }

    // times of one state: a flip-flop state runs its own sequence, and its
    // outputs are judged up to the read
    double edge_start(const PinState& state) const;
    double stop(const PinState& state) const;
    double measure_end(const PinState& state) const;

    // End of the fine step of one pin edge: the driver's shipped delay plus
    // transition at the pin's largest shipped capacitance, times the margin,
    // after the ramp, rounded up to whole pulses of three breakpoints. The
    // whole run in the fine-throughout comparison.
    double fine_end(const std::string& pin, Edge edge, const PinState& state) const;
    double max_step() const;

    // alter commands that set up the transient of one measurement, with a
    // side input that switches too in a skew run
    std::vector<std::string> commands(const std::string& pin, Edge edge, const PinState& state,
                                      const SideEdge* side = nullptr) const;

    // Every command of one measurement in order: the driver-off operating
    // points ("op"), then the transient ("tran ..."). The cache key is taken
    // over this script, and measure() runs exactly it.
    std::vector<std::string> script(const std::string& pin, Edge edge, const PinState& state,
                                    const SideEdge* side = nullptr) const;

    // load into the session once, then measure any pin, edge and state
    void load(Session& session) const;
    Record measure(Session& session, const std::string& pin, Edge edge, const PinState& state,
                   const SideEdge* side = nullptr) const;

    // Evaluate one streamed transient and the driver-off currents into a
    // record (no simulator involved)
    Record evaluate(const Transient& run, const std::vector<OffCurrent>& currents, const std::string& pin,
                    Edge edge, const PinState& state, const SideEdge* side = nullptr) const;

private:
    // pin levels over a flip-flop sequence: the level at time 0, then each
    // change with the time at which its ramp starts
    struct Steps {
        bool initial = false;
        std::vector<std::pair<double, bool>> changes;
    };
    Steps sequence_steps(const std::string& pin, Edge edge, const PinState& state) const;
    std::string steps_pwl(const Steps& steps, bool inverted) const;

    HarnessSetup setup_;
    HarnessTiming timing_;
    std::vector<std::string> deck_;
    std::vector<std::string> inputs_;
    std::vector<std::string> outputs_;
    std::vector<std::string> measured_;
    std::vector<std::string> three_state_;
    double vdd_ = 0;
};

std::string node_of(const std::string& pin);
std::string sense_of(const std::string& pin);
std::string hold_of(const std::string& pin);

}  // namespace tact

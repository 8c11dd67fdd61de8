// ---------------------------------------------------------------------------
// states_test.cpp
// Side-input state enumeration from Liberty functions
// ---------------------------------------------------------------------------
#include "audit/states.h"

#include <cstdlib>
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "expect.h"
#include "liberty/function.h"

namespace tact {
namespace {

const std::string library_path = std::string(TACT_CASES_DIR) + "/harness/states.lib";

const LibertyLibrary& library()
{
    static const LibertyLibrary instance = read_liberty(library_path);
    return instance;
}

std::string error_of(const LibertyCell& cell, const std::string& pin)
{
    try {
        enumerate_states(cell, pin);
    } catch (const std::exception& error) {
        return error.what();
    }
    ADD_FAILURE() << cell.name << " " << pin << " enumerated without error";
    return "";
}

// classes of a cell without three-state outputs are the same for both edges
bool sensitizing(const PinState& state)
{
    EXPECT_EQ(state_class(state, Edge::Rise), state_class(state, Edge::Fall)) << state.text();
    return state_class(state, Edge::Rise) == StateClass::Sensitizing;
}

bool holding(const PinState& state) { return state_class(state, Edge::Rise) == StateClass::Holding; }

bool switches(const OutputLevels& levels) { return levels.with_pin_low != levels.with_pin_high; }

const PinState& find_state(const std::vector<PinState>& states, const std::string& text)
{
    for (const auto& state : states)
        if (state.text() == text) return state;
    static const PinState none;
    ADD_FAILURE() << "no state '" << text << "'";
    return none;
}

// ---------------------------------------------------------------------------
// Classification
// ---------------------------------------------------------------------------
TEST(States, NorInputHasOneSensitizingAndOneHoldingState)
{
    const auto states = enumerate_states(library().cell("tact_nor2"), "A");
    ASSERT_EQ(states.size(), 2u);

    const PinState& low = find_state(states, "B=0");
    EXPECT_TRUE(sensitizing(low));
    EXPECT_FALSE(holding(low));
    ASSERT_EQ(low.outputs.count("Y"), 1u);
    EXPECT_TRUE(low.outputs.at("Y").with_pin_low);
    EXPECT_FALSE(low.outputs.at("Y").with_pin_high);

    const PinState& high = find_state(states, "B=1");
    EXPECT_FALSE(sensitizing(high));
    EXPECT_TRUE(holding(high));
    ASSERT_EQ(high.outputs.count("Y"), 1u);
    EXPECT_FALSE(high.outputs.at("Y").with_pin_low);
    EXPECT_FALSE(high.outputs.at("Y").with_pin_high);
}

TEST(States, SidesExcludeTheMeasuredPin)
{
    for (const auto& state : enumerate_states(library().cell("tact_nor2"), "B")) {
        EXPECT_EQ(state.sides.count("B"), 0u);
        EXPECT_EQ(state.sides.count("A"), 1u);
    }
}

TEST(States, HalfAdderInputSwitchesSumInEveryState)
{
    const auto states = enumerate_states(library().cell("tact_half_adder"), "A");
    ASSERT_EQ(states.size(), 2u);
    for (const auto& state : states) {
        SCOPED_TRACE(state.text());
        EXPECT_TRUE(sensitizing(state));
        EXPECT_FALSE(holding(state));
        EXPECT_TRUE(switches(state.outputs.at("S")));
    }

    // carry switches only with B high
    EXPECT_FALSE(switches(find_state(states, "B=0").outputs.at("CO")));
    EXPECT_TRUE(switches(find_state(states, "B=1").outputs.at("CO")));
    EXPECT_TRUE(find_state(states, "B=1").outputs.at("S").with_pin_low);
    EXPECT_FALSE(find_state(states, "B=1").outputs.at("S").with_pin_high);
}

TEST(States, IgnoredInputGetsOnlyHoldingStates)
{
    const auto states = enumerate_states(library().cell("tact_ignores_b"), "B");
    ASSERT_EQ(states.size(), 2u);
    for (const auto& state : states) {
        SCOPED_TRACE(state.text());
        EXPECT_FALSE(sensitizing(state));
        EXPECT_TRUE(holding(state));
    }

    // the pin the output follows is sensitizing in every state
    for (const auto& state : enumerate_states(library().cell("tact_ignores_b"), "A")) EXPECT_TRUE(sensitizing(state));
}

TEST(States, ThreeInputCellHasEveryAssignment)
{
    // Y = (A&B)|C, so A switches Y only with B=1 and C=0
    const auto states = enumerate_states(library().cell("tact_ao21"), "A");
    ASSERT_EQ(states.size(), 4u);
    int count = 0;
    for (const auto& state : states) {
        EXPECT_NE(sensitizing(state), holding(state)) << state.text();
        count += sensitizing(state);
    }
    EXPECT_EQ(count, 1);
    EXPECT_TRUE(sensitizing(find_state(states, "B=1 C=0")));
    EXPECT_TRUE(holding(find_state(states, "B=0 C=0")));
    EXPECT_TRUE(holding(find_state(states, "B=1 C=1")));
    EXPECT_TRUE(holding(find_state(states, "B=0 C=1")));
}

// ---------------------------------------------------------------------------
// Rejected inputs
// ---------------------------------------------------------------------------
TEST(States, OutputPinFails)
{
    const std::string message = error_of(library().cell("tact_nor2"), "Y");
    EXPECT_TRUE(contains(message, "tact_nor2")) << message;
    EXPECT_TRUE(contains(message, "neither an input nor a three-state output")) << message;
}

TEST(States, UnknownPinFails)
{
    const std::string message = error_of(library().cell("tact_nor2"), "C");
    EXPECT_TRUE(contains(message, "neither an input")) << message;
}

TEST(States, OutputWithoutFunctionFails)
{
    const std::string message = error_of(library().cell("tact_no_function"), "A");
    EXPECT_TRUE(contains(message, "tact_no_function")) << message;
    EXPECT_TRUE(contains(message, "no function")) << message;
}

TEST(States, GarbledFunctionFails)
{
    const std::string message = error_of(library().cell("tact_garbled"), "A");
    EXPECT_TRUE(contains(message, "(A&|B")) << message;
}

// ---------------------------------------------------------------------------
// Flip-flops
// ---------------------------------------------------------------------------
const std::map<std::string, bool> reset_high = {{"RESET_B", true}};

int count_class(const std::vector<PinState>& states, Edge edge, StateClass wanted)
{
    int count = 0;
    for (const auto& state : states) count += state_class(state, edge) == wanted;
    return count;
}

TEST(FlipFlopStates, ClockRiseIsMeasuredTogglingAndHeld)
{
    const LibertyCell& cell = library().cell("tact_sdffr");
    const auto states = enumerate_states(cell, "CLK", Edge::Rise, reset_high);
    ASSERT_EQ(states.size(), 16u);
    EXPECT_EQ(count_class(states, Edge::Rise, StateClass::Sensitizing), 8);
    EXPECT_EQ(count_class(states, Edge::Rise, StateClass::Holding), 8);

    // D selected and high, Q stored low: the edge toggles Q and Q_N
    const PinState& toggling = find_state(states, "D=1 RESET_B=1 SCD=0 SCE=0 IQ=0");
    ASSERT_TRUE(toggling.sequence.has_value());
    EXPECT_EQ(state_class(toggling, Edge::Rise), StateClass::Sensitizing);
    EXPECT_FALSE(toggling.outputs.at("Q").with_pin_low);
    EXPECT_TRUE(toggling.outputs.at("Q").with_pin_high);
    EXPECT_TRUE(toggling.outputs.at("Q_N").with_pin_low);
    EXPECT_FALSE(toggling.outputs.at("Q_N").with_pin_high);
    EXPECT_TRUE(toggling.sequence->read.at("Q"));
    EXPECT_FALSE(toggling.sequence->read.at("Q_N"));

    // scan path selected and equal to the stored state: held
    EXPECT_EQ(state_class(find_state(states, "D=1 RESET_B=1 SCD=0 SCE=1 IQ=0"), Edge::Rise), StateClass::Holding);
}

TEST(FlipFlopStates, ClockFallHoldsInEveryState)
{
    const auto states = enumerate_states(library().cell("tact_sdffr"), "CLK", Edge::Fall, reset_high);
    ASSERT_EQ(states.size(), 16u);
    EXPECT_EQ(count_class(states, Edge::Fall, StateClass::Holding), 16);
}

TEST(FlipFlopStates, DataPinWithTheClockLowAndHighAndEitherStoredState)
{
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        SCOPED_TRACE(edge_name(edge));
        const auto states = enumerate_states(library().cell("tact_sdffr"), "D", edge, reset_high);
        ASSERT_EQ(states.size(), 16u);
        int clock_high = 0, toggles = 0;
        std::map<std::string, int> stored_per_sides;
        for (const auto& state : states) {
            SCOPED_TRACE(state.text());
            clock_high += state.sides.at("CLK");
            EXPECT_EQ(state_class(state, edge), StateClass::Holding);

            // the read edge takes the selected data, whatever was stored
            const bool selected = !state.sides.at("SCE");
            const bool read = selected ? edge == Edge::Rise : state.sides.at("SCD");
            EXPECT_EQ(state.sequence->read.at("Q"), read);
            toggles += state.sequence->stored != read;

            std::string sides;
            for (const auto& [name, level] : state.sides) sides += name + (level ? "=1 " : "=0 ");
            stored_per_sides[sides] += state.sequence->stored ? 2 : 1;
        }
        EXPECT_EQ(clock_high, 8);
        EXPECT_EQ(toggles, 8);

        // each side assignment once with IQ=0 and once with IQ=1
        EXPECT_EQ(stored_per_sides.size(), 8u);
        for (const auto& [sides, mask] : stored_per_sides) EXPECT_EQ(mask, 3) << sides;
    }
}

TEST(FlipFlopStates, StoreLevelsGiveTheStoredState)
{
    const LibertyCell& cell = library().cell("tact_sdffr");
    const BoolExpr next = parse_function(cell.ff.next_state);
    for (const auto& pin : cell.inputs())
        for (Edge edge : {Edge::Rise, Edge::Fall})
            for (const auto& state : enumerate_states(cell, pin, edge)) {
                SCOPED_TRACE(pin + " " + edge_name(edge) + " " + state.text());
                std::map<std::string, bool> levels = state.sides;
                levels[pin] = !(edge == Edge::Rise);
                for (const auto& [name, level] : state.sequence->store) levels[name] = level;
                EXPECT_EQ(state.sequence->store.count("CLK"), 0u);
                EXPECT_TRUE(levels.at("RESET_B"));
                EXPECT_EQ(next.eval(levels), state.sequence->stored);
            }
}

TEST(FlipFlopStates, ResetReleaseHoldsAndAssertionClears)
{
    const LibertyCell& cell = library().cell("tact_sdffr");

    // released from a cleared state
    const auto release = enumerate_states(cell, "RESET_B", Edge::Rise);
    ASSERT_EQ(release.size(), 16u);
    for (const auto& state : release) {
        EXPECT_FALSE(state.sequence->stored) << state.text();
        EXPECT_EQ(state_class(state, Edge::Rise), StateClass::Holding) << state.text();
    }

    // asserted with either stored state
    const auto assertion = enumerate_states(cell, "RESET_B", Edge::Fall);
    ASSERT_EQ(assertion.size(), 32u);
    EXPECT_EQ(count_class(assertion, Edge::Fall, StateClass::Sensitizing), 16);
    const PinState& cleared = find_state(assertion, "CLK=0 D=0 SCD=0 SCE=0 IQ=1");
    EXPECT_TRUE(cleared.outputs.at("Q").with_pin_high);
    EXPECT_FALSE(cleared.outputs.at("Q").with_pin_low);
    EXPECT_FALSE(cleared.sequence->read.at("Q"));
}

TEST(FlipFlopStates, TiedSideKeepsItsLevel)
{
    const LibertyCell& cell = library().cell("tact_sdffr");
    // untied, the eight rows with RESET_B low can hold IQ=0 only
    EXPECT_EQ(enumerate_states(cell, "D", Edge::Rise).size(), 24u);
    for (const auto& state : enumerate_states(cell, "D", Edge::Rise, reset_high))
        EXPECT_TRUE(state.sides.at("RESET_B")) << state.text();

    // a tie on a pin that only the counterpart has is left to the matching
    EXPECT_EQ(enumerate_states(cell, "D", Edge::Rise, {{"SET_B", true}}).size(), 24u);
}

TEST(FlipFlopStates, TextNamesTheStoredState)
{
    const auto states = enumerate_states(library().cell("tact_sdffr"), "SCE", Edge::Fall, reset_high);
    EXPECT_EQ(find_state(states, "CLK=1 D=0 RESET_B=1 SCD=1 IQ=1").sequence->stored, true);
}

TEST(FlipFlopStates, EdgeFreeFormFails)
{
    const std::string message = error_of(library().cell("tact_sdffr"), "D");
    EXPECT_TRUE(contains(message, "depend on the edge")) << message;
}

TEST(FlipFlopStates, ClockOnTwoPinsFails)
{
    const std::string message = tact::error_of([] { enumerate_states(library().cell("tact_gated_ff"), "D", Edge::Rise); });
    EXPECT_TRUE(contains(message, "(CLK&EN)")) << message;
}

TEST(FlipFlopStates, OutputNamingAPinFails)
{
    const std::string message =
        tact::error_of([] { enumerate_states(library().cell("tact_ff_output_names_pin"), "D", Edge::Rise); });
    EXPECT_TRUE(contains(message, "not a state")) << message;
}

TEST(FlipFlopStates, StateThatNoInputCanStoreFails)
{
    const std::string message =
        tact::error_of([] { enumerate_states(library().cell("tact_ff_stuck"), "CLK", Edge::Rise); });
    EXPECT_TRUE(contains(message, "no input levels store IQ=1")) << message;
}

// ---------------------------------------------------------------------------
// Shipped cells
// ---------------------------------------------------------------------------
// Every measured pin edge of the audited cells gets states; a pin edge with
// none would have thrown.
TEST(ShippedStates, EveryPinEdgeOfTheAuditedCellsHasStates)
{
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
    const std::string sky130 = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    const std::string sg13g2 = std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

    const std::map<std::string, size_t> sky130_cells = {
        {"sky130_fd_sc_hd__a221oi_1", 5}, {"sky130_fd_sc_hd__fa_1", 3}, {"sky130_fd_sc_hd__ebufn_4", 3},
        {"sky130_fd_sc_hd__sdfxtp_1", 4}};
    const LibertyLibrary kit = read_liberty(sky130, {"sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__fa_1",
                                                     "sky130_fd_sc_hd__ebufn_4", "sky130_fd_sc_hd__sdfxtp_1"});
    for (const auto& [name, pins] : sky130_cells) {
        const LibertyCell& cell = kit.cell(name);
        EXPECT_EQ(measured_pins(cell).size(), pins) << name;
        for (const auto& pin : measured_pins(cell))
            for (Edge edge : {Edge::Rise, Edge::Fall})
                EXPECT_FALSE(enumerate_states(cell, pin, edge).empty()) << name << " " << pin;
    }

    // with the tie of its counterpart, the sg13g2 flip-flop keeps RESET_B high for the other pins
    const LibertyLibrary other = read_liberty(sg13g2, {"sg13g2_sdfrbpq_1"});
    const LibertyCell& flip_flop = other.cell("sg13g2_sdfrbpq_1");
    EXPECT_EQ(enumerate_states(flip_flop, "D", Edge::Rise, reset_high).size(), 16u);
    EXPECT_EQ(enumerate_states(flip_flop, "CLK", Edge::Rise, reset_high).size(), 16u);
    EXPECT_EQ(enumerate_states(flip_flop, "RESET_B", Edge::Fall, reset_high).size(), 32u);
}

// Both shipped flip-flops measure D, SCD and SCE at both clock levels with
// either stored state, and the read keeps or toggles Q accordingly
TEST(ShippedStates, FlipFlopDataPinsTakeBothStoredStates)
{
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
    const std::string sky130 = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    const std::string sg13g2 = std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
    const LibertyLibrary first = read_liberty(sky130, {"sky130_fd_sc_hd__sdfxtp_1"});
    const LibertyLibrary second = read_liberty(sg13g2, {"sg13g2_sdfrbpq_1"});

    const std::vector<std::pair<const LibertyCell*, std::map<std::string, bool>>> cells = {
        {&first.cell("sky130_fd_sc_hd__sdfxtp_1"), {}}, {&second.cell("sg13g2_sdfrbpq_1"), reset_high}};
    for (const auto& [cell, ties] : cells)
        for (const std::string pin : {"D", "SCD", "SCE"})
            for (Edge edge : {Edge::Rise, Edge::Fall}) {
                SCOPED_TRACE(cell->name + " " + pin + " " + edge_name(edge));
                const auto states = enumerate_states(*cell, pin, edge, ties);
                ASSERT_EQ(states.size(), 16u);
                int stored_high = 0, clock_high = 0, kept = 0;
                for (const auto& state : states) {
                    stored_high += state.sequence->stored;
                    clock_high += state.sides.at("CLK");
                    kept += state.sequence->read.at("Q") == state.sequence->stored;
                }
                EXPECT_EQ(stored_high, 8);
                EXPECT_EQ(clock_high, 8);
                EXPECT_EQ(kept, 8);
            }
}

}  // namespace
}  // namespace tact

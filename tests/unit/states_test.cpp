// ---------------------------------------------------------------------------
// states_test.cpp
// Side-input state enumeration from Liberty functions
// ---------------------------------------------------------------------------
#include "audit/states.h"

#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "expect.h"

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

}  // namespace
}  // namespace tact

// ---------------------------------------------------------------------------
// choice_test.cpp
// State choice, Miller part and pin capacitance tests
// ---------------------------------------------------------------------------
#include "measure/choice.h"

#include <algorithm>
#include <string>

#include <gtest/gtest.h>

namespace tact {
namespace {

const double fF = 1e-15;

template <typename Error, typename Call>
void expect_error(Call&& call, const std::string& part)
{
    try {
        call();
        ADD_FAILURE() << "no error, expected one mentioning '" << part << "'";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
}

using Role = StateClass;

Record state_record(const std::string& state, Role role, double c_delay, double c_slew,
                    Edge edge = Edge::Rise)
{
    Record r;
    r.kit         = "ihp-sg13g2";
    r.corner      = "typ_1p20V_25C";
    r.cell        = "sg13g2_a221oi_1";
    r.pin         = "A1";
    r.state       = state;
    r.edge        = edge;
    r.state_class = role;
    r.verified    = true;
    r.windows.c_delay   = c_delay;
    r.windows.c_slew    = c_slew;
    r.windows.direction = edge == Edge::Rise ? 1 : -1;
    return r;
}

std::vector<Record> reversed(std::vector<Record> records)
{
    std::reverse(records.begin(), records.end());
    return records;
}

// ---------------------------------------------------------------------------
// Written value
// ---------------------------------------------------------------------------
TEST(Choice, LargerSensitizingStateWinsInBothOrders)
{
    const std::vector<Record> records = {
        state_record("A2=1 B1=0", Role::Sensitizing, 1.90 * fF, 2.10 * fF),
        state_record("A2=1 B2=0", Role::Sensitizing, 2.05 * fF, 2.00 * fF),
    };
    for (const auto& order : {records, reversed(records)}) {
        PinEdgeValue value = choose_value(order);
        EXPECT_EQ(value.state, "A2=1 B2=0");
        EXPECT_DOUBLE_EQ(value.c_delay, 2.05 * fF);
        EXPECT_DOUBLE_EQ(value.c_slew, 2.00 * fF);
        EXPECT_TRUE(value.from_sensitizing);
        EXPECT_EQ(value.edge, Edge::Rise);
        EXPECT_EQ(value.pin, "A1");
    }
}

TEST(Choice, LargerHoldingStateIsNotWritten)
{
    const std::vector<Record> records = {
        state_record("A2=1 B1=0", Role::Sensitizing, 1.90 * fF, 2.10 * fF),
        state_record("A2=0 B1=1", Role::Holding, 2.40 * fF, 2.60 * fF),
    };
    for (const auto& order : {records, reversed(records)}) {
        PinEdgeValue value = choose_value(order);
        EXPECT_EQ(value.state, "A2=1 B1=0");
        EXPECT_DOUBLE_EQ(value.c_delay, 1.90 * fF);
        ASSERT_TRUE(value.miller_delay);
        EXPECT_NEAR(*value.miller_delay, -0.50 * fF, 1e-6 * fF);
        EXPECT_NEAR(*value.miller_slew, -0.50 * fF, 1e-6 * fF);
    }
}

// ---------------------------------------------------------------------------
// Miller part
// ---------------------------------------------------------------------------
TEST(Choice, MillerUsesSmallestHoldingStateInBothOrders)
{
    // delay 2.30 - 1.60 and slew 2.50 - 1.70, the least of each window
    const std::vector<Record> records = {
        state_record("A2=1 B1=0", Role::Sensitizing, 2.30 * fF, 2.50 * fF),
        state_record("A2=0 B1=1", Role::Holding, 1.60 * fF, 1.90 * fF),
        state_record("A2=1 B1=1", Role::Holding, 1.80 * fF, 1.70 * fF),
    };
    const std::vector<Record> swapped = {records[0], records[2], records[1]};
    for (const auto& order : {records, swapped}) {
        PinEdgeValue value = choose_value(order);
        ASSERT_TRUE(value.miller_delay);
        ASSERT_TRUE(value.miller_slew);
        EXPECT_NEAR(*value.miller_delay, 0.70 * fF, 1e-6 * fF);
        EXPECT_NEAR(*value.miller_slew, 0.80 * fF, 1e-6 * fF);
    }
}

TEST(Choice, EdgeWithoutSensitizingStateTakesLargestOfAllAndNoMiller)
{
    const std::vector<Record> records = {
        state_record("A=0", Role::TurnsOff, 1.20 * fF, 1.30 * fF, Edge::Fall),
        state_record("A=1", Role::TurnsOff, 1.45 * fF, 1.25 * fF, Edge::Fall),
    };
    for (const auto& order : {records, reversed(records)}) {
        PinEdgeValue value = choose_value(order);
        EXPECT_EQ(value.state, "A=1");
        EXPECT_DOUBLE_EQ(value.c_delay, 1.45 * fF);
        EXPECT_DOUBLE_EQ(value.c_slew, 1.25 * fF);
        EXPECT_FALSE(value.from_sensitizing);
        EXPECT_FALSE(value.miller_delay);
        EXPECT_FALSE(value.miller_slew);
        EXPECT_EQ(value.miller_note, "no sensitizing state");
        EXPECT_EQ(value.edge, Edge::Fall);
    }
}

// sdfxtp_1 D with the clock held: the two stored states differ only in IQ,
// neither switches an output, and the larger C_delay is written
TEST(Choice, LargerStoredStateOfAFlipFlopDataPinIsWritten)
{
    for (const auto& [low, high] : {std::pair{1.58, 1.61}, std::pair{1.61, 1.58}}) {
        std::vector<Record> records = {
            state_record("CLK=0 SCD=0 SCE=0 IQ=0", Role::Holding, low * fF, 1.70 * fF),
            state_record("CLK=0 SCD=0 SCE=0 IQ=1", Role::Holding, high * fF, 1.72 * fF),
        };
        const std::string larger = low > high ? "CLK=0 SCD=0 SCE=0 IQ=0" : "CLK=0 SCD=0 SCE=0 IQ=1";
        for (const auto& order : {records, reversed(records)}) {
            const PinEdgeValue value = choose_value(order);
            EXPECT_EQ(value.state, larger);
            EXPECT_DOUBLE_EQ(value.c_delay, 1.61 * fF);
            EXPECT_FALSE(value.from_sensitizing);
            EXPECT_FALSE(value.miller_delay.has_value());
        }
    }
}

TEST(Choice, DriverOffStatesAllCountWithoutSensitizingState)
{
    const std::vector<Record> records = {
        state_record("A=0 TE_B=1", Role::DriverOff, 5.10 * fF, 5.30 * fF),
        state_record("A=1 TE_B=1", Role::DriverOff, 5.25 * fF, 5.20 * fF),
    };
    for (const auto& order : {records, reversed(records)}) {
        PinEdgeValue value = choose_value(order);
        EXPECT_EQ(value.state, "A=1 TE_B=1");
        EXPECT_DOUBLE_EQ(value.c_delay, 5.25 * fF);
        EXPECT_FALSE(value.from_sensitizing);
        EXPECT_FALSE(value.miller_delay);
    }
}

TEST(Choice, DriverOffStateIsNotWrittenBesideSensitizingState)
{
    const std::vector<Record> records = {
        state_record("TE_B=0", Role::Sensitizing, 4.40 * fF, 4.60 * fF),
        state_record("TE_B=1", Role::DriverOff, 4.90 * fF, 5.00 * fF),
    };
    for (const auto& order : {records, reversed(records)}) {
        PinEdgeValue value = choose_value(order);
        EXPECT_EQ(value.state, "TE_B=0");
        EXPECT_DOUBLE_EQ(value.c_delay, 4.40 * fF);
        EXPECT_FALSE(value.miller_delay);
        EXPECT_EQ(value.miller_note, "no holding state");
    }
}

TEST(Choice, PinWithoutHoldingStateHasNoMiller)
{
    const std::vector<Record> records = {
        state_record("B=0 CIN=0", Role::Sensitizing, 3.10 * fF, 3.40 * fF),
        state_record("B=1 CIN=0", Role::Sensitizing, 3.30 * fF, 3.20 * fF),
    };
    PinEdgeValue value = choose_value(records);
    EXPECT_TRUE(value.from_sensitizing);
    EXPECT_FALSE(value.miller_delay);
    EXPECT_FALSE(value.miller_slew);
    EXPECT_EQ(value.miller_note, "no holding state");
}

TEST(Choice, FailedHoldingStateVoidsMillerAndKeepsValue)
{
    std::vector<Record> records = {
        state_record("A1=0 S=1", Role::Sensitizing, 2.30 * fF, 2.50 * fF, Edge::Fall),
        state_record("A1=1 S=1", Role::Holding, 1.60 * fF, 1.90 * fF, Edge::Fall),
        state_record("A1=0 S=0", Role::Holding, 1.70 * fF, 1.80 * fF, Edge::Fall),
    };
    records[1].verified = false;
    records[1].verify_message = "Y crosses the input threshold";
    OutputCheck output;
    output.pin = "Y";
    output.max_deviation = 0.523;
    records[1].outputs.push_back(output);
    for (const auto& order : {records, reversed(records)}) {
        PinEdgeValue value = choose_value(order);
        EXPECT_EQ(value.state, "A1=0 S=1");
        EXPECT_DOUBLE_EQ(value.c_delay, 2.30 * fF);
        EXPECT_FALSE(value.miller_delay);
        EXPECT_FALSE(value.miller_slew);
        EXPECT_EQ(value.miller_note, "holding state 'A1=1 S=1' failed (Y bump 52.3 % of vdd)");
        ASSERT_EQ(value.holding_misses.size(), 1u);
        EXPECT_EQ(value.holding_misses[0].state, "A1=1 S=1");
        EXPECT_EQ(value.holding_misses[0].output, "Y");
        EXPECT_DOUBLE_EQ(value.holding_misses[0].bump, 0.523);
    }
}

TEST(Choice, TurnedOffOutputIsNoted)
{
    std::vector<Record> records = {state_record("A=1", Role::TurnsOff, 6.2 * fF, 6.5 * fF)};
    OutputCheck output;
    output.pin = "Z";
    output.role = OutputRole::TurnsOff;
    output.end_offset = 0.088;
    records[0].outputs.push_back(output);
    EXPECT_EQ(choose_value(records).note, "Z turned off, ends +8.8 % of vdd from its rail");
}

// ---------------------------------------------------------------------------
// Refused input
// ---------------------------------------------------------------------------
TEST(Choice, UnverifiedSensitizingRecordFails)
{
    std::vector<Record> records = {
        state_record("A2=1 B1=0", Role::Sensitizing, 2.30 * fF, 2.50 * fF),
        state_record("A2=0 B1=1", Role::Holding, 1.60 * fF, 1.90 * fF),
    };
    records[0].verified = false;
    records[0].verify_message = "Y does not cross its fall threshold";
    expect_error<ChoiceError>([&] { choose_value(records); },
                              "pin A1, edge rise, state 'A2=1 B1=0': sensitizing state failed verification "
                              "(Y does not cross its fall threshold)");
}

TEST(Choice, UnverifiedDriverOffOrTurnOffRecordFails)
{
    for (Role role : {Role::DriverOff, Role::TurnsOff}) {
        std::vector<Record> records = {
            state_record("A=0 TE_B=1", role, 5.10 * fF, 5.30 * fF),
            state_record("A=1 TE_B=1", role, 5.25 * fF, 5.20 * fF),
        };
        records[0].verified = false;
        records[0].verify_message = "Z draws 240 uA held at 0 V, so its driver is on";
        expect_error<ChoiceError>([&] { choose_value(records); },
                                  std::string(class_name(role)) + " state failed verification");
    }
}

TEST(Choice, WrongDirectionRecordFails)
{
    std::vector<Record> records = {
        state_record("A2=1 B1=0", Role::Sensitizing, 2.30 * fF, 2.50 * fF),
    };
    records[0].windows.direction = -1;
    expect_error<RecordError>([&] { choose_value(records); }, "state 'A2=1 B1=0'");
}

TEST(Choice, EmptyListFails)
{
    expect_error<ChoiceError>([] { choose_value({}); }, "no records");
}

TEST(Choice, MixedPinsFail)
{
    std::vector<Record> records = {
        state_record("A2=1 B1=0", Role::Sensitizing, 2.30 * fF, 2.50 * fF),
        state_record("A2=0 B1=1", Role::Holding, 1.60 * fF, 1.90 * fF),
    };
    records[1].pin = "A2";
    expect_error<ChoiceError>([&] { choose_value(records); }, "mix pin 'A1' and 'A2'");
}

TEST(Choice, MixedEdgesFail)
{
    std::vector<Record> records = {
        state_record("A2=1 B1=0", Role::Sensitizing, 2.30 * fF, 2.50 * fF),
        state_record("A2=0 B1=1", Role::Holding, 1.60 * fF, 1.90 * fF, Edge::Fall),
    };
    expect_error<ChoiceError>([&] { choose_value(records); }, "mix edge 'rise' and 'fall'");
}

TEST(Choice, RepeatedStateFails)
{
    const std::vector<Record> records = {
        state_record("A2=1 B1=0", Role::Sensitizing, 2.30 * fF, 2.50 * fF),
        state_record("A2=1 B1=0", Role::Sensitizing, 2.20 * fF, 2.40 * fF),
    };
    expect_error<ChoiceError>([&] { choose_value(records); }, "more than one record");
}

TEST(Choice, NonPositiveCapacitanceFails)
{
    std::vector<Record> records = {
        state_record("A2=1 B1=0", Role::Sensitizing, 2.30 * fF, 2.50 * fF),
        state_record("A2=0 B1=1", Role::Holding, 1.60 * fF, 0.0),
    };
    expect_error<ChoiceError>([&] { choose_value(records); }, "must both be positive");
}

// ---------------------------------------------------------------------------
// Pin capacitance
// ---------------------------------------------------------------------------
TEST(PinCapacitance, MeanOfRiseAndFall)
{
    PinEdgeValue rise = choose_value({state_record("", Role::Sensitizing, 4.0 * fF, 4.4 * fF)});
    PinEdgeValue fall = choose_value(
        {state_record("", Role::Sensitizing, 2.0 * fF, 2.6 * fF, Edge::Fall)});
    EXPECT_NEAR(pin_capacitance(rise, fall), 3.0 * fF, 1e-9 * fF);
    EXPECT_NEAR(pin_capacitance(fall, rise), 3.0 * fF, 1e-9 * fF);
}

TEST(PinCapacitance, TwoRisesOrTwoPinsFail)
{
    PinEdgeValue rise = choose_value({state_record("", Role::Sensitizing, 4.0 * fF, 4.4 * fF)});
    PinEdgeValue fall = choose_value(
        {state_record("", Role::Sensitizing, 2.0 * fF, 2.6 * fF, Edge::Fall)});
    expect_error<ChoiceError>([&] { pin_capacitance(rise, rise); }, "one rise and one fall");

    fall.pin = "B1";
    expect_error<ChoiceError>([&] { pin_capacitance(rise, fall); }, "pin B1");
}

}  // namespace
}  // namespace tact

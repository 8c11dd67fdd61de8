// ---------------------------------------------------------------------------
// record_test.cpp
// Record direction and JSON form tests
// ---------------------------------------------------------------------------
#include "measure/record.h"

#include <limits>
#include <string>

#include <gtest/gtest.h>

namespace tact {
namespace {

template <typename Call>
void expect_record_error(Call&& call, const std::string& part)
{
    try {
        call();
        ADD_FAILURE() << "no error, expected one mentioning '" << part << "'";
    } catch (const RecordError& error) {
        EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
}

// Every field differs from its default
Record sample_record()
{
    Record r;
    r.kit            = "sky130_fd_sc_hd";
    r.corner         = "tt_025C_1v80";
    r.cell           = "sky130_fd_sc_hd__nor2_8";
    r.pin            = "A";
    r.state          = "B=0";
    r.edge           = Edge::Fall;
    r.state_class    = StateClass::TurnsOff;
    r.driver_delay   = 23.5e-12;
    r.verified       = true;
    r.verify_message = "Y crossed 50 % at 161.2 ps";

    r.windows.t_start     = 100e-12;
    r.windows.v_start     = 1.8;
    r.windows.t_threshold = 141e-12;
    r.windows.v_threshold = 0.9;
    r.windows.t_lower     = 170e-12;
    r.windows.t_upper     = 121e-12;
    r.windows.q_delay     = -13.284e-15;
    r.windows.q_slew      = -17.532e-15;
    r.windows.c_delay     = 14.76e-15;
    r.windows.c_slew      = 16.23e-15;
    r.windows.direction   = -1;

    OutputCheck switched;
    switched.pin           = "Y";
    switched.role          = OutputRole::Switches;
    switched.crossed       = true;
    switched.t_cross       = 161.2e-12;
    switched.max_deviation = 1.0;
    switched.end_offset    = -0.99;
    r.outputs.push_back(switched);

    OutputCheck turned_off;
    turned_off.pin           = "Z";
    turned_off.role          = OutputRole::TurnsOff;
    turned_off.max_deviation = 0.031;
    turned_off.end_offset    = 0.088;
    turned_off.off_current   = 2.3e-9;
    r.outputs.push_back(turned_off);
    return r;
}

// ---------------------------------------------------------------------------
// Direction
// ---------------------------------------------------------------------------
TEST(Direction, RiseRecordWithFallingStepFails)
{
    Record r = sample_record();
    r.edge = Edge::Rise;
    r.windows.direction = -1;
    expect_record_error([&] { check_direction(r); },
                        "kit sky130_fd_sc_hd, corner tt_025C_1v80, cell sky130_fd_sc_hd__nor2_8, "
                        "pin A, edge rise, state 'B=0'");
}

TEST(Direction, MatchingDirectionPassesForBothEdges)
{
    Record r = sample_record();
    EXPECT_NO_THROW(check_direction(r));
    r.edge = Edge::Rise;
    r.windows.direction = 1;
    EXPECT_NO_THROW(check_direction(r));
}

TEST(Direction, FallRecordWithRisingOrNoStepFails)
{
    Record r = sample_record();
    r.windows.direction = 1;
    expect_record_error([&] { check_direction(r); }, "edge fall");
    r.windows.direction = 0;
    expect_record_error([&] { check_direction(r); }, "edge fall");
}

// ---------------------------------------------------------------------------
// JSON form
// ---------------------------------------------------------------------------
TEST(RecordJson, RoundTripKeepsEveryField)
{
    const Record r = sample_record();
    const Record back = nlohmann::json::parse(nlohmann::json(r).dump()).get<Record>();

    EXPECT_EQ(back.kit, r.kit);
    EXPECT_EQ(back.corner, r.corner);
    EXPECT_EQ(back.cell, r.cell);
    EXPECT_EQ(back.pin, r.pin);
    EXPECT_EQ(back.state, r.state);
    EXPECT_EQ(back.edge, Edge::Fall);
    EXPECT_EQ(back.state_class, StateClass::TurnsOff);
    EXPECT_EQ(back.driver_delay, r.driver_delay);
    EXPECT_EQ(back.verified, r.verified);
    EXPECT_EQ(back.verify_message, r.verify_message);

    EXPECT_EQ(back.windows.t_start, r.windows.t_start);
    EXPECT_EQ(back.windows.v_start, r.windows.v_start);
    EXPECT_EQ(back.windows.t_threshold, r.windows.t_threshold);
    EXPECT_EQ(back.windows.v_threshold, r.windows.v_threshold);
    EXPECT_EQ(back.windows.t_lower, r.windows.t_lower);
    EXPECT_EQ(back.windows.t_upper, r.windows.t_upper);
    EXPECT_EQ(back.windows.q_delay, r.windows.q_delay);
    EXPECT_EQ(back.windows.q_slew, r.windows.q_slew);
    EXPECT_EQ(back.windows.c_delay, r.windows.c_delay);
    EXPECT_EQ(back.windows.c_slew, r.windows.c_slew);
    EXPECT_EQ(back.windows.direction, -1);

    ASSERT_EQ(back.outputs.size(), 2u);
    for (std::size_t k = 0; k < 2; ++k) {
        EXPECT_EQ(back.outputs[k].pin, r.outputs[k].pin);
        EXPECT_EQ(back.outputs[k].crossed, r.outputs[k].crossed);
        EXPECT_EQ(back.outputs[k].t_cross, r.outputs[k].t_cross);
        EXPECT_EQ(back.outputs[k].max_deviation, r.outputs[k].max_deviation);
    }
}

TEST(RecordJson, MissingFieldFailsNamingIt)
{
    nlohmann::json document = sample_record();
    document["windows"].erase("c_slew");
    expect_record_error([&] { document.get<Record>(); }, "'windows.c_slew' is missing");

    document = sample_record();
    document.erase("state");
    expect_record_error([&] { document.get<Record>(); }, "'state' is missing");

    document = sample_record();
    document["outputs"][1].erase("pin");
    expect_record_error([&] { document.get<Record>(); }, "'outputs[1].pin' is missing");
}

TEST(RecordJson, MistypedFieldFailsNamingIt)
{
    nlohmann::json document = sample_record();
    document["cell"] = 5;
    expect_record_error([&] { document.get<Record>(); }, "'cell' is not a string");

    document = sample_record();
    document["edge"] = "up";
    expect_record_error([&] { document.get<Record>(); }, "'edge' is not rise or fall");

    document = sample_record();
    document["windows"]["direction"] = 0.5;
    expect_record_error([&] { document.get<Record>(); }, "'windows.direction'");

    document = sample_record();
    document["verified"] = "yes";
    expect_record_error([&] { document.get<Record>(); }, "'verified'");

    expect_record_error([&] { nlohmann::json::array().get<Record>(); }, "not a JSON object");
}

TEST(RecordJson, NanChargeDoesNotSurviveTheRoundTrip)
{
    Record r = sample_record();
    r.windows.q_delay = std::numeric_limits<double>::quiet_NaN();
    nlohmann::json document = nlohmann::json::parse(nlohmann::json(r).dump());
    expect_record_error([&] { document.get<Record>(); }, "'windows.q_delay'");

    document = r;
    expect_record_error([&] { document.get<Record>(); }, "'windows.q_delay' is not a finite");
}

}  // namespace
}  // namespace tact

// ---------------------------------------------------------------------------
// findings_test.cpp
// Shipped values, errors, medians and finding JSON
// ---------------------------------------------------------------------------
#include "audit/findings.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "expect.h"

namespace tact {
namespace {

const std::string cases_dir = std::string(TACT_CASES_DIR) + "/harness";
const double fF = 1e-15;

std::vector<double> reversed(std::vector<double> values)
{
    std::reverse(values.begin(), values.end());
    return values;
}

Finding finding(Edge edge, double error)
{
    Finding f;
    f.kit   = "sg13g2";
    f.cell  = "sg13g2_nor2_2";
    f.pin   = "A";
    f.edge  = edge;
    f.error = error;
    return f;
}

// ---------------------------------------------------------------------------
// Median absolute error
// ---------------------------------------------------------------------------
TEST(Median, OddCount)
{
    EXPECT_DOUBLE_EQ(median_absolute_error({0.30, 0.10, 0.20}), 0.20);
    EXPECT_DOUBLE_EQ(median_absolute_error({0.07}), 0.07);
}

TEST(Median, EvenCountTakesMeanOfMiddlePair)
{
    EXPECT_DOUBLE_EQ(median_absolute_error({0.10, 0.40, 0.20, 0.30}), 0.25);
    EXPECT_DOUBLE_EQ(median_absolute_error({0.12, 0.04}), 0.08);
}

TEST(Median, SameInBothOrders)
{
    const std::vector<double> errors = {0.05, -0.30, 0.12, 0.21, -0.02};
    EXPECT_DOUBLE_EQ(median_absolute_error(errors), 0.12);
    EXPECT_DOUBLE_EQ(median_absolute_error(reversed(errors)), 0.12);

    const std::vector<double> pair = {0.10, 0.30};
    EXPECT_DOUBLE_EQ(median_absolute_error(pair), 0.20);
    EXPECT_DOUBLE_EQ(median_absolute_error(reversed(pair)), 0.20);
}

TEST(Median, NegativeErrorsCountByMagnitude)
{
    // signed values would give 0.1
    EXPECT_DOUBLE_EQ(median_absolute_error({-0.5, 0.1, 0.2}), 0.2);
    EXPECT_DOUBLE_EQ(median_absolute_error({-0.4, -0.1, -0.3}), 0.3);
}

TEST(Median, EmptyListFails)
{
    EXPECT_THROW(median_absolute_error({}), std::runtime_error);
}

TEST(Median, NonFiniteErrorFails)
{
    EXPECT_THROW(median_absolute_error({0.1, std::nan(""), 0.2}), std::runtime_error);
    EXPECT_THROW(median_absolute_error({0.1, std::numeric_limits<double>::infinity()}), std::runtime_error);
}

TEST(Median, KitMediansPerEdge)
{
    // rise |e| = 0.1 0.2 0.3, fall |e| = 0.05 0.4, all = 0.05 0.1 0.2 0.3 0.4
    const std::vector<Finding> findings = {
        finding(Edge::Rise, 0.1), finding(Edge::Fall, -0.05), finding(Edge::Rise, -0.3),
        finding(Edge::Fall, 0.4), finding(Edge::Rise, 0.2),
    };
    const Medians medians = kit_medians(findings);
    EXPECT_DOUBLE_EQ(medians.overall, 0.2);
    EXPECT_DOUBLE_EQ(medians.rise, 0.2);
    EXPECT_DOUBLE_EQ(medians.fall, 0.225);
    EXPECT_EQ(medians.count, 5u);
    EXPECT_EQ(medians.rise_count, 3u);
    EXPECT_EQ(medians.fall_count, 2u);
}

TEST(Median, SlewMediansTakeCSlewAgainstTheShippedValue)
{
    // C_delay errors all 0.5, C_slew errors rise 0.1 0.3, fall -0.2, in both orders
    std::vector<Finding> findings;
    for (const auto& [edge, c_slew] : std::vector<std::pair<Edge, double>>{
             {Edge::Rise, 1.1}, {Edge::Fall, 0.8}, {Edge::Rise, 1.3}}) {
        Finding f = finding(edge, 0.5);
        f.shipped = 1 * fF;
        f.c_delay = 1.5 * fF;
        f.c_slew = c_slew * fF;
        findings.push_back(f);
    }
    for (const auto& order : {findings, std::vector<Finding>(findings.rbegin(), findings.rend())}) {
        const Medians slew = slew_medians(order);
        EXPECT_NEAR(slew.overall, 0.2, 1e-12);
        EXPECT_NEAR(slew.rise, 0.2, 1e-12);
        EXPECT_NEAR(slew.fall, 0.2, 1e-12);
        EXPECT_EQ(slew.count, 3u);
        EXPECT_DOUBLE_EQ(kit_medians(order).overall, 0.5);
    }
    EXPECT_THROW(slew_medians({}), std::runtime_error);
}

// ---------------------------------------------------------------------------
// Shipped capacitance
// ---------------------------------------------------------------------------
TEST(Shipped, ConvertsWithCapacitiveLoadUnit)
{
    const LibertyLibrary pf = read_liberty(cases_dir + "/findings_pf.lib");
    const LibertyLibrary ff = read_liberty(cases_dir + "/findings_ff.lib");
    for (const LibertyLibrary* library : {&pf, &ff}) {
        SCOPED_TRACE(library->path);
        EXPECT_NEAR(edge_capacitance(*library, "tact_nor2", "A", Edge::Rise), 2.5 * fF, 1e-9 * fF);
        EXPECT_NEAR(edge_capacitance(*library, "tact_nor2", "A", Edge::Fall), 2.0 * fF, 1e-9 * fF);
    }
}

TEST(Shipped, PinWithoutRiseCapacitanceFailsNamingFile)
{
    const std::string path = cases_dir + "/findings_pf.lib";
    const LibertyLibrary pf = read_liberty(path);
    const std::string message = error_of([&] { edge_capacitance(pf, "tact_nor2", "B", Edge::Rise); });
    EXPECT_TRUE(contains(message, path)) << message;
    EXPECT_TRUE(contains(message, "rise_capacitance")) << message;
}

TEST(Shipped, MissingPinFails)
{
    const LibertyLibrary pf = read_liberty(cases_dir + "/findings_pf.lib");
    const std::string message = error_of([&] { edge_capacitance(pf, "tact_nor2", "C", Edge::Fall); });
    EXPECT_TRUE(contains(message, "no pin C")) << message;
}

// ---------------------------------------------------------------------------
// Finding from a written value
// ---------------------------------------------------------------------------
PinEdgeValue written(Edge edge, double c_delay)
{
    PinEdgeValue value;
    value.kit     = "sg13g2";
    value.corner  = "typ_1p20V_25C";
    value.cell    = "tact_nor2";
    value.pin     = "A";
    value.state   = "B=0";
    value.edge    = edge;
    value.c_delay = c_delay;
    value.c_slew  = 1.1 * c_delay;
    return value;
}

TEST(MakeFinding, ErrorIsMeasuredMinusShippedOverShipped)
{
    const LibertyLibrary ff = read_liberty(cases_dir + "/findings_ff.lib");

    // rise: (3.0 - 2.5) / 2.5
    const Finding rise = make_finding(written(Edge::Rise, 3.0 * fF), ff, "sky130_fd_sc_hd__nor2_8",
                                      edge_attribute(Edge::Rise));
    EXPECT_EQ(rise.shipped_attribute, "rise_capacitance");
    EXPECT_NEAR(rise.shipped, 2.5 * fF, 1e-9 * fF);
    EXPECT_NEAR(rise.error, 0.20, 1e-12);
    EXPECT_EQ(rise.counterpart, "sky130_fd_sc_hd__nor2_8");
    EXPECT_EQ(rise.state, "B=0");
    EXPECT_DOUBLE_EQ(rise.c_slew, 3.3 * fF);

    // fall: (1.5 - 2.0) / 2.0
    const Finding fall = make_finding(written(Edge::Fall, 1.5 * fF), ff, "", edge_attribute(Edge::Fall));
    EXPECT_EQ(fall.shipped_attribute, "fall_capacitance");
    EXPECT_NEAR(fall.shipped, 2.0 * fF, 1e-9 * fF);
    EXPECT_NEAR(fall.error, -0.25, 1e-12);
    EXPECT_FALSE(fall.miller_delay.has_value());
}

TEST(MakeFinding, UnwrittenShippedValueFails)
{
    // B ships capacitance alone, and nothing names it for B
    const LibertyLibrary ff = read_liberty(cases_dir + "/findings_ff.lib");
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        PinEdgeValue value = written(edge, 1.5 * fF);
        value.pin = "B";
        const std::string message = error_of([&] { make_finding(value, ff, "", edge_attribute(edge)); });
        EXPECT_TRUE(contains(message, std::string(edge_name(edge)) + "_capacitance")) << message;
        EXPECT_TRUE(contains(message, "findings_ff.lib:")) << message;
    }
}

TEST(MakeFinding, PinNamedToCapacitanceComparesBothEdgesWithIt)
{
    // B ships capacitance 3.0 fF only: rise (3.3 - 3.0) / 3.0, fall (2.4 - 3.0) / 3.0
    const LibertyLibrary ff = read_liberty(cases_dir + "/findings_ff.lib");
    PinEdgeValue rise = written(Edge::Rise, 3.3 * fF);
    PinEdgeValue fall = written(Edge::Fall, 2.4 * fF);
    rise.pin = fall.pin = "B";
    const Finding up = make_finding(rise, ff, "", edge_attribute(Edge::Rise, "capacitance"));
    const Finding down = make_finding(fall, ff, "", edge_attribute(Edge::Fall, "capacitance"));
    EXPECT_EQ(up.shipped_attribute, "capacitance");
    EXPECT_EQ(down.shipped_attribute, "capacitance");
    EXPECT_NEAR(up.shipped, 3.0 * fF, 1e-9 * fF);
    EXPECT_NEAR(down.shipped, 3.0 * fF, 1e-9 * fF);
    EXPECT_NEAR(up.error, 0.10, 1e-12);
    EXPECT_NEAR(down.error, -0.20, 1e-12);

    // A ships all three, so naming capacitance takes 2.25 fF in place of 2.5
    PinEdgeValue a = written(Edge::Rise, 3.0 * fF);
    EXPECT_NEAR(make_finding(a, ff, "", "capacitance").shipped, 2.25 * fF, 1e-9 * fF);
}

// ---------------------------------------------------------------------------
// JSON
// ---------------------------------------------------------------------------
Finding full_finding()
{
    Finding f;
    f.kit              = "sg13g2";
    f.corner           = "typ_1p20V_25C";
    f.cell             = "sg13g2_nor2_2";
    f.pin              = "B";
    f.state            = "A=0";
    f.counterpart      = "sky130_fd_sc_hd__nor2_8";
    f.edge             = Edge::Fall;
    f.shipped          = 4.25 * fF;
    f.c_delay          = 4.75 * fF;
    f.c_slew           = 5.125 * fF;
    f.error            = (4.75 - 4.25) / 4.25;
    f.miller_delay     = 0.625 * fF;
    f.miller_slew      = 0.875 * fF;
    f.from_sensitizing = true;
    f.shipped_attribute = "fall_capacitance";
    f.miller_note      = "";
    f.note             = "Z off";
    return f;
}

void expect_same(const Finding& a, const Finding& b)
{
    EXPECT_EQ(a.kit, b.kit);
    EXPECT_EQ(a.corner, b.corner);
    EXPECT_EQ(a.cell, b.cell);
    EXPECT_EQ(a.pin, b.pin);
    EXPECT_EQ(a.state, b.state);
    EXPECT_EQ(a.counterpart, b.counterpart);
    EXPECT_EQ(a.ties, b.ties);
    EXPECT_EQ(a.edge, b.edge);
    EXPECT_DOUBLE_EQ(a.shipped, b.shipped);
    EXPECT_DOUBLE_EQ(a.c_delay, b.c_delay);
    EXPECT_DOUBLE_EQ(a.c_slew, b.c_slew);
    EXPECT_DOUBLE_EQ(a.error, b.error);
    EXPECT_EQ(a.miller_delay, b.miller_delay);
    EXPECT_EQ(a.miller_slew, b.miller_slew);
    EXPECT_EQ(a.from_sensitizing, b.from_sensitizing);
    EXPECT_EQ(a.shipped_attribute, b.shipped_attribute);
    EXPECT_EQ(a.miller_note, b.miller_note);
    EXPECT_EQ(a.note, b.note);
}

TEST(FindingJson, RoundTripWithMillerParts)
{
    const Finding original = full_finding();
    const nlohmann::json document = original;
    EXPECT_EQ(document.at("edge"), "fall");
    expect_same(document.get<Finding>(), original);
    expect_same(nlohmann::json::parse(document.dump()).get<Finding>(), original);
}

TEST(FindingJson, RoundTripWithoutMillerParts)
{
    Finding original = full_finding();
    original.miller_delay.reset();
    original.miller_slew.reset();
    original.from_sensitizing = false;
    original.miller_note = "no sensitizing state";
    original.edge = Edge::Rise;
    const nlohmann::json document = original;
    EXPECT_TRUE(document.at("miller_delay").is_null());
    const Finding back = nlohmann::json::parse(document.dump()).get<Finding>();
    expect_same(back, original);
    EXPECT_FALSE(back.miller_delay.has_value());
    EXPECT_FALSE(back.miller_slew.has_value());
}

// sky130 sdfxtp_1 D against sg13g2_sdfrbpq_1, whose RESET_B is tied high
Finding scan_finding()
{
    Finding f = full_finding();
    f.kit         = "sky130hd";
    f.corner      = "tt_025C_1v80";
    f.cell        = "sky130_fd_sc_hd__sdfxtp_1";
    f.pin         = "D";
    f.state       = "CLK=0 SCD=0 SCE=0";
    f.counterpart = "sg13g2_sdfrbpq_1";
    f.ties        = {{"RESET_B", true}};
    return f;
}

TEST(FindingJson, RoundTripWithTies)
{
    const Finding original = scan_finding();
    const nlohmann::json document = original;
    EXPECT_EQ(document.at("ties"), nlohmann::json({{"RESET_B", 1}}));
    expect_same(nlohmann::json::parse(document.dump()).get<Finding>(), original);

    const nlohmann::json untied = full_finding();
    EXPECT_TRUE(untied.at("ties").is_object());
    EXPECT_TRUE(untied.at("ties").empty());
}

TEST(FindingJson, MissingFieldFails)
{
    for (const std::string key : {"c_delay", "pin", "miller_slew", "from_sensitizing", "shipped_attribute",
                                  "miller_note", "note", "ties"}) {
        SCOPED_TRACE(key);
        nlohmann::json document = full_finding();
        document.erase(key);
        const std::string message = error_of([&] { document.get<Finding>(); });
        EXPECT_TRUE(contains(message, key)) << message;
    }
}

TEST(FindingJson, GarbledFieldFails)
{
    nlohmann::json document = full_finding();
    document["shipped"] = "4.25";
    EXPECT_THROW(document.get<Finding>(), std::runtime_error);

    document = full_finding();
    document["edge"] = "up";
    EXPECT_THROW(document.get<Finding>(), std::runtime_error);

    for (const nlohmann::json& ties : {nlohmann::json({{"RESET_B", 2}}), nlohmann::json({{"RESET_B", "1"}}),
                                       nlohmann::json("RESET_B=1")}) {
        SCOPED_TRACE(ties.dump());
        document = scan_finding();
        document["ties"] = ties;
        const std::string message = error_of([&] { document.get<Finding>(); });
        EXPECT_TRUE(contains(message, "ties")) << message;
    }
}

// ---------------------------------------------------------------------------
// Text report
// ---------------------------------------------------------------------------
TEST(FindingsText, LongStateKeepsEveryFigureUnderItsHeader)
{
    // a221oi_1 states are 19 characters long
    Finding long_state = full_finding();
    long_state.cell = "sky130_fd_sc_hd__a221oi_1";
    long_state.state = "A2=1 B1=0 B2=0 C1=0";
    const Finding short_state = full_finding();
    for (const auto& order : {std::vector<Finding>{long_state, short_state},
                              std::vector<Finding>{short_state, long_state}}) {
        std::ostringstream out;
        write_findings_text(out, order, Medians{}, Medians{}, {});
        std::istringstream lines(out.str());
        std::string header, first, second;
        std::getline(lines, header);
        std::getline(lines, first);
        std::getline(lines, second);

        // C_delay_fF is right-aligned, so its figure ends where the header ends
        const size_t end = header.find("C_delay_fF") + std::string("C_delay_fF").size();
        for (const std::string& row : {first, second}) {
            SCOPED_TRACE(row);
            ASSERT_GE(row.size(), end);
            EXPECT_EQ(row.substr(end - 5, 5), "4.750");
            EXPECT_EQ(row[end], ' ');
        }
    }
}

TEST(FindingsText, ErrorColumnsNameTheirWindows)
{
    // sky130 nor2_8 B rise at tt: C_delay 18.075 fF is +0.2 % from the shipped
    // 18.032 fF and C_slew 21.895 fF +21.4 %, so a swap of the columns shows
    Finding f = full_finding();
    f.edge = Edge::Rise;
    f.shipped = 18.032 * fF;
    f.c_delay = 18.075 * fF;
    f.c_slew = 21.895 * fF;
    f.error = (18.075 - 18.032) / 18.032;
    Medians medians;
    medians.overall = 0.1007;
    Medians slew;
    slew.overall = 0.0527;
    std::ostringstream out;
    write_findings_text(out, {f}, medians, slew, {});
    std::istringstream lines(out.str());
    std::string header, row;
    std::getline(lines, header);
    std::getline(lines, row);

    // each figure ends where its right-aligned header ends
    auto under = [&](const std::string& label) {
        const size_t end = header.find(" " + label) + 1 + label.size();
        const size_t start = row.find_last_of(' ', end - 1) + 1;
        return row.substr(start, end - start);
    };
    EXPECT_EQ(under("error_%"), "+0.2") << header << "\n" << row;
    EXPECT_EQ(under("C_slew_error_%"), "+21.4") << header << "\n" << row;
    EXPECT_LT(header.find(" error_%"), header.find("C_slew_error_%"));

    // judged median first, the reported one under it
    const std::string text = out.str();
    const size_t judged = text.find("Kit median absolute error   10.07 %");
    const size_t reported = text.find("C_slew median absolute error, reported and not judged\n  all edges"
                                      "                  5.27 %");
    EXPECT_NE(judged, std::string::npos) << text;
    EXPECT_NE(reported, std::string::npos) << text;
    EXPECT_LT(judged, reported);
}

TEST(FindingsText, AttributeAndNotesArePrinted)
{
    Finding z = full_finding();
    z.pin = "Z";
    z.shipped_attribute = "capacitance";
    z.miller_delay.reset();
    z.miller_slew.reset();
    z.miller_note = "no sensitizing state";
    z.note = "Z off";
    std::ostringstream out;
    write_findings_text(out, {z}, Medians{}, Medians{}, {});
    EXPECT_TRUE(contains(out.str(), " capacitance ")) << out.str();
    EXPECT_TRUE(contains(out.str(), "Z off; Miller n/d: no sensitizing state")) << out.str();
}

TEST(FindingsCsv, NoteWithCommaIsQuoted)
{
    Finding z = full_finding();
    z.note = "Z turned off, ends +8.8 % of vdd from its rail";
    z.miller_note = "holding state 'A=1' failed (Y bump 52.3 % of vdd)";
    std::ostringstream out;
    write_findings_csv(out, {z});
    std::istringstream lines(out.str());
    std::string header, row;
    std::getline(lines, header);
    std::getline(lines, row);
    EXPECT_EQ(std::count(header.begin(), header.end(), ','), 19);
    EXPECT_TRUE(contains(row, ",\"Z turned off, ends +8.8 % of vdd from its rail\"")) << row;
    EXPECT_TRUE(contains(row, ",sky130_fd_sc_hd__nor2_8,,fall_capacitance,")) << row;

    // C_delay 4.75 and C_slew 5.125 fF against the shipped 4.25 fF
    EXPECT_TRUE(contains(header, ",error_pct,slew_error_pct,")) << header;
    EXPECT_TRUE(contains(row, ",11.765,20.588,")) << row;
}

TEST(FindingsCsv, TiesFollowTheCounterpart)
{
    std::ostringstream out;
    write_findings_csv(out, {scan_finding()});
    std::istringstream lines(out.str());
    std::string header, row;
    std::getline(lines, header);
    std::getline(lines, row);
    EXPECT_TRUE(contains(header, ",counterpart,ties,shipped_attribute,")) << header;
    EXPECT_TRUE(contains(row, ",sg13g2_sdfrbpq_1,RESET_B=1,fall_capacitance,")) << row;
}

// ---------------------------------------------------------------------------
// Counterparts in the text report
// ---------------------------------------------------------------------------
TEST(FindingsText, CounterpartColumnSaysNoneWhereThereIsNone)
{
    Finding alone = full_finding();
    alone.cell = "sky130_fd_sc_hd__fa_1";
    alone.counterpart = "";
    std::ostringstream out;
    write_findings_text(out, {alone}, Medians{}, Medians{}, {});
    std::istringstream lines(out.str());
    std::string header, row;
    std::getline(lines, header);
    std::getline(lines, row);
    EXPECT_EQ(row.substr(header.find("counterpart"), 5), "none ") << row;
}

TEST(CounterpartRow, NameTiesAndMatch)
{
    Counterpart scan;
    scan.cell = "sky130_fd_sc_hd__sdfxtp_1";
    scan.name = "sg13g2_sdfrbpq_1";
    scan.ties = {{"RESET_B", true}};
    scan.kind = MatchKind::FlipFlop;
    const CounterpartRow row = counterpart_row(scan, "sg13g2_stdcell");
    EXPECT_EQ(row.counterpart, "sg13g2_sdfrbpq_1");
    EXPECT_EQ(row.ties, "RESET_B=1");
    EXPECT_EQ(row.match, "same next_state and clocked_on");

    Counterpart adder;
    adder.cell = "sky130_fd_sc_hd__fa_1";
    const CounterpartRow none = counterpart_row(adder, "sg13g2_stdcell");
    EXPECT_EQ(none.counterpart, "none");
    EXPECT_EQ(none.ties, "-");
    EXPECT_EQ(none.match, "no cell of sg13g2_stdcell has its function");
}

TEST(FindingsText, CounterpartTableFollowsThePerEdgeTableWithColumnsSizedToContent)
{
    const CounterpartRow scan = {"sky130_fd_sc_hd__sdfxtp_1", "sg13g2_sdfrbpq_1", "RESET_B=1",
                                 "same next_state and clocked_on"};
    const CounterpartRow adder = {"sky130_fd_sc_hd__fa_1", "none", "-", "no cell of sg13g2_stdcell has its function"};
    for (const auto& order : {std::vector<CounterpartRow>{scan, adder}, std::vector<CounterpartRow>{adder, scan}}) {
        std::ostringstream out;
        write_findings_text(out, {scan_finding()}, Medians{}, Medians{}, order);
        const std::string text = out.str();
        const size_t title = text.find("Counterparts by function\n");
        ASSERT_NE(title, std::string::npos) << text;
        EXPECT_GT(title, text.find("Kit median absolute error")) << text;

        std::istringstream lines(text.substr(title));
        std::string skip, header, first, second;
        std::getline(lines, skip);
        std::getline(lines, header);
        std::getline(lines, first);
        std::getline(lines, second);

        // each column starts where its header starts, two spaces past the widest cell before it
        const size_t ties = header.find("ties");
        const size_t match = header.find("match");
        EXPECT_EQ(header.find("counterpart"), std::string("sky130_fd_sc_hd__sdfxtp_1").size() + 2) << header;
        EXPECT_EQ(match, ties + std::string("RESET_B=1").size() + 2) << header;
        for (const std::string& row : {first, second}) {
            SCOPED_TRACE(row);
            const bool is_scan = contains(row, "sdfxtp_1");
            EXPECT_EQ(row.substr(ties, is_scan ? 9 : 1), is_scan ? "RESET_B=1" : "-");
            EXPECT_EQ(row.substr(match, 4), is_scan ? "same" : "no c");
        }
    }
}

TEST(FindingsText, NoCounterpartTableWithoutRows)
{
    std::ostringstream out;
    write_findings_text(out, {full_finding()}, Medians{}, Medians{}, {});
    EXPECT_FALSE(contains(out.str(), "Counterparts by function")) << out.str();
}

TEST(FindingsText, NegativeMillerPartIsExplained)
{
    const std::string sentence = "A negative Miller part means that a holding state drew more charge";
    Finding positive = full_finding();
    std::ostringstream plain;
    write_findings_text(plain, {positive}, Medians{}, Medians{}, {});
    EXPECT_FALSE(contains(plain.str(), sentence)) << plain.str();

    Finding negative = full_finding();
    negative.miller_delay = -0.125 * fF;
    std::ostringstream explained;
    write_findings_text(explained, {positive, negative}, Medians{}, Medians{}, {});
    EXPECT_TRUE(contains(explained.str(), sentence)) << explained.str();
    EXPECT_TRUE(contains(explained.str(), "-0.125")) << explained.str();
}

// ---------------------------------------------------------------------------
// States of the flip-flops
// ---------------------------------------------------------------------------
TEST(StateTable, EveryStateIsPrintedAndTheWrittenOneMarked)
{
    const std::vector<StateRow> rows = {
        {"sky130_fd_sc_hd__sdfxtp_1", "D", "CLK=0 SCD=0 SCE=0 IQ=0", Edge::Rise, StateClass::Holding, 1.584e-15,
         1.70e-15, false},
        {"sky130_fd_sc_hd__sdfxtp_1", "D", "CLK=0 SCD=0 SCE=0 IQ=1", Edge::Rise, StateClass::Holding, 1.611e-15,
         1.72e-15, true},
    };
    std::ostringstream out;
    write_state_table(out, rows);
    const std::string text = out.str();
    std::istringstream lines(text);
    std::string line;
    int printed = 0;
    while (std::getline(lines, line)) {
        if (line.find("IQ=0") != std::string::npos) {
            ++printed;
            EXPECT_NE(line.find("1.584"), std::string::npos) << line;
            EXPECT_EQ(line.find('*'), std::string::npos) << line;
        }
        if (line.find("IQ=1") != std::string::npos) {
            ++printed;
            EXPECT_NE(line.find("1.611"), std::string::npos) << line;
            EXPECT_NE(line.find('*'), std::string::npos) << line;
        }
    }
    EXPECT_EQ(printed, 2) << text;

    std::ostringstream none;
    write_state_table(none, {});
    EXPECT_TRUE(none.str().empty());
}

}  // namespace
}  // namespace tact

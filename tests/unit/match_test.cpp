// ---------------------------------------------------------------------------
// match_test.cpp
// Counterparts by function, drive and ties
// ---------------------------------------------------------------------------
#include "audit/match.h"

#include <cstdlib>
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "expect.h"

#include "audit/audit.h"

namespace tact {
namespace {

using Ties = std::map<std::string, bool>;

const std::string cases_dir = std::string(TACT_CASES_DIR) + "/match";

const LibertyLibrary& library(const std::string& file)
{
    static std::map<std::string, LibertyLibrary> read;
    auto found = read.find(file);
    if (found == read.end()) found = read.emplace(file, read_liberty(cases_dir + "/" + file)).first;
    return found->second;
}

const LibertyLibrary& left() { return library("left.lib"); }
const LibertyLibrary& right() { return library("right.lib"); }

std::optional<Ties> match_pair(const LibertyLibrary& a, const std::string& cell_a, const LibertyLibrary& b,
                               const std::string& cell_b)
{
    return match_cells(a.cell(cell_a), a.path, b.cell(cell_b), b.path);
}

// ---------------------------------------------------------------------------
// Drive
// ---------------------------------------------------------------------------
TEST(Drive, NumberAfterTheLastUnderscore)
{
    EXPECT_EQ(drive_of("sky130_fd_sc_hd__nor2_8"), 8);
    EXPECT_EQ(drive_of("sg13g2_nor2_2"), 2);
    EXPECT_EQ(drive_of("sg13g2_buf_16"), 16);
    EXPECT_EQ(drive_of("sky130_fd_sc_hd__a2111oi_0"), 0);
    EXPECT_FALSE(drive_of("sg13g2_tiehi").has_value());
    EXPECT_FALSE(drive_of("sg13g2_nor2_").has_value());
    EXPECT_FALSE(drive_of("nand2").has_value());
    EXPECT_FALSE(drive_of("sg13g2_inv_1x").has_value());
}

// ---------------------------------------------------------------------------
// Pairs
// ---------------------------------------------------------------------------
TEST(MatchCells, TwoSpellingsOfOneFunctionMatch)
{
    // (!A&!B) against !(A+B)
    EXPECT_EQ(match_pair(left(), "left_nor2_8", right(), "right_nor2_2"), Ties{});
    EXPECT_EQ(match_pair(right(), "right_nor2_2", left(), "left_nor2_8"), Ties{});
}

TEST(MatchCells, ThreeStateMustMatchToo)
{
    EXPECT_EQ(match_pair(left(), "left_ebufn_4", right(), "right_ebufn_4"), Ties{});
    EXPECT_FALSE(match_pair(left(), "left_ebufn_4", right(), "right_einvn_4"));
}

TEST(MatchCells, FlipFlopWithTiedResetMatchesInBothDirections)
{
    // sdfrbpq_1 clears on !RESET_B, which sdfxtp_1 lacks, so only RESET_B high makes them equal
    EXPECT_EQ(match_pair(left(), "left_sdfxtp_1", right(), "right_sdfrbpq_1"), (Ties{{"RESET_B", true}}));
    EXPECT_EQ(match_pair(right(), "right_sdfrbpq_1", left(), "left_sdfxtp_1"), (Ties{{"RESET_B", true}}));
}

TEST(MatchCells, ExtraOutputIsNotAMatch)
{
    EXPECT_FALSE(match_pair(left(), "left_sdfxtp_1", right(), "right_sdfrbp_1"));
    EXPECT_FALSE(match_pair(right(), "right_sdfrbp_1", left(), "left_sdfxtp_1"));
}

TEST(MatchCells, TiedPinMayBelongToEitherCell)
{
    // nor2 with B low is an inverter
    EXPECT_EQ(match_pair(left(), "left_nor2_8", right(), "right_inv_8"), (Ties{{"B", false}}));
    EXPECT_EQ(match_pair(right(), "right_inv_8", left(), "left_nor2_8"), (Ties{{"B", false}}));
}

TEST(MatchCells, CellsThatEachHaveAPinTheOtherLacksDoNotMatch)
{
    // tying A0, A1, S and A would make both outputs constant
    EXPECT_FALSE(match_pair(left(), "left_mux2i_2", right(), "right_inv_8"));
}

TEST(MatchCells, CellsThatAreNotPlainArePassedOver)
{
    for (const std::string other : {"right_dlhq_1", "right_lgcp_1", "right_sighold", "right_fill_1", "right_tiehi"}) {
        SCOPED_TRACE(other);
        for (const std::string cell : {"left_nor2_8", "left_sdfxtp_1", "left_dlxtp_1", "left_buf_1"})
            EXPECT_FALSE(match_pair(left(), cell, right(), other)) << cell;
    }
}

TEST(MatchCells, FourTiedPinsAreSearchedAndFiveFail)
{
    const LibertyLibrary& four = library("ties_four.lib");
    EXPECT_EQ(match_pair(left(), "left_buf_1", four, "right_and5_1"),
              (Ties{{"B", true}, {"C", true}, {"D", true}, {"E", true}}));

    const LibertyLibrary& five = library("ties_five.lib");
    const std::string message = error_of([&] { match_pair(left(), "left_buf_1", five, "right_and6_1"); });
    EXPECT_TRUE(contains(message, five.path + ":")) << message;
    EXPECT_TRUE(contains(message, "right_and6_1 has 5 input pins that left_buf_1 lacks")) << message;
    EXPECT_TRUE(contains(message, "more than the 4")) << message;
}

// ---------------------------------------------------------------------------
// Counterpart in a library
// ---------------------------------------------------------------------------
TEST(FindCounterpart, FewestTiesComeBeforeTheNearestDrive)
{
    // right_inv_8 has the same drive but needs B tied
    const Counterpart found = find_counterpart(left(), "left_nor2_8", right());
    EXPECT_EQ(found.cell, "left_nor2_8");
    EXPECT_EQ(found.name, "right_nor2_2");
    EXPECT_TRUE(found.ties.empty());
    EXPECT_EQ(found.kind, MatchKind::Function);
}

TEST(FindCounterpart, FlipFlopWithTiedReset)
{
    const Counterpart found = find_counterpart(left(), "left_sdfxtp_1", right());
    EXPECT_EQ(found.name, "right_sdfrbpq_1");
    EXPECT_EQ(found.ties, (Ties{{"RESET_B", true}}));
    EXPECT_EQ(found.kind, MatchKind::FlipFlop);
    EXPECT_EQ(match_text(found, "right"), "same next_state and clocked_on");
    EXPECT_EQ(ties_text(found.ties), "RESET_B=1");
}

TEST(FindCounterpart, CellWithoutCounterpartGivesNone)
{
    const Counterpart found = find_counterpart(left(), "left_mux2i_2", right());
    EXPECT_EQ(found.cell, "left_mux2i_2");
    EXPECT_TRUE(found.name.empty());
    EXPECT_TRUE(found.ties.empty());
    EXPECT_EQ(found.kind, MatchKind::None);
    EXPECT_EQ(match_text(found, "tact_match_right"), "no cell of tact_match_right has its function");
}

TEST(FindCounterpart, ThreeStateCell)
{
    const Counterpart found = find_counterpart(left(), "left_ebufn_4", right());
    EXPECT_EQ(found.name, "right_ebufn_4");
    EXPECT_EQ(match_text(found, "right"), "same function and three_state");
}

TEST(FindCounterpart, NearestDriveWhicheverNameSortsFirst)
{
    // drive 3 is nearer 2 (ratio 1.5) than 8, drive 6 nearer 8 (1.33) than 2
    const LibertyLibrary& low_first = library("drives_low_first.lib");
    const LibertyLibrary& high_first = library("drives_high_first.lib");
    EXPECT_EQ(find_counterpart(left(), "left_nand2_3", low_first).name, "a_nand2_2");
    EXPECT_EQ(find_counterpart(left(), "left_nand2_3", high_first).name, "b_nand2_2");
    EXPECT_EQ(find_counterpart(left(), "left_nand2_6", low_first).name, "b_nand2_8");
    EXPECT_EQ(find_counterpart(left(), "left_nand2_6", high_first).name, "a_nand2_8");
}

TEST(FindCounterpart, EquallyNearDrivesGiveTheSmaller)
{
    // 4 is a factor of 2 from both 2 and 8
    EXPECT_EQ(find_counterpart(left(), "left_nand2_4", library("drives_low_first.lib")).name, "a_nand2_2");
    EXPECT_EQ(find_counterpart(left(), "left_nand2_4", library("drives_high_first.lib")).name, "b_nand2_2");
}

TEST(FindCounterpart, AuditedCellThatIsNotPlainFailsNamingFileAndLine)
{
    const std::string message = error_of([] { find_counterpart(left(), "left_dlxtp_1", right()); });
    EXPECT_TRUE(contains(message, left().path + ":" + std::to_string(left().cell("left_dlxtp_1").line) + ":"))
        << message;
    EXPECT_TRUE(contains(message, "left_dlxtp_1 cannot be matched")) << message;
    EXPECT_TRUE(contains(message, "uses IQ")) << message;
}

TEST(FindCounterpart, UnknownCellFails)
{
    EXPECT_THROW(find_counterpart(left(), "left_nor2_9", right()), LibertyError);
}

// A garbled function anywhere in the other library fails, because the cell
// that it belongs to could be the counterpart.
TEST(FindCounterpart, GarbledFunctionInTheOtherLibraryFails)
{
    const LibertyLibrary& garbled = library("garbled.lib");
    const int line = garbled.cell("right_xor2_1").pin("X")->line;
    for (const std::string cell : {"left_nor2_8", "left_buf_1"}) {
        SCOPED_TRACE(cell);
        const std::string message = error_of([&] { find_counterpart(left(), cell, garbled); });
        EXPECT_TRUE(contains(message, garbled.path + ":" + std::to_string(line) + ":")) << message;
        EXPECT_TRUE(contains(message, "right_xor2_1 pin X function")) << message;
        EXPECT_TRUE(contains(message, "is not closed")) << message;
    }
}

// ---------------------------------------------------------------------------
// Kit description
// ---------------------------------------------------------------------------
Kit left_kit()
{
    Kit kit;
    kit.name = "left";
    kit.library = "tact_match_left";
    kit.source_file = "kits/left.toml";
    kit.counterpart_kit = "right";
    return kit;
}

KitCell stated(const std::string& name, const std::string& counterpart, const Ties& ties = {}, int line = 40)
{
    KitCell cell;
    cell.name = name;
    cell.counterpart = counterpart;
    if (counterpart.empty()) cell.no_counterpart = "the kit has no such cell";
    cell.ties = ties;
    cell.line = line;
    return cell;
}

TEST(CounterpartProblem, StatedCounterpartAndTiesThatAreFoundPass)
{
    const Kit kit = left_kit();
    const Counterpart scan = find_counterpart(left(), "left_sdfxtp_1", right());
    EXPECT_EQ(counterpart_problem(kit, stated("left_sdfxtp_1", "right_sdfrbpq_1", {{"RESET_B", true}}), scan, "right"),
              "");
    const Counterpart mux = find_counterpart(left(), "left_mux2i_2", right());
    EXPECT_EQ(counterpart_problem(kit, stated("left_mux2i_2", ""), mux, "right"), "");
}

TEST(CounterpartProblem, DifferentCounterpartNamesTheKitFile)
{
    const Counterpart found = find_counterpart(left(), "left_nor2_8", right());
    const std::string message =
        counterpart_problem(left_kit(), stated("left_nor2_8", "right_nor2_1", {}, 57), found, "right");
    EXPECT_TRUE(contains(message, "kits/left.toml:57:")) << message;
    EXPECT_TRUE(contains(message, "states counterpart right_nor2_1")) << message;
    EXPECT_TRUE(contains(message, "right_nor2_2")) << message;
}

TEST(CounterpartProblem, DifferentTiesFail)
{
    const Counterpart found = find_counterpart(left(), "left_sdfxtp_1", right());
    for (const Ties& ties : {Ties{}, Ties{{"RESET_B", false}}, Ties{{"RESET_B", true}, {"SCE", false}}}) {
        const std::string message =
            counterpart_problem(left_kit(), stated("left_sdfxtp_1", "right_sdfrbpq_1", ties), found, "right");
        EXPECT_TRUE(contains(message, "kits/left.toml:40:")) << message;
        EXPECT_TRUE(contains(message, "the match needs RESET_B=1")) << message;
    }
}

TEST(CounterpartProblem, NoCounterpartStatedWhereOneMatchesFails)
{
    const Counterpart found = find_counterpart(left(), "left_nor2_8", right());
    const std::string message = counterpart_problem(left_kit(), stated("left_nor2_8", ""), found, "right");
    EXPECT_TRUE(contains(message, "kits/left.toml:40:")) << message;
    EXPECT_TRUE(contains(message, "states no counterpart")) << message;
    EXPECT_TRUE(contains(message, "right_nor2_2")) << message;
}

TEST(CounterpartProblem, CounterpartStatedWhereNoneMatchesFails)
{
    const Counterpart found = find_counterpart(left(), "left_mux2i_2", right());
    const std::string message = counterpart_problem(left_kit(), stated("left_mux2i_2", "right_mux2_1"), found, "right");
    EXPECT_TRUE(contains(message, "kits/left.toml:40:")) << message;
    EXPECT_TRUE(contains(message, "no cell of right has its function")) << message;

    const std::string tied =
        counterpart_problem(left_kit(), stated("left_mux2i_2", "", {{"S", true}}), found, "right");
    EXPECT_TRUE(contains(tied, "states ties S=1 but has no counterpart")) << tied;
}

TEST(MatchCounterparts, EveryProblemIsNamedInOneError)
{
    const Kit kit = left_kit();
    Kit other;
    other.name = "right";
    other.library = "tact_match_right";
    const std::vector<KitCell> cells = {stated("left_nor2_8", "right_nor2_1", {}, 20),
                                        stated("left_sdfxtp_1", "right_sdfrbpq_1", {{"RESET_B", true}}, 25),
                                        stated("left_mux2i_2", "right_mux2_1", {}, 30)};
    const std::string message = error_of([&] { match_counterparts(kit, cells, left(), other, right()); });
    EXPECT_TRUE(contains(message, "kits/left.toml:20:")) << message;
    EXPECT_FALSE(contains(message, "kits/left.toml:25:")) << message;
    EXPECT_TRUE(contains(message, "kits/left.toml:30:")) << message;

    const std::vector<KitCell> right_cells = {stated("left_nor2_8", "right_nor2_2"),
                                              stated("left_sdfxtp_1", "right_sdfrbpq_1", {{"RESET_B", true}}),
                                              stated("left_mux2i_2", "")};
    const auto found = match_counterparts(kit, right_cells, left(), other, right());
    ASSERT_EQ(found.size(), 3u);
    EXPECT_EQ(found[1].name, "right_sdfrbpq_1");
    EXPECT_TRUE(found[2].name.empty());
}

TEST(LoadCounterpartKit, UnknownKitFailsNamingTheKitFile)
{
    const Kit own = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", "sky130hd");
    EXPECT_EQ(load_counterpart_kit(own).name, "sg13g2");

    Kit wrong = own;
    wrong.counterpart_kit = "nokit";
    const std::string message = error_of([&] { load_counterpart_kit(wrong); });
    EXPECT_TRUE(contains(message, own.source_file + ": counterpart_kit")) << message;
    EXPECT_TRUE(contains(message, "nokit")) << message;
}

// ---------------------------------------------------------------------------
// Shipped Liberty of both kits at the typical corners
// ---------------------------------------------------------------------------
struct Shipped {
    LibertyLibrary sky130, sg13g2;
};

// A missing PDK_ROOT fails the test rather than skipping it
const Shipped* shipped()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) return nullptr;
    static const Shipped libraries = {
        read_liberty(std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
        read_liberty(std::string(root) +
                     "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")};
    return &libraries;
}

struct Expected {
    std::string cell, counterpart;
    Ties ties;
};

void expect_counterparts(const LibertyLibrary& own, const LibertyLibrary& other, const std::vector<Expected>& table)
{
    for (const auto& row : table) {
        SCOPED_TRACE(row.cell);
        const Counterpart found = find_counterpart(own, row.cell, other);
        EXPECT_EQ(found.name, row.counterpart);
        EXPECT_EQ(found.ties, row.ties);
    }
}

TEST(ShippedKits, CounterpartsOfTheSky130Cells)
{
    const Shipped* kits = shipped();
    ASSERT_NE(kits, nullptr) << "PDK_ROOT is not set";
    expect_counterparts(kits->sky130, kits->sg13g2,
                        {{"sky130_fd_sc_hd__a221oi_1", "sg13g2_a221oi_1", {}},
                         {"sky130_fd_sc_hd__mux2i_2", "", {}},
                         {"sky130_fd_sc_hd__fa_1", "", {}},
                         {"sky130_fd_sc_hd__ebufn_4", "sg13g2_ebufn_4", {}},
                         {"sky130_fd_sc_hd__sdfxtp_1", "sg13g2_sdfrbpq_1", {{"RESET_B", true}}},
                         {"sky130_fd_sc_hd__nor2_8", "sg13g2_nor2_2", {}},
                         {"sky130_fd_sc_hd__inv_1", "sg13g2_inv_1", {}}});
}

TEST(ShippedKits, CounterpartsOfTheSg13g2Cells)
{
    // sdfrtp_1 has RESET_B itself, so it needs no tie and comes before sdfxtp_1.
    // nor2_2 is nearest sky130's nor2_2, not the nor2_8 that it is paired with.
    const Shipped* kits = shipped();
    ASSERT_NE(kits, nullptr) << "PDK_ROOT is not set";
    expect_counterparts(kits->sg13g2, kits->sky130,
                        {{"sg13g2_a221oi_1", "sky130_fd_sc_hd__a221oi_1", {}},
                         {"sg13g2_ebufn_4", "sky130_fd_sc_hd__ebufn_4", {}},
                         {"sg13g2_sdfrbpq_1", "sky130_fd_sc_hd__sdfrtp_1", {}},
                         {"sg13g2_nor2_2", "sky130_fd_sc_hd__nor2_2", {}},
                         {"sg13g2_inv_1", "sky130_fd_sc_hd__inv_1", {}}});

    // the pairs of the sky130 cells match in this direction too
    for (const auto& [cell, counterpart, ties] :
         std::vector<Expected>{{"sg13g2_sdfrbpq_1", "sky130_fd_sc_hd__sdfxtp_1", {{"RESET_B", true}}},
                               {"sg13g2_nor2_2", "sky130_fd_sc_hd__nor2_8", {}}}) {
        SCOPED_TRACE(cell);
        EXPECT_EQ(match_cells(kits->sg13g2.cell(cell), kits->sg13g2.path, kits->sky130.cell(counterpart),
                              kits->sky130.path),
                  ties);
    }
}

TEST(ShippedKits, PairsOfTheKitDescriptionsAreMatchedFromTheSky130Side)
{
    const Shipped* kits = shipped();
    ASSERT_NE(kits, nullptr) << "PDK_ROOT is not set";
    const Kit sky130 = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", "sky130hd");
    const Kit sg13g2 = load_kit_by_name(std::string(TACT_SOURCE_DIR) + "/kits", "sg13g2");
    auto entry = [&](const std::string& name) {
        for (const auto& cell : sg13g2.cells)
            if (cell.name == name) return cell;
        ADD_FAILURE() << name << " is not in " << sg13g2.source_file;
        return KitCell{};
    };

    const Counterpart nor = pair_counterpart(kits->sg13g2, entry("sg13g2_nor2_2"), kits->sky130, sky130);
    EXPECT_EQ(nor.name, "sky130_fd_sc_hd__nor2_8");
    EXPECT_EQ(nor.matched_from, "sky130_fd_sc_hd__nor2_8");
    EXPECT_EQ(match_text(nor, "sky130_fd_sc_hd"), "same function, matched from sky130_fd_sc_hd__nor2_8");
    EXPECT_TRUE(counterpart_problem(sg13g2, entry("sg13g2_nor2_2"), nor, sky130.library).empty());

    const Counterpart flip_flop = pair_counterpart(kits->sg13g2, entry("sg13g2_sdfrbpq_1"), kits->sky130, sky130);
    EXPECT_EQ(flip_flop.name, "sky130_fd_sc_hd__sdfxtp_1");
    EXPECT_EQ(flip_flop.ties, (Ties{{"RESET_B", true}}));

    // a counterpart that does not name the cell back leaves the nearest match
    Kit unpaired = sky130;
    for (auto& cell : unpaired.cells) cell.counterpart = cell.counterpart.empty() ? "" : "sg13g2_inv_1";
    const Counterpart nearest = pair_counterpart(kits->sg13g2, entry("sg13g2_nor2_2"), kits->sky130, unpaired);
    EXPECT_EQ(nearest.name, "sky130_fd_sc_hd__nor2_2");
    EXPECT_TRUE(nearest.matched_from.empty());
    EXPECT_FALSE(counterpart_problem(sg13g2, entry("sg13g2_nor2_2"), nearest, sky130.library).empty());
}

TEST(ShippedKits, EveryCellIsMatchedOrRefusedForItsOwnReason)
{
    const Shipped* kits = shipped();
    ASSERT_NE(kits, nullptr) << "PDK_ROOT is not set";
    int refused = 0;
    for (const auto& [own, other] : {std::pair{&kits->sky130, &kits->sg13g2}, std::pair{&kits->sg13g2, &kits->sky130}})
        for (const auto& [name, cell] : own->cells) {
            try {
                find_counterpart(*own, name, *other);
            } catch (const MatchError& error) {
                EXPECT_TRUE(contains(error.what(), name + " cannot be matched by function")) << error.what();
                ++refused;
            }
        }

    // latches, clock gates, fillers, decaps, diodes, antennas and sighold
    EXPECT_GT(refused, 0);
}

}  // namespace
}  // namespace tact

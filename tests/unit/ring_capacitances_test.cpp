// ---------------------------------------------------------------------------
// ring_capacitances_test.cpp
// Choice of TACT's Liberty for the ring cells
// ---------------------------------------------------------------------------
#include <filesystem>
#include <fstream>

#include <gtest/gtest.h>

#include "engine/kit.h"
#include "ring/correlate.h"
#include "scratch.h"

namespace fs = std::filesystem;
using namespace tact;

namespace {

// Small library with one input pin per cell, enough for the reader
void write_library(const fs::path& path, const std::vector<std::string>& cells)
{
    fs::create_directories(path.parent_path());
    std::ofstream out(path);
    out << "library (tact_ring_choice) {\n"
           "  capacitive_load_unit (1, pf);\n"
           "  input_threshold_pct_fall : 50;\n  input_threshold_pct_rise : 50;\n"
           "  output_threshold_pct_fall : 50;\n  output_threshold_pct_rise : 50;\n"
           "  slew_lower_threshold_pct_fall : 20;\n  slew_lower_threshold_pct_rise : 20;\n"
           "  slew_upper_threshold_pct_fall : 80;\n  slew_upper_threshold_pct_rise : 80;\n"
           "  nom_process : 1;\n  nom_temperature : 25;\n  nom_voltage : 1.8;\n";
    for (const auto& cell : cells)
        out << "  cell (" << cell << ") {\n    area : 1;\n    pin (A) {\n      direction : input;\n"
            << "      capacitance : 0.002;\n    }\n  }\n";
    out << "}\n";
}

struct RingLibraryChoice : ::testing::Test {
    Scratch build{"tact_ring_choice"};
    AuditPaths paths;
    Kit kit;
    const KitCorner* corner = nullptr;
    std::vector<std::string> ring_cells;

    void SetUp() override
    {
        paths.root = TACT_SOURCE_DIR;
        paths.build = build.path();
        kit = load_kit_by_name(paths.kits().string(), "sky130hd");
        corner = &kit.corner("tt_025C_1v80");
        for (const auto& ring : kit.rings) ring_cells.push_back(ring.cell);
    }
};

}  // namespace

TEST_F(RingLibraryChoice, WrittenLibraryWithEveryRingCell)
{
    write_library(paths.library(kit.name, corner->name), ring_cells);
    write_library(paths.candidate(kit.name, corner->name), ring_cells);
    const RingCapacitances chosen = ring_capacitances(paths, kit, *corner);
    EXPECT_FALSE(chosen.candidate);
    EXPECT_EQ(chosen.path, fs::absolute(paths.library(kit.name, corner->name)).string());
}

TEST_F(RingLibraryChoice, CandidateWhereTheWrittenLibraryLacksARingCell)
{
    write_library(paths.library(kit.name, corner->name), {ring_cells.front()});
    write_library(paths.candidate(kit.name, corner->name), ring_cells);
    const RingCapacitances chosen = ring_capacitances(paths, kit, *corner);
    EXPECT_TRUE(chosen.candidate);
    EXPECT_EQ(chosen.path, fs::absolute(paths.candidate(kit.name, corner->name)).string());
}

TEST_F(RingLibraryChoice, CandidateOfACornerLeftOut)
{
    write_library(paths.candidate(kit.name, corner->name), ring_cells);
    EXPECT_TRUE(ring_capacitances(paths, kit, *corner).candidate);
}

TEST_F(RingLibraryChoice, CornerNotAuditedFails)
{
    EXPECT_THROW(ring_capacitances(paths, kit, *corner), std::runtime_error);
}

TEST_F(RingLibraryChoice, CandidateWithoutARingCellFails)
{
    write_library(paths.candidate(kit.name, corner->name), {ring_cells.back()});
    try {
        ring_capacitances(paths, kit, *corner);
        FAIL() << "a candidate without a ring cell was taken";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("lacks a ring cell"), std::string::npos) << error.what();
    }
}

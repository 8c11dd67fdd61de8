// ---------------------------------------------------------------------------
// lef_test.cpp
// MACRO SIZE reader on hand-written and kit LEFs
// ---------------------------------------------------------------------------
#include "liberty/lef.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

namespace tact {
namespace {

std::string case_path(const std::string& name)
{
    return std::string(TACT_CASES_DIR) + "/liberty/" + name;
}

std::string error_of(const std::string& path, const std::string& cell = "")
{
    try {
        if (cell.empty())
            read_lef_sizes(path);
        else
            lef_area(path, cell);
    } catch (const LefError& error) {
        return error.what();
    }
    ADD_FAILURE() << path << " was accepted";
    return "";
}

TEST(Lef, ReadsMacroSizes)
{
    const auto sizes = read_lef_sizes(case_path("small.lef"));

    // The SITE size and the MACRO inside PROPERTYDEFINITIONS are not macros
    ASSERT_EQ(sizes.size(), 2u);
    EXPECT_DOUBLE_EQ(sizes.at("small_nor2").first, 1.44);
    EXPECT_DOUBLE_EQ(sizes.at("small_nor2").second, 3.78);
    EXPECT_DOUBLE_EQ(sizes.at("small_sdff").first, 9.2);
    EXPECT_DOUBLE_EQ(sizes.at("small_sdff").second, 2.72);
}

TEST(Lef, Area)
{
    EXPECT_DOUBLE_EQ(lef_area(case_path("small.lef"), "small_nor2"), 1.44 * 3.78);
    EXPECT_DOUBLE_EQ(lef_area(case_path("small.lef"), "small_sdff"), 9.2 * 2.72);
}

TEST(Lef, AbsentMacroNamesFile)
{
    const std::string message = error_of(case_path("small.lef"), "nokit_inv");
    EXPECT_NE(message.find("small.lef"), std::string::npos) << message;
    EXPECT_NE(message.find("nokit_inv"), std::string::npos) << message;
}

TEST(Lef, SiteWithoutNameAtTheEndFails)
{
    const std::string message = error_of(case_path("unnamed_site.lef"));
    EXPECT_NE(message.find("unnamed_site.lef"), std::string::npos) << message;
    EXPECT_NE(message.find("SITE has no name"), std::string::npos) << message;
    EXPECT_NE(message.find("unnamed_site.lef:9:"), std::string::npos) << message;
}

TEST(Lef, MacroWithoutSizeFails)
{
    const std::string message = error_of(case_path("no_size.lef"));
    EXPECT_NE(message.find("no_size.lef:3:"), std::string::npos) << message;
}

TEST(Lef, GarbledSizeFails)
{
    const std::string message = error_of(case_path("bad_size.lef"));
    EXPECT_NE(message.find("bad_size.lef:5:"), std::string::npos) << message;
}

TEST(Lef, UnclosedMacroFails)
{
    const std::string message = error_of(case_path("unclosed_macro.lef"));
    EXPECT_NE(message.find("unclosed_macro.lef:3:"), std::string::npos) << message;
}

TEST(Lef, MissingFileFails)
{
    const std::string message = error_of(case_path("nokit.lef"));
    EXPECT_NE(message.find("nokit.lef"), std::string::npos) << message;
}

TEST(Lef, KitLefs)
{
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";

    const std::string sky130 = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
    const std::string sg13g2 = std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";

    // Sizes as the kit LEFs give them
    const auto sky130_sizes = read_lef_sizes(sky130);
    EXPECT_EQ(sky130_sizes.size(), 437u);
    EXPECT_DOUBLE_EQ(sky130_sizes.at("sky130_fd_sc_hd__nor2_8").first, 7.36);
    EXPECT_DOUBLE_EQ(sky130_sizes.at("sky130_fd_sc_hd__nor2_8").second, 2.72);
    EXPECT_NEAR(lef_area(sky130, "sky130_fd_sc_hd__nor2_8"), 20.0192, 1e-9);

    const auto sg13g2_sizes = read_lef_sizes(sg13g2);
    EXPECT_EQ(sg13g2_sizes.size(), 84u);
    EXPECT_DOUBLE_EQ(sg13g2_sizes.at("sg13g2_nor2_2").first, 2.88);
    EXPECT_DOUBLE_EQ(sg13g2_sizes.at("sg13g2_nor2_2").second, 3.78);
    EXPECT_NEAR(lef_area(sg13g2, "sg13g2_nor2_2"), 10.8864, 1e-9);
}

}  // namespace
}  // namespace tact

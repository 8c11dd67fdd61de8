// ---------------------------------------------------------------------------
// models_test.cpp
// Model library sections written out for a deck
// ---------------------------------------------------------------------------
#include "engine/models.h"

#include <cstdlib>
#include <filesystem>
#include <string>

#include <gtest/gtest.h>

#include "batch_run.h"
#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

const fs::path cases = fs::path(TACT_CASES_DIR) / "models";

std::string case_path(const std::string& name) { return (cases / name).lexically_normal().string(); }

// Message of the error that model_section throws, empty where it throws none
std::string error_of(const std::string& library, const std::string& section)
{
    try {
        model_section(library, section);
    } catch (const ModelLibraryError& error) {
        return error.what();
    }
    return {};
}

// ---------------------------------------------------------------------------
// Written sections
// ---------------------------------------------------------------------------
TEST(ModelSection, TypicalSectionWithItsNestedCall)
{
    const std::string library = case_path("library.lib");
    const std::string expected = "* section typical of " + library + "\n" +
                                 ".param corner_scale = 1.0\n"
                                 "+ corner_shift = 0.0\n"
                                 ".include \"" + case_path("cards/nmos.spice") + "\"\n" +
                                 ".include \"" + case_path("cards/pmos.spice") + "\"\n" +
                                 "* section common of " + case_path("extra.lib") + "\n" +
                                 ".param common_level = 3\n";
    EXPECT_EQ(model_section(library, "typical"), expected);
}

TEST(ModelSection, OtherSectionOfTheSameLibrary)
{
    const std::string library = case_path("library.lib");
    const std::string expected = "* section slow of " + library + "\n" +
                                 ".param corner_scale = 0.9\n"
                                 ".include \"" + case_path("cards/nmos.spice") + "\"\n";
    EXPECT_EQ(model_section(library, "slow"), expected);
}

TEST(ModelSection, SectionNamesIgnoreCase)
{
    const std::string library = case_path("library.lib");
    const std::string upper = model_section(library, "TYPICAL");
    const std::string plain = model_section(library, "typical");
    EXPECT_EQ(upper.substr(upper.find('\n')), plain.substr(plain.find('\n')));
}

// ---------------------------------------------------------------------------
// Bad libraries
// ---------------------------------------------------------------------------
TEST(ModelSection, MissingSectionFails)
{
    EXPECT_EQ(error_of(case_path("library.lib"), "fast"), case_path("library.lib") + ": no section fast");
}

TEST(ModelSection, MissingLibraryFails)
{
    EXPECT_NE(error_of(case_path("none.lib"), "typical").find("none.lib: cannot read model library"),
              std::string::npos);
}

TEST(ModelSection, SectionWithoutEndFailsAtItsLine)
{
    EXPECT_EQ(error_of(case_path("unclosed.lib"), "typical"),
              case_path("unclosed.lib") + ":2: section typical has no .endl");
}

TEST(ModelSection, MissingIncludedFileFailsAtItsLine)
{
    const std::string message = error_of(case_path("missing_card.lib"), "typical");
    EXPECT_EQ(message.rfind(case_path("missing_card.lib") + ":3: ", 0), 0u) << message;
    EXPECT_NE(message.find("cards/none.spice does not exist"), std::string::npos) << message;
}

TEST(ModelSection, CallWithoutFileAndSectionFails)
{
    EXPECT_EQ(error_of(case_path("bare_call.lib"), "typical"),
              case_path("bare_call.lib") + ":3: .lib call without a file and a section");
}

TEST(ModelSection, SelfCallFailsInsteadOfLooping)
{
    EXPECT_NE(error_of(case_path("looped.lib"), "typical").find("nested deeper than 8"), std::string::npos);
}

// ---------------------------------------------------------------------------
// Against ngspice's own .lib
// ---------------------------------------------------------------------------
// The sky130 inverter's delays with the section written out equal those
// with .lib, to the last printed digit.
TEST(ModelSectionNgspice, Sky130TypicalSectionGivesTheDelaysOfLib)
{
    const std::string library =
        std::string(std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "/opt/pdk") +
        "/sky130A/libs.tech/combined/sky130.lib.spice";
    const std::string circuit =
        "xfirst a y 0 0 vdd vdd stage\n"
        "xsecond y z 0 0 vdd vdd stage\n"
        ".subckt stage a y vgnd vnb vpb vpwr\n"
        "xn y a vgnd vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
        "xp y a vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
        ".ends\n"
        "vdd vdd 0 1.8\n"
        "va a 0 pulse(0 1.8 10p 20p 20p 200p 500p)\n"
        ".control\n"
        "tran 1p 300p\n"
        "meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n"
        "meas tran rise_delay trig v(y) val=0.9 fall=1 targ v(z) val=0.9 rise=1\n"
        ".endc\n"
        ".end\n";
    const Scratch scratch("tact_models");
    const std::string by_lib = run_batch(scratch.path(), "by_lib",
                                         "* inverters, models by .lib\n.lib \"" + library + "\" tt\n" + circuit);
    const std::string written = run_batch(scratch.path(), "written",
                                          "* inverters, section written out\n" + model_section(library, "tt") +
                                              circuit);
    for (const char* name : {"fall_delay", "rise_delay"}) {
        EXPECT_EQ(meas_value(written, name), meas_value(by_lib, name)) << name;
        EXPECT_GT(meas_value(written, name), 1e-12) << name;
    }
    EXPECT_NE(meas_value(written, "fall_delay"), meas_value(written, "rise_delay"));
}

}  // namespace
}  // namespace tact

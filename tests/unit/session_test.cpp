// ---------------------------------------------------------------------------
// session_test.cpp
// Thread count of a session's ngspice run
// ---------------------------------------------------------------------------
#include "engine/session.h"

#include <cstdio>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/format.h>

#include <gtest/gtest.h>

#include "child_process.h"
#include "engine/kit.h"
#include "engine/netlist.h"
#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

const std::string kit_path = std::string(TACT_SOURCE_DIR) + "/kits/sg13g2.toml";
const std::string typical  = "typ_1p20V_25C";

int thread_count()
{
    int count = 0;
    for (const auto& entry : fs::directory_iterator("/proc/self/task")) {
        (void)entry;
        ++count;
    }
    if (count == 0) throw std::runtime_error("/proc/self/task lists no threads");
    return count;
}

// Driver inverter on a 2 fF load. The PSP model loads its devices in an
// OpenMP loop, so the transient starts the thread pool if ngspice asks for one.
std::vector<std::string> driver_deck(const Kit& kit, const Subckt& driver)
{
    std::string instance = "xdriver";
    for (const auto& port : driver.ports) {
        if (port == kit.driver_input) instance += " in";
        else if (port == kit.driver_output) instance += " out";
        else instance += " " + kit.supplies.at(port);
    }
    return {"* session thread check",
            ".temp 25",
            fmt::format(".lib \"{}\" {}", kit.models, kit.corner(typical).section),
            fmt::format(".include \"{}\"", driver.path),
            "vsupply vdd 0 1.2",
            "vin in 0 pwl(0 0 50p 0 100p 1.2)",
            instance + " " + kit.driver_cell,
            "cload out 0 2f",
            ".save v(in) v(out)",
            ".end"};
}

// ---------------------------------------------------------------------------
// Threads
// ---------------------------------------------------------------------------
TEST(Session, TransientRunsOnOneThread)
{
    const Kit kit = load_kit(kit_path);
    ASSERT_FALSE(kit.osdi.empty()) << "sg13g2 must load its PSP model through OSDI";

    const Scratch scratch("tact_session");
    const fs::path& folder = scratch.path();
    fs::create_directories(folder / "run");
    const Subckt driver =
        prepare_netlists(kit, {kit.driver_cell}, (folder / "netlist").string(), TACT_SOURCE_DIR).at(kit.driver_cell);

    auto [status, report] = simulate_in_child(
        [&](Session& session) {
            for (const auto& library : kit.osdi) session.command("osdi " + library);
            session.load_circuit(driver_deck(kit, driver));
            const Transient run = session.transient(1e-12, 300e-12, 1e-12);
            return fmt::format("{} {}", thread_count(), run.time.size());
        },
        folder / "run");

    ASSERT_EQ(status, 0) << report;
    int threads = 0;
    size_t points = 0;
    ASSERT_EQ(std::sscanf(report.c_str(), "%d %zu", &threads, &points), 2) << report;
    EXPECT_GT(points, 100u);
    EXPECT_EQ(threads, 1);
}

TEST(Session, ErrorLinesAreToldFromWarnings)
{
    for (const std::string line : {"stderr Error: no such vector vhold_q#branch", "stderr Error on line 12",
                                   "stderr Warning: timestep too small", "stderr simulation aborted",
                                   "stderr unknown subckt: xdut", "stdout Error: circuit not parsed"})
        EXPECT_TRUE(is_error_line(line)) << line;

    // model notes and gmin stepping reach stderr without failing the run
    for (const std::string line : {"stderr Warning: Eta0 is negative", "stderr Note: Starting gmin stepping",
                                   "stdout Transient analysis completed"})
        EXPECT_FALSE(is_error_line(line)) << line;
}

}  // namespace
}  // namespace tact

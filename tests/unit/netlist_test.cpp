// ---------------------------------------------------------------------------
// netlist_test.cpp
// Subckt reading and netlist preparation for both kits
// ---------------------------------------------------------------------------
#include "engine/netlist.h"

#include <algorithm>
#include <csignal>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <gtest/gtest.h>

#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

const std::string kits_dir = std::string(TACT_SOURCE_DIR) + "/kits";
const std::string cases_dir = std::string(TACT_CASES_DIR) + "/netlist";

bool has_port(const Subckt& subckt, const std::string& port)
{
    return std::find(subckt.ports.begin(), subckt.ports.end(), port) != subckt.ports.end();
}

std::string netlist_error(const std::function<void()>& action)
{
    try {
        action();
    } catch (const NetlistError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no NetlistError";
    return "";
}

// Entries of /proc/self/fd, the iterator's own descriptor included
std::size_t open_descriptors()
{
    std::size_t count = 0;
    for ([[maybe_unused]] const auto& entry : fs::directory_iterator("/proc/self/fd")) ++count;
    return count;
}

class NetlistPrepare : public ::testing::Test {
protected:
    const Scratch scratch{"tact_netlist"};
    const fs::path out_dir = scratch.path();
};

// ---------------------------------------------------------------------------
// read_subckt
// ---------------------------------------------------------------------------
TEST(ReadSubckt, JoinsContinuationLines)
{
    const std::string path = cases_dir + "/continuation.spice";
    const Subckt nand2 = read_subckt(path, "test_nand2");
    EXPECT_EQ(nand2.name, "test_nand2");
    EXPECT_EQ(nand2.path, path);
    EXPECT_EQ(nand2.ports, (std::vector<std::string>{"Y", "A", "B", "VDD", "VSS"}));

    const Subckt buffer = read_subckt(path, "test_buf");
    EXPECT_EQ(buffer.ports, (std::vector<std::string>{"A", "X", "VDD", "VSS"}));
}

TEST(ReadSubckt, MissingCellFails)
{
    const std::string path = cases_dir + "/continuation.spice";
    std::string message = netlist_error([&] { read_subckt(path, "test_nor2"); });
    EXPECT_NE(message.find(path), std::string::npos) << message;
    EXPECT_NE(message.find("test_nor2"), std::string::npos) << message;
}

TEST(ReadSubckt, MissingEndsFails)
{
    const std::string path = cases_dir + "/no_ends.spice";
    std::string message = netlist_error([&] { read_subckt(path, "test_inv"); });
    EXPECT_NE(message.find(path + ":6:"), std::string::npos) << message;
    EXPECT_NE(message.find(".ends"), std::string::npos) << message;
}

TEST(ReadSubckt, NestedSubcktFails)
{
    const std::string path = cases_dir + "/nested.spice";
    std::string message = netlist_error([&] { read_subckt(path, "test_inv"); });
    EXPECT_NE(message.find(path + ":6:"), std::string::npos) << message;
}

TEST(ReadSubckt, MissingFileFails)
{
    const std::string path = cases_dir + "/absent.spice";
    std::string message = netlist_error([&] { read_subckt(path, "test_inv"); });
    EXPECT_NE(message.find(path), std::string::npos) << message;
}

// ---------------------------------------------------------------------------
// prepare_netlists
// ---------------------------------------------------------------------------
TEST_F(NetlistPrepare, Sg13g2FromKitSpice)
{
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    const auto netlists = prepare_netlists(kit, {"sg13g2_inv_1"}, out_dir.string(), TACT_SOURCE_DIR);

    ASSERT_EQ(netlists.count("sg13g2_inv_1"), 1u);
    const Subckt& inverter = netlists.at("sg13g2_inv_1");
    EXPECT_EQ(fs::path(inverter.path), out_dir / "sg13g2" / "sg13g2_inv_1.spice");
    for (const std::string port : {"A", "Y", "VDD", "VSS"}) EXPECT_TRUE(has_port(inverter, port)) << port;
    EXPECT_EQ(inverter.ports.size(), 4u);
}

TEST_F(NetlistPrepare, Sg13g2MissingCellFails)
{
    const Kit kit = load_kit_by_name(kits_dir, "sg13g2");
    std::string message =
        netlist_error([&] { prepare_netlists(kit, {"sg13g2_nokit_1"}, out_dir.string(), TACT_SOURCE_DIR); });
    EXPECT_NE(message.find("sg13g2_stdcell.spice"), std::string::npos) << message;
    EXPECT_NE(message.find("sg13g2_nokit_1"), std::string::npos) << message;
}

TEST_F(NetlistPrepare, Sky130ThroughMagic)
{
    const Kit kit = load_kit_by_name(kits_dir, "sky130hd");
    const std::string cell = "sky130_fd_sc_hd__inv_1";
    const auto netlists = prepare_netlists(kit, {cell}, out_dir.string(), TACT_SOURCE_DIR);

    ASSERT_EQ(netlists.count(cell), 1u);
    const Subckt& inverter = netlists.at(cell);
    for (const std::string port : {"A", "Y", "VPWR", "VGND", "VPB", "VNB"})
        EXPECT_TRUE(has_port(inverter, port)) << port;
    EXPECT_TRUE(fs::exists(out_dir / "sky130hd" / "magic.log"));

    std::ifstream in(inverter.path);
    int capacitors = 0;
    for (std::string line; std::getline(in, line);)
        if (!line.empty() && line[0] == 'C') ++capacitors;
    EXPECT_GT(capacitors, 0);

    // An up-to-date netlist is not extracted again
    const auto stamp = fs::last_write_time(inverter.path);
    prepare_netlists(kit, {cell}, out_dir.string(), TACT_SOURCE_DIR);
    EXPECT_EQ(fs::last_write_time(inverter.path), stamp);
}

TEST_F(NetlistPrepare, MagicRunLeavesNoDescriptorOpen)
{
    const Kit kit = load_kit_by_name(kits_dir, "sky130hd");
    const std::size_t before = open_descriptors();
    prepare_netlists(kit, {"sky130_fd_sc_hd__inv_1"}, out_dir.string(), TACT_SOURCE_DIR);
    ASSERT_TRUE(fs::exists(out_dir / "sky130hd" / "magic.log")) << "Magic did not run";
    EXPECT_EQ(open_descriptors(), before);
}

TEST_F(NetlistPrepare, Sky130MissingCellNamesLog)
{
    const Kit kit = load_kit_by_name(kits_dir, "sky130hd");
    std::string message = netlist_error(
        [&] { prepare_netlists(kit, {"sky130_fd_sc_hd__nokit_1"}, out_dir.string(), TACT_SOURCE_DIR); });
    EXPECT_NE(message.find("magic.log"), std::string::npos) << message;
    EXPECT_NE(message.find("sky130_fd_sc_hd__nokit_1"), std::string::npos) << message;
}

TEST_F(NetlistPrepare, MissingScriptFails)
{
    const Kit kit = load_kit_by_name(kits_dir, "sky130hd");
    std::string message = netlist_error(
        [&] { prepare_netlists(kit, {"sky130_fd_sc_hd__inv_1"}, out_dir.string(), out_dir.string()); });
    EXPECT_NE(message.find("extract.tcl"), std::string::npos) << message;
}

// ---------------------------------------------------------------------------
// Capacitor order
// ---------------------------------------------------------------------------
std::string text_of(const fs::path& path)
{
    std::ifstream in(path, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

// The file's own lines, from the .subckt card on
std::string body_of(const fs::path& path)
{
    const std::string text = text_of(path);
    return text.substr(text.find(".subckt"));
}

std::vector<std::string> names_in(const fs::path& folder)
{
    std::vector<std::string> names;
    for (const auto& entry : fs::directory_iterator(folder)) names.push_back(entry.path().filename().string());
    std::sort(names.begin(), names.end());
    return names;
}

TEST(SortCapacitors, TwoOrdersGiveOneNetlist)
{
    const Scratch scratch("tact_capacitors");
    const fs::path& folder = scratch.path();
    const fs::perms mode = fs::perms::owner_read | fs::perms::owner_write | fs::perms::group_read |
                           fs::perms::others_read;
    for (const char* name : {"capacitors_first.spice", "capacitors_second.spice"}) {
        fs::copy_file(cases_dir + "/" + name, folder / name);
        fs::permissions(folder / name, mode);
        sort_capacitors((folder / name).string());
        EXPECT_EQ(fs::status(folder / name).permissions(), mode) << name;
    }

    // no temporary file left beside the netlists
    EXPECT_EQ(names_in(folder), (std::vector<std::string>{"capacitors_first.spice", "capacitors_second.spice"}));

    const std::string first = body_of(folder / "capacitors_first.spice");
    EXPECT_EQ(first, body_of(folder / "capacitors_second.spice"));

    // devices stay in place, capacitors sorted by nodes and numbered again, continuation kept
    EXPECT_EQ(first, ".subckt test_inv A Y VPWR VGND\n"
                     "X0 Y A VGND VGND nshort w=0.65 l=0.15\n"
                     "X1 Y A VPWR VPWR pshort w=1 l=0.15\n"
                     "C0 A VGND 0.01932f\n"
                     "+ m=1\n"
                     "C1 A Y 0.21754f\n"
                     "C2 VGND Y 0\n"
                     "C3 VPWR Y 0.10278f\n"
                     ".ends\n");
}

TEST(SortCapacitors, CardWithoutValueNamesItsLineAndKeepsTheFile)
{
    const Scratch scratch("tact_capacitors");
    const fs::path file = scratch.path() / "capacitors_garbled.spice";
    fs::copy_file(cases_dir + "/capacitors_garbled.spice", file);
    const std::string before = text_of(file);
    try {
        sort_capacitors(file.string());
        ADD_FAILURE() << "a capacitor card without a value was sorted";
    } catch (const NetlistError& error) {
        EXPECT_NE(std::string(error.what()).find("capacitors_garbled.spice:7"), std::string::npos) << error.what();
    }
    EXPECT_EQ(text_of(file), before);
}

// Sorts file in a forked child whose file size limit is half the netlist, and
// returns the NetlistError text or what happened instead. The limit holds for
// root as well, unlike permission bits. SIGXFSZ is ignored, so a write past
// the limit fails with EFBIG instead of ending the child.
std::string sort_with_size_limit(const fs::path& file)
{
    const rlim_t limit = fs::file_size(file) / 2;
    int channel[2];
    if (::pipe(channel) != 0) return "pipe failed";
    std::fflush(nullptr);

    const pid_t pid = ::fork();
    if (pid < 0) return "fork failed";
    if (pid == 0) {
        ::close(channel[0]);
        std::string report = "sorted without an error";
        const rlimit size_limit{limit, limit};
        if (std::signal(SIGXFSZ, SIG_IGN) == SIG_ERR || ::setrlimit(RLIMIT_FSIZE, &size_limit) != 0) {
            report = "cannot set the file size limit";
        } else {
            try {
                sort_capacitors(file.string());
            } catch (const NetlistError& error) {
                report = error.what();
            } catch (const std::exception& error) {
                report = std::string("other exception: ") + error.what();
            }
        }

        // A pipe is not a regular file, so the limit does not apply here
        const char* data = report.data();
        std::size_t left = report.size();
        while (left > 0) {
            const ssize_t written = ::write(channel[1], data, left);
            if (written <= 0) break;
            data += written;
            left -= static_cast<std::size_t>(written);
        }
        ::close(channel[1]);
        ::_exit(0);
    }

    ::close(channel[1]);
    std::string report;
    char buffer[4096];
    ssize_t count = 0;
    while ((count = ::read(channel[0], buffer, sizeof buffer)) > 0)
        report.append(buffer, static_cast<std::size_t>(count));
    ::close(channel[0]);

    int status = 0;
    if (::waitpid(pid, &status, 0) != pid) return "waitpid failed";
    if (!WIFEXITED(status)) return "child ended by signal " + std::to_string(WTERMSIG(status));
    return report;
}

TEST(SortCapacitors, FailedWriteKeepsTheOldNetlist)
{
    const Scratch scratch("tact_capacitors");
    const fs::path file = scratch.path() / "capacitors_first.spice";
    fs::copy_file(cases_dir + "/capacitors_first.spice", file);
    const std::string before = text_of(file);

    const std::string message = sort_with_size_limit(file);
    EXPECT_NE(message.find(file.string() + ": cannot write"), std::string::npos) << message;

    EXPECT_EQ(text_of(file), before);
    EXPECT_EQ(names_in(scratch.path()), std::vector<std::string>{"capacitors_first.spice"});
}

} // namespace
} // namespace tact

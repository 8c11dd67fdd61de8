// ---------------------------------------------------------------------------
// cache_test.cpp
// Cache key, model tree digest and record store tests
// ---------------------------------------------------------------------------
#include "engine/cache.h"

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <optional>
#include <string>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "scratch.h"

namespace tact {
namespace {

namespace fs = std::filesystem;

const std::string cases_dir = std::string(TACT_CASES_DIR) + "/cache";
const std::string stored_key = "0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef";

template <typename Call>
void expect_cache_error(Call&& call, const std::string& part)
{
    try {
        call();
        ADD_FAILURE() << "no error, expected one mentioning '" << part << "'";
    } catch (const CacheError& error) {
        EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
}

bool is_hex_digest(const std::string& text)
{
    if (text.size() != 64) return false;
    return text.find_first_not_of("0123456789abcdef") == std::string::npos;
}

void write_file(const fs::path& path, const std::string& text)
{
    std::ofstream out(path, std::ios::binary);
    out << text;
    ASSERT_TRUE(out.good()) << path;
}

std::string read_file(const fs::path& path)
{
    std::ifstream in(path, std::ios::binary);
    return std::string((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
}

Record sample_record()
{
    Record r;
    r.kit            = "sg13g2_stdcell";
    r.corner         = "typ_1p20V_25C";
    r.cell           = "sg13g2_nand2_1";
    r.pin            = "B";
    r.state          = "A=1";
    r.edge           = Edge::Fall;
    r.state_class    = StateClass::Sensitizing;
    r.driver_delay   = 31.5e-12;
    r.verified       = true;
    r.verify_message = "Y crossed 50 % at 171.4 ps";

    r.windows.t_start     = 100e-12;
    r.windows.v_start     = 1.2;
    r.windows.t_threshold = 139e-12;
    r.windows.v_threshold = 0.6;
    r.windows.t_lower     = 166e-12;
    r.windows.t_upper     = 118e-12;
    r.windows.q_delay     = -2.71e-15;
    r.windows.q_slew      = -3.35e-15;
    r.windows.c_delay     = 4.52e-15;
    r.windows.c_slew      = 4.65e-15;
    r.windows.direction   = -1;

    OutputCheck output;
    output.pin           = "Y";
    output.role          = OutputRole::Switches;
    output.crossed       = true;
    output.t_cross       = 171.4e-12;
    output.max_deviation = 1.0;
    output.end_offset    = -1.0;
    r.outputs.push_back(output);
    return r;
}

CacheInputs sample_inputs()
{
    CacheInputs inputs;
    inputs.deck            = "* harness\n.temp 25\nXdut a b y vdd vss sg13g2_nand2_1\n.end";
    inputs.commands        = {"alter vside_a dc = 1.2", "alter @vdrive[pwl] = [ 0 0 100p 0 130p 1.2 ]",
                              "tran 1p 2n 0 1p"};
    inputs.state           = R"({"class":"sensitizing","edge":"fall","sides":{"A":true}})";
    inputs.file_digests    = {sha256_hex("model tree"), sha256_hex("cell netlist"), sha256_hex("driver netlist")};
    inputs.ngspice_version = "ngspice-44";
    inputs.source_digest   = sha256_hex("sources");
    return inputs;
}

// ---------------------------------------------------------------------------
// Digests
// ---------------------------------------------------------------------------
TEST(Digest, KnownVectors)
{
    EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(Digest, FileDigestHashesContents)
{
    const Scratch folder("tact_cache");
    const fs::path first = folder.path() / "first.spice";
    const fs::path second = folder.path() / "second.spice";
    write_file(first, ".subckt inv a y\n.ends\n");
    write_file(second, ".subckt inv a y\n.ends\n");

    EXPECT_EQ(file_digest(first.string()), sha256_hex(".subckt inv a y\n.ends\n"));
    EXPECT_EQ(file_digest(first.string()), file_digest(second.string()));
}

TEST(Digest, FileDigestOfMissingFileFails)
{
    const std::string path = cases_dir + "/absent.spice";
    expect_cache_error([&] { file_digest(path); }, path);
}

TEST(Digest, FileDigestOfFolderFails)
{
    expect_cache_error([&] { file_digest(cases_dir); }, cases_dir);
}

TEST(Digest, MeasurementSourceDigestIsHex)
{
    EXPECT_TRUE(is_hex_digest(measurement_source_digest())) << measurement_source_digest();
}

// ---------------------------------------------------------------------------
// Model tree
// ---------------------------------------------------------------------------
TEST(ModelTree, FollowsIncludeAndLibOnceEach)
{
    const std::string tree = cases_dir + "/tree";
    std::string expected;
    for (const char* file : {"top.lib", "corner/typical.spice", "devices.spice", "fast.lib"})
        expected += file_digest(tree + "/" + file);

    EXPECT_EQ(model_tree_digest(tree + "/top.lib"), sha256_hex(expected));
}

TEST(ModelTree, SameContentsUnderAnotherRootGiveSameDigest)
{
    const Scratch folder("tact_cache");
    fs::copy(cases_dir + "/tree", folder.path() / "tree", fs::copy_options::recursive);

    EXPECT_EQ(model_tree_digest((folder.path() / "tree/top.lib").string()),
              model_tree_digest(cases_dir + "/tree/top.lib"));
}

TEST(ModelTree, EditOfReachedFileChangesDigest)
{
    const Scratch folder("tact_cache");
    const fs::path tree = folder.path() / "tree";
    fs::copy(cases_dir + "/tree", tree, fs::copy_options::recursive);
    const std::string top = (tree / "top.lib").string();
    const std::string before = model_tree_digest(top);

    write_file(tree / "unused.spice", read_file(tree / "unused.spice") + "* edited\n");
    EXPECT_EQ(model_tree_digest(top), before);

    write_file(tree / "fast.lib", read_file(tree / "fast.lib") + "* edited\n");
    EXPECT_NE(model_tree_digest(top), before);
}

TEST(ModelTree, MissingIncludedFileFails)
{
    expect_cache_error([&] { model_tree_digest(cases_dir + "/missing/top.lib"); }, "top.lib line 3");
    expect_cache_error([&] { model_tree_digest(cases_dir + "/missing/top.lib"); }, "absent.spice");
}

TEST(ModelTree, MissingTopFileFails)
{
    const std::string path = cases_dir + "/missing/absent.lib";
    expect_cache_error([&] { model_tree_digest(path); }, path);
}

TEST(ModelTree, UnterminatedQuoteFails)
{
    expect_cache_error([&] { model_tree_digest(cases_dir + "/garbled/top.lib"); }, "unterminated quote");
}

TEST(ModelTree, IncludeWithoutFileNameFails)
{
    const Scratch folder("tact_cache");
    write_file(folder.path() / "top.lib", "* models\n.include\n");
    expect_cache_error([&] { model_tree_digest((folder.path() / "top.lib").string()); }, "top.lib line 2");
}

// A test that cannot find the PDK fails rather than skips, because the cache
// key of every real measurement depends on these files.
std::string pdk_file(const std::string& relative)
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return std::string(root) + "/" + relative;
}

TEST(ModelTree, ShippedModelFilesGiveDigests)
{
    for (const char* relative : {"sky130A/libs.tech/combined/sky130.lib.spice",
                                 "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"}) {
        const std::string top = pdk_file(relative);
        const auto start = std::chrono::steady_clock::now();
        std::string digest;
        EXPECT_NO_THROW(digest = model_tree_digest(top)) << top;
        const std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - start;
        EXPECT_TRUE(is_hex_digest(digest)) << top;
        EXPECT_NE(digest, file_digest(top)) << "no include followed in " << top;
        std::cout << relative << ": " << seconds.count() << " s\n";
    }
}

// ---------------------------------------------------------------------------
// Key
// ---------------------------------------------------------------------------
TEST(Key, EqualInputsGiveEqualKeys)
{
    const std::string key = cache_key(sample_inputs());
    EXPECT_TRUE(is_hex_digest(key)) << key;
    EXPECT_EQ(cache_key(sample_inputs()), key);
}

TEST(Key, EveryPartChangesKey)
{
    const std::string key = cache_key(sample_inputs());

    CacheInputs deck = sample_inputs();
    deck.deck += "\n.option gmin=1e-15";
    EXPECT_NE(cache_key(deck), key);

    CacheInputs command = sample_inputs();
    command.commands[0] = "alter vside_a dc = 0";
    EXPECT_NE(cache_key(command), key);

    CacheInputs state = sample_inputs();
    state.state = R"({"class":"holding","edge":"fall","sides":{"A":true}})";
    EXPECT_NE(cache_key(state), key);

    CacheInputs version = sample_inputs();
    version.ngspice_version = "ngspice-45";
    EXPECT_NE(cache_key(version), key);

    CacheInputs sources = sample_inputs();
    sources.source_digest = sha256_hex("sources, edited");
    EXPECT_NE(cache_key(sources), key);
}

TEST(Key, NetlistEditChangesKey)
{
    const Scratch folder("tact_cache");
    const fs::path netlist = folder.path() / "sg13g2_nand2_1.spice";
    write_file(netlist, ".subckt sg13g2_nand2_1 A B Y VDD VSS\n.ends\n");
    CacheInputs inputs = sample_inputs();
    inputs.file_digests[1] = file_digest(netlist.string());
    const std::string key = cache_key(inputs);

    write_file(netlist, ".subckt sg13g2_nand2_1 A B Y VDD VSS\nC1 A VSS 1f\n.ends\n");
    inputs.file_digests[1] = file_digest(netlist.string());
    EXPECT_NE(cache_key(inputs), key);
}

TEST(Key, ModelEditBehindLibChangesKey)
{
    const Scratch folder("tact_cache");
    const fs::path tree = folder.path() / "tree";
    fs::copy(cases_dir + "/tree", tree, fs::copy_options::recursive);
    CacheInputs inputs = sample_inputs();
    inputs.file_digests[0] = model_tree_digest((tree / "top.lib").string());
    const std::string key = cache_key(inputs);

    write_file(tree / "fast.lib", read_file(tree / "fast.lib") + ".param extra = 1\n");
    inputs.file_digests[0] = model_tree_digest((tree / "top.lib").string());
    EXPECT_NE(cache_key(inputs), key);
}

TEST(Key, PartBoundariesDoNotCollide)
{
    CacheInputs first = sample_inputs();
    CacheInputs second = sample_inputs();
    first.commands = {"ab", "c"};
    second.commands = {"a", "bc"};
    EXPECT_NE(cache_key(first), cache_key(second));

    first.commands = {"x"};
    first.file_digests = {"y", "z"};
    second.commands = {"x", "y"};
    second.file_digests = {"z"};
    EXPECT_NE(cache_key(first), cache_key(second));
}

TEST(Key, MissingPartFails)
{
    CacheInputs version = sample_inputs();
    version.ngspice_version.clear();
    expect_cache_error([&] { cache_key(version); }, "ngspice version");

    CacheInputs files = sample_inputs();
    files.file_digests.clear();
    expect_cache_error([&] { cache_key(files); }, "digests");

    CacheInputs state = sample_inputs();
    state.state.clear();
    expect_cache_error([&] { cache_key(state); }, "state");
}

// ---------------------------------------------------------------------------
// Store
// ---------------------------------------------------------------------------
TEST(Store, StoreThenFindGivesRecordBack)
{
    const Scratch folder("tact_cache");
    Cache cache((folder.path() / "build/cache").string());
    const std::string key = cache_key(sample_inputs());
    cache.store(key, sample_record());

    const std::optional<Record> found = cache.find(key);
    ASSERT_TRUE(found.has_value());
    EXPECT_EQ(nlohmann::json(*found), nlohmann::json(sample_record()));
}

TEST(Store, OverwriteLeavesOneFile)
{
    const Scratch folder("tact_cache");
    Cache cache(folder.path().string());
    const std::string key = cache_key(sample_inputs());
    Record second = sample_record();
    second.driver_delay = 32.0e-12;
    cache.store(key, sample_record());
    cache.store(key, second);

    EXPECT_EQ(cache.find(key)->driver_delay, 32.0e-12);
    int files = 0;
    for (const auto& entry : fs::directory_iterator(folder.path())) {
        EXPECT_EQ(entry.path().filename().string(), key + ".json");
        ++files;
    }
    EXPECT_EQ(files, 1);
}

TEST(Store, AbsentKeyIsMiss)
{
    const Scratch folder("tact_cache");
    Cache cache(folder.path().string());
    EXPECT_FALSE(cache.find(cache_key(sample_inputs())).has_value());
}

TEST(Store, ShippedEntryIsFound)
{
    const Scratch folder("tact_cache");
    Cache cache(folder.path().string());
    fs::copy_file(cases_dir + "/entries/valid.json", cache.path(stored_key));

    const std::optional<Record> found = cache.find(stored_key);
    ASSERT_TRUE(found.has_value());
    EXPECT_EQ(found->cell, "sky130_fd_sc_hd__nor2_1");
    EXPECT_EQ(found->windows.c_slew, 3.61e-15);
}

struct Corruption {
    const char* file;
    const char* reason;
};

class CorruptEntry : public ::testing::TestWithParam<Corruption> {};

TEST_P(CorruptEntry, IsErrorNamingFile)
{
    const Scratch folder("tact_cache");
    Cache cache(folder.path().string());
    const std::string path = cache.path(stored_key);
    fs::copy_file(cases_dir + "/entries/" + GetParam().file, path);
    expect_cache_error([&] { cache.find(stored_key); }, path);
    expect_cache_error([&] { cache.find(stored_key); }, GetParam().reason);
}

INSTANTIATE_TEST_SUITE_P(Store, CorruptEntry,
                         ::testing::Values(Corruption{"truncated.json",   "not valid JSON"},
                                           Corruption{"not_record.json",  "record field 'corner' is missing"},
                                           Corruption{"foreign_key.json", "holds key fedcba98"}));

TEST(Store, EmptyEntryIsError)
{
    const Scratch folder("tact_cache");
    Cache cache(folder.path().string());
    write_file(cache.path(stored_key), "");
    expect_cache_error([&] { cache.find(stored_key); }, "not valid JSON");
}

TEST(Store, KeyThatIsNotHexFails)
{
    const Scratch folder("tact_cache");
    Cache cache(folder.path().string());
    expect_cache_error([&] { cache.find("../" + stored_key.substr(3)); }, "not 64 lowercase hex");
    expect_cache_error([&] { cache.store("ABC", sample_record()); }, "not 64 lowercase hex");
}

TEST(Store, FolderThatIsAFileFails)
{
    const Scratch folder("tact_cache");
    write_file(folder.path() / "cache", "");
    const std::string path = (folder.path() / "cache").string();
    expect_cache_error([&] { Cache cache(path); }, path);
}

}  // namespace
}  // namespace tact

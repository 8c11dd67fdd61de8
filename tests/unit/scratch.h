// ---------------------------------------------------------------------------
// scratch.h
// Scratch folder of one test process and case
// ---------------------------------------------------------------------------
#pragma once

#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <iostream>
#include <stdexcept>
#include <string>
#include <system_error>

#include <gtest/gtest.h>
#include <unistd.h>

namespace tact {

// LABEL_PID_SUITE_CASE, or LABEL_PID_SUITE in SetUpTestSuite
inline std::string scratch_stem(const std::string& label)
{
    std::string stem = label + "_" + std::to_string(::getpid());
    const ::testing::UnitTest& unit = *::testing::UnitTest::GetInstance();
    if (const ::testing::TestInfo* test = unit.current_test_info())
        stem += std::string("_") + test->test_suite_name() + "_" + test->name();
    else if (const ::testing::TestSuite* suite = unit.current_test_suite())
        stem += std::string("_") + suite->name();

    // Parameterized names carry slashes, and the cut keeps the netlist and
    // run paths below the folder well inside the file name limit.
    for (char& c : stem)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '-' && c != '.') c = '_';
    return stem.substr(0, 120);
}

// Made empty by mkdtemp, so two folders of one case never meet, and removed
// with its contents when the object goes
class Scratch {
public:
    explicit Scratch(const std::string& label)
    {
        std::string pattern = (std::filesystem::temp_directory_path() / (scratch_stem(label) + "_XXXXXX")).string();
        if (!::mkdtemp(pattern.data()))
            throw std::runtime_error("cannot make scratch folder " + pattern + ": " + std::strerror(errno));
        path_ = pattern;
    }

    // A forked simulator child leaves through _exit and never gets here
    ~Scratch()
    {
        std::error_code error;
        std::filesystem::remove_all(path_, error);
        if (error) std::cerr << "scratch folder " << path_.string() << " left behind: " << error.message() << "\n";
    }

    Scratch(const Scratch&) = delete;
    Scratch& operator=(const Scratch&) = delete;

    const std::filesystem::path& path() const { return path_; }

private:
    std::filesystem::path path_;
};

}  // namespace tact

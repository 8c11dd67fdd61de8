// ---------------------------------------------------------------------------
// batch_run.h
// Helpers for tests that run plain ngspice batch decks
// ---------------------------------------------------------------------------
#pragma once

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>

#include <fmt/format.h>

namespace tact {

// Full path of a program on PATH, empty where there is none
inline std::string program_path(const std::string& name)
{
    FILE* pipe = ::popen(("command -v " + name).c_str(), "r");
    if (!pipe) return {};
    char buffer[4096] = {};
    std::string text;
    while (std::fgets(buffer, sizeof buffer, pipe)) text += buffer;
    ::pclose(pipe);
    while (!text.empty() && (text.back() == '\n' || text.back() == ' ')) text.pop_back();
    return text;
}

// value of one meas result in an ngspice log ("q_delay = 1.2e-15 from= ...")
inline double meas_value(const std::string& log, const std::string& name)
{
    const std::regex pattern("^\\s*" + name + "\\s*=\\s*([-+0-9.eE]+)");
    std::istringstream lines(log);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line))
        if (std::regex_search(line, match, pattern)) return std::stod(match[1].str());
    throw std::runtime_error("ngspice printed no " + name + "\n" + log);
}

// Runs deck as FOLDER/NAME.sp in ngspice -b -n with HOME in the folder, so
// no user .spiceinit is read, and returns the log
inline std::string run_batch(const std::filesystem::path& folder, const std::string& name, const std::string& deck)
{
    namespace fs = std::filesystem;
    const std::string ngspice = program_path("ngspice");
    if (ngspice.empty()) throw std::runtime_error("ngspice is not on PATH, so the plain deck cannot run");
    fs::create_directories(folder / "home");
    const fs::path deck_path = folder / (name + ".sp");
    const fs::path log_path = folder / (name + ".log");
    std::ofstream(deck_path) << deck;
    const std::string command = fmt::format("cd '{}' && env HOME='{}' '{}' -b -n '{}' > '{}' 2>&1", folder.string(),
                                            (folder / "home").string(), ngspice, deck_path.string(),
                                            log_path.string());
    const int status = std::system(command.c_str());
    std::ifstream in(log_path);
    const std::string log((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    if (status != 0) throw std::runtime_error("ngspice failed on " + deck_path.string() + "\n" + log);
    return log;
}

}  // namespace tact

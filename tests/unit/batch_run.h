// ---------------------------------------------------------------------------
// batch_run.h
// Helpers for tests that run plain ngspice batch decks
// ---------------------------------------------------------------------------
#pragma once

#include <cstdio>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>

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

}  // namespace tact

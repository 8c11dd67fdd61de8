// ---------------------------------------------------------------------------
// program.h
// External programs run with their output to a log
// ---------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace tact {

// Runs arguments[0] from PATH with standard input from /dev/null and both
// output streams to log, in folder where one is given and with environment
// in place of the process's own where one is given. Returns the exit status,
// or 128 plus the signal that ended the program. A program that cannot be
// started exits with 127 and says so in the log. what names the program in
// the errors of a log that cannot be written or a fork that fails.
int run_program(std::vector<std::string> arguments, const std::filesystem::path& log, const std::string& what,
                const std::filesystem::path& folder = {}, const std::vector<std::string>* environment = nullptr);

}  // namespace tact

// ---------------------------------------------------------------------------
// expect.h
// Message helpers shared by the unit tests
// ---------------------------------------------------------------------------
#pragma once

#include <exception>
#include <functional>
#include <string>

#include <gtest/gtest.h>

namespace tact {

inline bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Message of the exception that action throws; no exception is a failure
inline std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error";
    return "";
}

}  // namespace tact

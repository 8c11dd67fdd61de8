// ---------------------------------------------------------------------------
// text_table.h
// Plain text table with columns sized to content
// ---------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace tact {

class TextTable {
public:
    enum class Align { Left, Right };

    void column(const std::string& header, Align align);
    void row(std::vector<std::string> cells);

    // Each column is as wide as its widest cell, two spaces apart; the last
    // left-aligned column is not padded.
    void write(std::ostream& out) const;

private:
    std::vector<std::string> headers_;
    std::vector<Align> aligns_;
    std::vector<std::vector<std::string>> rows_;
};

}  // namespace tact

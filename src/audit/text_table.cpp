// ---------------------------------------------------------------------------
// text_table.cpp
// Plain text table with columns sized to content
// ---------------------------------------------------------------------------
#include "audit/text_table.h"

#include <algorithm>
#include <stdexcept>

#include <fmt/format.h>

namespace tact {

void TextTable::column(const std::string& header, Align align)
{
    if (!rows_.empty()) throw std::logic_error("text table: a column added after the first row");
    headers_.push_back(header);
    aligns_.push_back(align);
}

void TextTable::row(std::vector<std::string> cells)
{
    if (cells.size() != headers_.size())
        throw std::logic_error(fmt::format("text table: a row of {} cells under {} columns", cells.size(),
                                           headers_.size()));
    rows_.push_back(std::move(cells));
}

void TextTable::write(std::ostream& out) const
{
    std::vector<size_t> widths;
    for (const auto& header : headers_) widths.push_back(header.size());
    for (const auto& cells : rows_)
        for (size_t k = 0; k < cells.size(); ++k) widths[k] = std::max(widths[k], cells[k].size());

    auto line = [&](const std::vector<std::string>& cells) {
        std::string text;
        for (size_t k = 0; k < cells.size(); ++k) {
            if (k > 0) text += "  ";
            const bool last = k + 1 == cells.size();
            if (aligns_[k] == Align::Right)
                text += fmt::format("{:>{}}", cells[k], widths[k]);
            else
                text += last ? cells[k] : fmt::format("{:<{}}", cells[k], widths[k]);
        }
        out << text << "\n";
    };
    line(headers_);
    for (const auto& cells : rows_) line(cells);
}

}  // namespace tact

// ---------------------------------------------------------------------------
// models.cpp
// One section of a model library, written out
// ---------------------------------------------------------------------------
#include "engine/models.h"

#include <filesystem>
#include <fstream>
#include <vector>

#include <fmt/format.h>

#include "engine/text.h"

namespace tact {

namespace fs = std::filesystem;

namespace {

// Nested .lib calls deeper than this are taken for a loop
constexpr int kMostNesting = 8;

// ---------------------------------------------------------------------------
// Control lines
// ---------------------------------------------------------------------------
struct Control {
    std::string keyword;              // lower case, with its dot
    std::vector<std::string> words;   // the rest, quotes removed
};

// Words of a dot line up to an end-of-line comment. Quotes may hold blanks.
Control control_of(const std::string& line, const std::string& where)
{
    Control control;
    std::size_t at = line.find_first_not_of(" \t");
    if (at == std::string::npos || line[at] != '.') return control;

    std::vector<std::string> words;
    while (at < line.size()) {
        at = line.find_first_not_of(" \t\r", at);
        if (at == std::string::npos) break;
        const char first = line[at];
        if (first == '$' || first == ';' || line.compare(at, 2, "//") == 0) break;
        if (first == '"' || first == '\'') {
            const std::size_t close = line.find(first, at + 1);
            if (close == std::string::npos) throw ModelLibraryError(where + ": unterminated quote");
            words.push_back(line.substr(at + 1, close - at - 1));
            at = close + 1;
        } else {
            const std::size_t end = line.find_first_of(" \t\r", at);
            words.push_back(line.substr(at, end == std::string::npos ? std::string::npos : end - at));
            at = end == std::string::npos ? line.size() : end;
        }
    }
    control.keyword = lower(words.front());
    control.words.assign(words.begin() + 1, words.end());
    return control;
}

fs::path resolved(const fs::path& folder, const std::string& path, const std::string& where)
{
    const fs::path full = fs::path(path).is_absolute() ? fs::path(path) : folder / path;
    if (!fs::is_regular_file(full)) throw ModelLibraryError(fmt::format("{}: {} does not exist", where, full.string()));
    return full.lexically_normal();
}

// ---------------------------------------------------------------------------
// Section, with nested calls written out
// ---------------------------------------------------------------------------
void write_section(const fs::path& library, const std::string& section, int depth, std::string& out)
{
    if (depth > kMostNesting)
        throw ModelLibraryError(fmt::format("{}: .lib calls nested deeper than {} at section {}", library.string(),
                                            kMostNesting, section));
    std::ifstream in(library);
    if (!in) throw ModelLibraryError(library.string() + ": cannot read model library");
    const fs::path folder = library.parent_path();

    out += fmt::format("* section {} of {}\n", section, library.string());
    bool inside = false, found = false;
    int number = 0, opened = 0;
    std::string line;
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        const std::string where = fmt::format("{}:{}", library.string(), number);
        const Control control = control_of(line, where);

        // section bounds
        if (control.keyword == ".lib" && control.words.size() == 1) {
            if (inside) throw ModelLibraryError(fmt::format("{}: section {} opens inside section {}", where,
                                                            control.words[0], section));
            if (lower(control.words[0]) == lower(section)) {
                if (found) throw ModelLibraryError(fmt::format("{}: section {} is given twice", where, section));
                inside = found = true;
                opened = number;
            }
            continue;
        }
        if (control.keyword == ".endl") {
            inside = false;
            continue;
        }
        if (!inside) continue;

        // files that the section reaches
        if (control.keyword == ".include" || control.keyword == ".inc") {
            if (control.words.empty()) throw ModelLibraryError(where + ": " + control.keyword + " without a file name");
            out += fmt::format(".include \"{}\"\n", resolved(folder, control.words[0], where).string());
        } else if (control.keyword == ".lib") {
            if (control.words.size() != 2)
                throw ModelLibraryError(where + ": .lib call without a file and a section");
            write_section(resolved(folder, control.words[0], where), control.words[1], depth + 1, out);
        } else {
            out += line + "\n";
        }
    }
    if (!found) throw ModelLibraryError(fmt::format("{}: no section {}", library.string(), section));
    if (inside)
        throw ModelLibraryError(fmt::format("{}:{}: section {} has no .endl", library.string(), opened, section));
}

}  // namespace

std::string model_section(const std::string& library, const std::string& section)
{
    std::string out;
    write_section(fs::absolute(library), section, 0, out);
    return out;
}

}  // namespace tact

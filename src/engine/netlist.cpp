// ---------------------------------------------------------------------------
// netlist.cpp
// Subckt reading, kit SPICE copies and Magic extraction
// ---------------------------------------------------------------------------
#include "engine/netlist.h"
#include "engine/program.h"
#include "engine/text.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <tuple>

#include <fcntl.h>
#include <sys/stat.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

namespace tact {

namespace fs = std::filesystem;

namespace {

std::vector<std::string> split(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

std::string at_line(const std::string& path, std::size_t line)
{
    return path + ":" + std::to_string(line);
}

// ---------------------------------------------------------------------------
// SPICE scan
// ---------------------------------------------------------------------------
struct Definition {
    std::string name;
    std::vector<std::string> ports;
    std::size_t first_line = 0;
    std::size_t last_line = 0;
};

struct SpiceFile {
    std::string path;
    std::vector<std::string> lines;
    std::vector<Definition> definitions;

    const Definition* find(const std::string& cell) const
    {
        for (const Definition& definition : definitions)
            if (lower(definition.name) == lower(cell)) return &definition;
        return nullptr;
    }
};

// Every .subckt must be closed by its own .ends before the next one starts,
// and a name may be defined once.
SpiceFile scan_spice(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw NetlistError(path + ": cannot read SPICE file");

    SpiceFile file;
    file.path = path;
    for (std::string line; std::getline(in, line);) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        file.lines.push_back(line);
    }

    // Cards with + continuations joined
    struct Card {
        std::size_t line;
        std::string text;
    };
    std::vector<Card> cards;
    for (std::size_t index = 0; index < file.lines.size(); ++index) {
        const std::string& text = file.lines[index];
        std::size_t start = text.find_first_not_of(" \t");
        if (start == std::string::npos || text[start] == '*') continue;
        if (text[start] == '+') {
            if (cards.empty())
                throw NetlistError(at_line(path, index + 1) + ": continuation line with nothing before it");
            cards.back().text += " " + text.substr(start + 1);
            continue;
        }
        cards.push_back({index + 1, text});
    }

    // Definitions
    Definition* open = nullptr;
    std::set<std::string> names;
    for (const Card& card : cards) {
        std::vector<std::string> words = split(card.text);
        std::string keyword = lower(words.front());

        if (keyword == ".subckt") {
            if (open)
                throw NetlistError(at_line(path, open->first_line) + ": subckt " + open->name +
                                   " has no .ends before line " + std::to_string(card.line));
            if (words.size() < 2) throw NetlistError(at_line(path, card.line) + ": .subckt without a name");
            if (!names.insert(lower(words[1])).second)
                throw NetlistError(at_line(path, card.line) + ": subckt " + words[1] + " is defined twice");

            Definition definition;
            definition.name = words[1];
            definition.first_line = card.line;
            for (std::size_t word = 2; word < words.size(); ++word) {
                if (words[word].find('=') != std::string::npos || lower(words[word]) == "params:") break;
                definition.ports.push_back(words[word]);
            }
            file.definitions.push_back(definition);
            open = &file.definitions.back();
        } else if (keyword == ".ends") {
            if (!open) throw NetlistError(at_line(path, card.line) + ": .ends without .subckt");
            if (words.size() > 1 && lower(words[1]) != lower(open->name))
                throw NetlistError(at_line(path, card.line) + ": .ends " + words[1] + " closes subckt " +
                                   open->name);
            open->last_line = card.line;
            open = nullptr;
        }
    }
    if (open)
        throw NetlistError(at_line(path, open->first_line) + ": subckt " + open->name + " has no .ends");

    return file;
}

Subckt to_subckt(const SpiceFile& file, const Definition& definition)
{
    if (definition.ports.empty())
        throw NetlistError(at_line(file.path, definition.first_line) + ": subckt " + definition.name +
                           " has no ports");

    std::set<std::string> seen;
    for (const std::string& port : definition.ports)
        if (!seen.insert(port).second)
            throw NetlistError(at_line(file.path, definition.first_line) + ": subckt " + definition.name +
                               " lists port " + port + " twice");

    return Subckt{definition.name, file.path, definition.ports};
}

// ---------------------------------------------------------------------------
// File helpers
// ---------------------------------------------------------------------------
void make_folder(const fs::path& folder)
{
    std::error_code error;
    fs::create_directories(folder, error);
    if (error) throw NetlistError(folder.string() + ": cannot create folder: " + error.message());
}

// A half-written netlist would be newer than the GDS and pass as up to date.
// The text is therefore written to a temporary file beside it, which replaces
// the old file only after the writes, the fsync and the close have succeeded.
void replace_file(const std::string& path, const std::string& content)
{
    std::string temporary = path + ".XXXXXX";
    const int descriptor = ::mkstemp(temporary.data());
    if (descriptor < 0)
        throw NetlistError(path + ": cannot create a temporary file beside it: " + std::strerror(errno));

    // Old mode kept, or 0644 for a new file, because mkstemp creates it as 0600
    int error = 0;
    struct stat old_status {};
    mode_t mode = 0644;
    if (::stat(path.c_str(), &old_status) == 0)
        mode = old_status.st_mode & 07777;
    else if (errno != ENOENT)
        error = errno;
    if (error == 0 && ::fchmod(descriptor, mode) != 0) error = errno;

    const char* data = content.data();
    std::size_t left = content.size();
    while (error == 0 && left > 0) {
        const ssize_t written = ::write(descriptor, data, left);
        if (written < 0 && errno == EINTR) continue;
        if (written <= 0) {
            error = written < 0 ? errno : EIO;
            break;
        }
        data += written;
        left -= static_cast<std::size_t>(written);
    }

    if (error == 0 && ::fsync(descriptor) != 0) error = errno;
    if (::close(descriptor) != 0 && error == 0) error = errno;
    if (error == 0 && ::rename(temporary.c_str(), path.c_str()) != 0) error = errno;

    if (error != 0) {
        ::unlink(temporary.c_str());
        throw NetlistError(path + ": cannot write netlist: " + std::strerror(error));
    }
}

// Leaves an unchanged file alone so that its time stamp stays put.
void write_if_changed(const fs::path& path, const std::string& content)
{
    {
        std::ifstream in(path, std::ios::binary);
        if (in) {
            std::ostringstream existing;
            existing << in.rdbuf();
            if (existing.str() == content) return;
        }
    }

    replace_file(path.string(), content);
}

fs::file_time_type modified(const std::string& path)
{
    std::error_code error;
    fs::file_time_type time = fs::last_write_time(path, error);
    if (error) throw NetlistError(path + ": cannot read time stamp: " + error.message());
    return time;
}

std::string last_script_message(const fs::path& log)
{
    std::ifstream in(log);
    std::string found;
    for (std::string line; std::getline(in, line);)
        if (line.rfind("extract.tcl:", 0) == 0 && line.find(": wrote ") == std::string::npos) found = line;
    return found;
}

// ---------------------------------------------------------------------------
// Kit SPICE
// ---------------------------------------------------------------------------
void copy_from_spice(const Kit& kit, const std::vector<std::string>& cells, const fs::path& folder)
{
    if (kit.spice.empty()) throw NetlistError(kit.source_file + ": kit has no netlist.spice file");

    const SpiceFile source = scan_spice(kit.spice);
    const std::string source_name = fs::path(kit.spice).filename().string();

    for (const std::string& cell : cells) {
        const Definition* definition = source.find(cell);
        if (!definition) throw NetlistError(kit.spice + ": no subckt " + cell);

        std::string content = "* " + cell + " from " + source_name + "\n";
        for (std::size_t line = definition->first_line; line <= definition->last_line; ++line)
            content += source.lines[line - 1] + "\n";
        write_if_changed(folder / (cell + ".spice"), content);
    }
}

// ---------------------------------------------------------------------------
// Magic extraction
// ---------------------------------------------------------------------------
int run_magic(const Kit& kit, const fs::path& script, const std::string& cell_list, const fs::path& folder,
              const fs::path& log)
{
    std::vector<std::string> arguments = {"magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc,
                                          script.string()};

    // Environment built before fork, because setenv is not safe in the child
    std::vector<std::string> environment;
    for (char** entry = environ; entry && *entry; ++entry) {
        std::string text = *entry;
        if (text.rfind("TACT_GDS=", 0) == 0 || text.rfind("TACT_CELLS=", 0) == 0 ||
            text.rfind("TACT_OUT=", 0) == 0)
            continue;
        environment.push_back(text);
    }
    environment.push_back("TACT_GDS=" + kit.gds);
    environment.push_back("TACT_CELLS=" + cell_list);
    environment.push_back("TACT_OUT=" + folder.string());

    return run_program(arguments, log, "Magic", folder, &environment);
}

void extract_with_magic(const Kit& kit, const std::vector<std::string>& cells, const fs::path& folder,
                        const std::string& source_dir)
{
    const fs::path script = fs::absolute(fs::path(source_dir) / "magic" / "extract.tcl");
    std::error_code error;
    if (!fs::is_regular_file(script, error))
        throw NetlistError(script.string() + ": Magic extraction script not found");
    if (kit.gds.empty() || kit.magicrc.empty())
        throw NetlistError(kit.source_file + ": kit needs netlist.gds and netlist.magicrc for Magic");

    const fs::file_time_type newest =
        std::max({modified(kit.gds), modified(kit.magicrc), modified(script.string())});

    std::vector<std::string> stale;
    for (const std::string& cell : cells) {
        fs::path target = folder / (cell + ".spice");
        if (!fs::exists(target, error) || fs::last_write_time(target, error) < newest) stale.push_back(cell);
    }
    if (stale.empty()) return;

    // A failed run must not leave an old netlist looking current.
    std::string cell_list;
    for (const std::string& cell : stale) {
        fs::remove(folder / (cell + ".spice"), error);
        cell_list += (cell_list.empty() ? "" : " ") + cell;
    }

    const fs::path log = folder / "magic.log";
    int status = run_magic(kit, script, cell_list, folder, log);
    if (status != 0) {
        std::string reason = status == 127 ? "magic could not be started" : last_script_message(log);
        throw NetlistError("Magic extraction for kit " + kit.name + " failed with status " +
                           std::to_string(status) + (reason.empty() ? "" : " (" + reason + ")") + ", see " +
                           log.string());
    }

    for (const std::string& cell : stale) {
        fs::path target = folder / (cell + ".spice");
        if (!fs::is_regular_file(target, error))
            throw NetlistError(target.string() + ": Magic wrote no netlist for " + cell + ", see " + log.string());
        sort_capacitors(target.string());
    }
}

void check_cell_name(const std::string& cell)
{
    bool bad = cell.empty() || cell.front() == '.' || cell.find('/') != std::string::npos ||
               std::any_of(cell.begin(), cell.end(), [](unsigned char c) { return std::isspace(c); });
    if (bad) throw NetlistError("invalid cell name '" + cell + "'");
}

} // namespace

// ---------------------------------------------------------------------------
// Public entry points
// ---------------------------------------------------------------------------
void sort_capacitors(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw NetlistError(path + ": cannot read SPICE file");
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    in.close();

    // capacitor cards with their continuation lines
    struct Card {
        std::string first, second, rest;
        std::vector<std::string> continuation;
    };
    std::vector<Card> cards;
    std::vector<std::string> kept;
    size_t block = std::string::npos;
    bool in_card = false;
    for (size_t k = 0; k < lines.size(); ++k) {
        const std::string& line = lines[k];
        if (in_card && !line.empty() && line[0] == '+') {
            cards.back().continuation.push_back(line);
            continue;
        }
        in_card = false;
        if (line.empty() || (line[0] != 'C' && line[0] != 'c')) {
            kept.push_back(line);
            continue;
        }
        std::istringstream words(line);
        std::string name, first, second, rest;
        words >> name >> first >> second;
        std::getline(words, rest);
        rest.erase(0, rest.find_first_not_of(" \t"));
        if (second.empty() || rest.empty())
            throw NetlistError(at_line(path, k + 1) + ": capacitor card needs two nodes and a value");
        if (block == std::string::npos) block = kept.size();
        if (second < first) std::swap(first, second);
        cards.push_back({first, second, rest, {}});
        in_card = true;
    }
    if (cards.empty()) return;

    // nodes in either order name the same capacitor, so each card is written in node order
    auto key = [](const Card& card) { return std::tie(card.first, card.second, card.rest, card.continuation); };
    std::stable_sort(cards.begin(), cards.end(), [&](const Card& a, const Card& b) { return key(a) < key(b); });

    std::vector<std::string> sorted;
    for (size_t k = 0; k < cards.size(); ++k) {
        sorted.push_back("C" + std::to_string(k) + " " + cards[k].first + " " + cards[k].second + " " + cards[k].rest);
        sorted.insert(sorted.end(), cards[k].continuation.begin(), cards[k].continuation.end());
    }
    kept.insert(kept.begin() + static_cast<long>(block), sorted.begin(), sorted.end());

    std::string text;
    for (const auto& line : kept) text += line + "\n";
    replace_file(path, text);
}

Subckt read_subckt(const std::string& path, const std::string& cell)
{
    const SpiceFile file = scan_spice(path);
    const Definition* definition = file.find(cell);
    if (!definition) throw NetlistError(path + ": no subckt " + cell);
    return to_subckt(file, *definition);
}

std::map<std::string, Subckt> prepare_netlists(const Kit& kit, const std::vector<std::string>& cells,
                                               const std::string& out_dir, const std::string& source_dir)
{
    std::vector<std::string> unique;
    for (const std::string& cell : cells) {
        check_cell_name(cell);
        if (std::find(unique.begin(), unique.end(), cell) == unique.end()) unique.push_back(cell);
    }

    const fs::path folder = fs::absolute(fs::path(out_dir) / kit.name).lexically_normal();
    make_folder(folder);

    if (kit.netlist_source == "spice")
        copy_from_spice(kit, unique, folder);
    else if (kit.netlist_source == "magic")
        extract_with_magic(kit, unique, folder, source_dir);
    else
        throw NetlistError(kit.source_file + ": unknown netlist source '" + kit.netlist_source + "'");

    // Each file must hold exactly its own cell
    std::map<std::string, Subckt> result;
    for (const std::string& cell : unique) {
        const std::string path = (folder / (cell + ".spice")).string();
        const SpiceFile file = scan_spice(path);
        const Definition* definition = file.find(cell);
        if (!definition) throw NetlistError(path + ": no subckt " + cell);
        if (file.definitions.size() != 1)
            throw NetlistError(path + ": holds " + std::to_string(file.definitions.size()) +
                               " subckts, expected only " + cell);
        result[cell] = to_subckt(file, *definition);
    }
    return result;
}

} // namespace tact

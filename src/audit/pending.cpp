// ---------------------------------------------------------------------------
// pending.cpp
// Pending list rows and the built-corner check
// ---------------------------------------------------------------------------
#include "audit/pending.h"

#include <algorithm>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "audit/check.h"
#include "audit/skew.h"

namespace tact {

namespace {

toml::table parse_toml(const std::string& path)
{
    if (!std::ifstream(path)) throw std::runtime_error("cannot read " + path);
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(fmt::format("{}:{}: {}", path, error.source().begin.line, error.description()));
    }
}

// corner name -> has a lib, from the [[corner]] array of a signoff file
std::map<std::string, bool> corners_of(const toml::table& table, const std::string& path)
{
    std::map<std::string, bool> corners;
    const toml::array* array = table["corner"].as_array();
    if (!array) return corners;
    for (const auto& node : *array) {
        const toml::table* corner = node.as_table();
        const auto name = corner ? (*corner)["name"].value<std::string>() : std::nullopt;
        if (!name) throw std::runtime_error(path + ": a [[corner]] has no name");
        const toml::node* lib = corner->get("lib");
        if (lib && !lib->is_array())
            throw std::runtime_error(fmt::format("{}: corner {} has a lib that is not a list", path, *name));
        corners[*name] = corners[*name] || (lib && !lib->as_array()->empty());
    }
    return corners;
}

}  // namespace

// ---------------------------------------------------------------------------
// Pending list
// ---------------------------------------------------------------------------
std::vector<PendingRow> read_pending(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read pending list " + path);
    std::vector<PendingRow> rows;
    std::set<std::string> keys;
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        const auto first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos || text[first] == '#') continue;

        std::istringstream words(text.substr(first));
        PendingRow row;
        row.line = line;
        words >> row.key;
        std::getline(words, row.reason);
        row.reason.erase(0, row.reason.find_first_not_of(" \t"));
        while (!row.reason.empty() && (row.reason.back() == '\r' || row.reason.back() == ' ' || row.reason.back() == '\t'))
            row.reason.pop_back();

        if (row.key.find(':') == std::string::npos)
            throw std::runtime_error(fmt::format("{}:{}: key '{}' has no NAME:CHECK form", path, line, row.key));
        std::istringstream count(row.reason);
        int reason_words = 0;
        for (std::string word; count >> word;) ++reason_words;
        if (reason_words < 3)
            throw std::runtime_error(fmt::format("{}:{}: {} needs a reason of three words or more", path, line, row.key));
        if (!keys.insert(row.key).second)
            throw std::runtime_error(fmt::format("{}:{}: {} is listed twice", path, line, row.key));
        rows.push_back(row);
    }
    return rows;
}

std::vector<std::string> accuracy_rows(const std::vector<PendingRow>& rows)
{
    static const std::vector<std::string> gates = {"kit_median", "independent_check", "ring"};
    std::vector<std::string> found;
    for (const auto& row : rows) {
        const auto first = row.key.find(':');
        const auto second = row.key.find(':', first + 1);
        const std::string check = row.key.substr(first + 1, second == std::string::npos ? std::string::npos
                                                                                         : second - first - 1);
        const std::string item = second == std::string::npos ? "" : row.key.substr(second + 1);
        bool gate = row.key.rfind("tact:gate:", 0) == 0;
        if (check == "spec" || check == "goals")
            for (const auto& name : gates)
                gate = gate || item.rfind(name, 0) == 0 || item == "*";
        if (gate) found.push_back(fmt::format("line {}: {}", row.line, row.key));
    }
    return found;
}

// ---------------------------------------------------------------------------
// Corners
// ---------------------------------------------------------------------------
CornerReport check_corners(const std::vector<std::string>& config_paths, const std::string& limits_path,
                           const std::vector<PendingRow>& pending, const std::string& kit)
{
    if (config_paths.empty()) throw std::runtime_error("no signoff configuration of kit " + kit + " is given");
    const toml::table limits = parse_toml(limits_path);
    const auto locked = corners_of(limits, limits_path);
    if (locked.empty()) throw std::runtime_error(limits_path + ": no [[corner]]");

    // Corners and spec rows of each configuration
    struct Spec {
        std::string name, figure;
        std::vector<std::string> corners;
    };
    struct Config {
        std::string path;
        std::map<std::string, bool> corners;
        std::vector<Spec> specs;
    };
    CornerReport report;
    std::vector<Config> configs;
    for (const std::string& config_path : config_paths) {
        const toml::table table = parse_toml(config_path);
        Config config{config_path, corners_of(table, config_path), {}};
        for (const auto& [name, has_lib] : config.corners)
            if (!locked.count(name))
                report.problems.push_back(
                    fmt::format("{}: corner {} is not one of the locked corners", config_path, name));

        if (const toml::array* rows = table["spec"].as_array())
            for (const auto& node : *rows) {
                const toml::table* spec = node.as_table();
                if (!spec) throw std::runtime_error(config_path + ": a [[spec]] is not a table");
                const std::string name = (*spec)["name"].value_or(std::string("?"));
                const std::string figure = (*spec)["figure"].value_or(std::string());
                std::vector<std::string> corners;
                if (const toml::array* listed = (*spec)["corners"].as_array()) {
                    for (const auto& corner : *listed) {
                        const auto text = corner.value<std::string>();
                        if (!text)
                            throw std::runtime_error(
                                fmt::format("{}: spec row {} names a corner that is no string", config_path, name));
                        if (!locked.count(*text))
                            report.problems.push_back(fmt::format("{}: spec row {} names corner {}, which is not "
                                                                  "locked", config_path, name, *text));
                        corners.push_back(*text);
                    }
                } else
                    for (const auto& entry : locked) corners.push_back(entry.first);
                config.specs.push_back({name, figure.substr(figure.find('.') + 1), corners});
            }
        configs.push_back(std::move(config));
    }

    // Each locked corner: built in some configuration, or listed
    for (const auto& [name, unused] : locked) {
        CornerStatus status;
        status.corner = name;

        for (const Config& config : configs) {
            auto found = config.corners.find(name);
            if (found == config.corners.end() || !found->second) continue;
            status.built = true;
            for (const char* gate : {"kit_median_pct", "independent_check_outside"}) {
                const bool judged = std::any_of(config.specs.begin(), config.specs.end(), [&](const Spec& spec) {
                    return spec.figure == gate &&
                           std::find(spec.corners.begin(), spec.corners.end(), name) != spec.corners.end();
                });
                if (!judged)
                    report.problems.push_back(fmt::format("{}: corner {} is built but no spec row on {} names it",
                                                          config.path, name, gate));
            }
        }

        const std::string key = fmt::format("tact:corner:{}/{}", kit, name);
        auto row = std::find_if(pending.begin(), pending.end(), [&](const PendingRow& r) { return r.key == key; });
        if (row != pending.end()) status.row = key;

        if (status.built) {
            if (row != pending.end())
                report.problems.push_back(fmt::format("corner {} is built, so the row {} must be removed", name, key));
        } else if (row == pending.end()) {
            report.problems.push_back(fmt::format("corner {} has no lib and no pending row {}", name, key));
        } else if (row->reason.rfind("tool:", 0) != 0 && row->reason.rfind("left out:", 0) != 0) {
            report.problems.push_back(fmt::format("pending row {} (line {}) must give a reason starting with 'tool:' "
                                                  "or 'left out:'", key, row->line));
        }
        report.corners.push_back(status);
    }
    return report;
}

// ---------------------------------------------------------------------------
// Timing configurations
// ---------------------------------------------------------------------------
std::vector<std::string> check_timing_configs(const std::vector<std::string>& patch_configs,
                                              const std::vector<std::string>& timing_configs,
                                              const CornerReport& corners)
{
    auto is_timing = [](const std::string& path) {
        const std::string tail = "_timing.lib";
        return path.size() >= tail.size() && path.compare(path.size() - tail.size(), tail.size(), tail) == 0;
    };
    auto libraries_of = [](const std::string& config_path) {
        const toml::table table = parse_toml(config_path);
        std::vector<std::pair<std::string, std::string>> found;   // corner, library
        if (const toml::array* array = table["corner"].as_array())
            for (const auto& node : *array) {
                const toml::table* corner = node.as_table();
                const auto name = corner ? (*corner)["name"].value<std::string>() : std::nullopt;
                if (!name) throw std::runtime_error(config_path + ": a [[corner]] has no name");
                if (const toml::array* libs = (*corner)["lib"].as_array())
                    for (const auto& lib : *libs) {
                        const auto text = lib.value<std::string>();
                        if (!text)
                            throw std::runtime_error(
                                fmt::format("{}: corner {} has a lib that is no string", config_path, *name));
                        found.emplace_back(*name, *text);
                    }
            }
        return found;
    };

    std::vector<std::string> problems;
    for (const auto& config : patch_configs)
        for (const auto& [corner, library] : libraries_of(config))
            if (is_timing(library))
                problems.push_back(fmt::format("{}: corner {} lists the timing library {} beside the patch library",
                                               config, corner, library));
    for (const auto& config : timing_configs)
        for (const auto& [corner, library] : libraries_of(config)) {
            if (!is_timing(library))
                problems.push_back(fmt::format("{}: corner {} lists {}, which is not a timing library", config,
                                               corner, library));
            auto status = std::find_if(corners.corners.begin(), corners.corners.end(),
                                       [&](const CornerStatus& entry) { return entry.corner == corner; });
            if (status == corners.corners.end() || !status->built)
                problems.push_back(fmt::format("{}: corner {} has a timing library but no written patch library",
                                               config, corner));
        }
    return problems;
}

// ---------------------------------------------------------------------------
// Slew window rows
// ---------------------------------------------------------------------------
std::vector<std::string> check_slew_window_rows(const std::vector<ReportedCorner>& corners,
                                                const std::vector<PendingRow>& pending)
{
    auto read_text = [](const std::string& path) {
        std::ifstream in(path);
        if (!in) throw std::runtime_error("cannot read " + path);
        return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
    };

    std::vector<std::string> problems;
    std::set<std::string> keys;
    for (const auto& corner : corners) {
        const std::string key = slew_window_key(corner.kit, corner.corner);
        keys.insert(key);
        const SlewCheckSummary summary = read_slew_summary(read_text(corner.check_path), corner.check_path);
        auto row = std::find_if(pending.begin(), pending.end(), [&](const PendingRow& r) { return r.key == key; });

        if (summary.outside == 0) {
            if (row != pending.end())
                problems.push_back(fmt::format("line {}: {} stands, but no written pin edge of {} has its C_slew "
                                               "outside 5 % or 0.1 fF, so the row must be removed", row->line, key,
                                               corner.check_path));
            continue;
        }
        const std::string count =
            fmt::format("{} of {} written pin edges", summary.outside, summary.points);
        if (row == pending.end()) {
            problems.push_back(fmt::format("{}: {} have their C_slew outside 5 % or 0.1 fF of the reference "
                                           "capacitor, and signoff/pending has no row {}", corner.check_path, count,
                                           key));
            continue;
        }

        // the row's figures follow the committed reports
        std::vector<std::string> phrases = {
            fmt::format("the worst {} {} {} at {:+.2f} %", summary.cell, summary.pin, edge_name(summary.edge),
                        summary.worst_pct)};
        if (corner.skew_figure) {
            const SkewFigureText figure = read_skew_figure_text(read_text(corner.findings_path), corner.findings_path);
            phrases.push_back(fmt::format("{:+.2f} % in the slew window", figure.slew_pct));
        }
        if (row->reason.rfind(count, 0) != 0)
            problems.push_back(fmt::format("line {}: {} must start with '{}', from {}", row->line, key, count,
                                           corner.check_path));
        for (const auto& phrase : phrases)
            if (row->reason.find(phrase) == std::string::npos)
                problems.push_back(fmt::format("line {}: {} must say '{}', from the committed reports", row->line,
                                               key, phrase));
    }

    for (const auto& row : pending)
        if (row.key.rfind(slew_window_prefix, 0) == 0 && !keys.count(row.key))
            problems.push_back(fmt::format("line {}: {} names no reported kit corner", row.line, row.key));
    return problems;
}

}  // namespace tact

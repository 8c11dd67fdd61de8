// ---------------------------------------------------------------------------
// kit.cpp
// Kit description loading and validation
// ---------------------------------------------------------------------------
#include "engine/kit.h"
#include "engine/text.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <initializer_list>
#include <set>
#include <sstream>
#include <string_view>

#include <toml++/toml.hpp>

namespace tact {

namespace fs = std::filesystem;

namespace {

// ---------------------------------------------------------------------------
// Model library sections
// ---------------------------------------------------------------------------
std::set<std::string> model_sections(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw KitError(path + ": cannot read model library");

    std::set<std::string> sections;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string keyword, name, extra;
        if (!(words >> keyword >> name) || (words >> extra)) continue;
        if (lower(keyword) == ".lib") sections.insert(lower(name));
    }
    return sections;
}

// ---------------------------------------------------------------------------
// TOML reader with file and line in every error
// ---------------------------------------------------------------------------
class Reader {
public:
    explicit Reader(std::string file)
        : file_(std::move(file)), folder_(fs::path(file_).parent_path())
    {
    }

    [[noreturn]] void fail(const toml::node* node, const std::string& message) const
    {
        std::string where = file_;
        if (node && node->source().begin.line > 0)
            where += ":" + std::to_string(node->source().begin.line);
        throw KitError(where + ": " + message);
    }

    const toml::node& require(const toml::table& table, const std::string& prefix,
                              const std::string& key, bool root = false) const
    {
        const toml::node* node = table.get(key);
        if (!node) fail(root ? nullptr : &table, "missing key '" + prefix + key + "'");
        return *node;
    }

    std::string text(const toml::node& node, const std::string& key, bool allow_empty = false) const
    {
        const auto* value = node.as_string();
        if (!value) fail(&node, "key '" + key + "' must be a string");
        if (!allow_empty && value->get().empty()) fail(&node, "key '" + key + "' is empty");
        return value->get();
    }

    double number(const toml::node& node, const std::string& key) const
    {
        if (!node.is_number()) fail(&node, "key '" + key + "' must be a number");
        double value = node.value<double>().value_or(NAN);
        if (!std::isfinite(value)) fail(&node, "key '" + key + "' must be finite");
        return value;
    }

    const toml::table& table(const toml::node& node, const std::string& key) const
    {
        const auto* value = node.as_table();
        if (!value) fail(&node, "key '" + key + "' must be a table");
        return *value;
    }

    const toml::array& array(const toml::node& node, const std::string& key) const
    {
        const auto* value = node.as_array();
        if (!value) fail(&node, "key '" + key + "' must be an array");
        return *value;
    }

    void only(const toml::table& table, const std::string& prefix,
              std::initializer_list<std::string_view> keys) const
    {
        for (auto&& [key, value] : table)
            if (std::find(keys.begin(), keys.end(), key.str()) == keys.end())
                fail(&value, "unknown key '" + prefix + std::string(key.str()) + "'");
    }

    // Relative paths are taken from the folder of the kit file.
    std::string expand(const toml::node& node, const std::string& key, std::string path) const
    {
        for (const std::string token : {"${PDK_ROOT}", "$PDK_ROOT"}) {
            for (std::size_t at = path.find(token); at != std::string::npos; at = path.find(token, at)) {
                const char* root = std::getenv("PDK_ROOT");
                if (!root || !*root) fail(&node, "key '" + key + "' uses $PDK_ROOT, which is not set");
                path.replace(at, token.size(), root);
                at += std::string(root).size();
            }
        }
        if (path.find('$') != std::string::npos)
            fail(&node, "key '" + key + "' holds an unknown variable: " + path);

        fs::path resolved(path);
        if (resolved.is_relative()) resolved = fs::absolute(folder_ / resolved);
        return resolved.lexically_normal().string();
    }

    std::string existing(const toml::node& node, const std::string& key, const std::string& path) const
    {
        std::error_code error;
        if (!fs::is_regular_file(path, error))
            fail(&node, "key '" + key + "' names a missing file: " + path);
        return path;
    }

    std::string file_key(const toml::table& table, const std::string& prefix, const std::string& key,
                         bool root = false) const
    {
        const toml::node& node = require(table, prefix, key, root);
        return existing(node, prefix + key, expand(node, prefix + key, text(node, prefix + key)));
    }

private:
    std::string file_;
    fs::path folder_;
};

// ---------------------------------------------------------------------------
// Sections of the kit file
// ---------------------------------------------------------------------------
void read_netlist(const Reader& reader, const toml::table& root, Kit& kit)
{
    const toml::table& netlist = reader.table(reader.require(root, "", "netlist", true), "netlist");
    const std::string prefix = "netlist.";

    const toml::node& source = reader.require(netlist, prefix, "source");
    kit.netlist_source = reader.text(source, "netlist.source");

    if (kit.netlist_source == "magic") {
        reader.only(netlist, prefix, {"source", "gds", "magicrc"});
        kit.gds = reader.file_key(netlist, prefix, "gds");
        kit.magicrc = reader.file_key(netlist, prefix, "magicrc");
    } else if (kit.netlist_source == "spice") {
        reader.only(netlist, prefix, {"source", "spice"});
        kit.spice = reader.file_key(netlist, prefix, "spice");
    } else {
        reader.fail(&source, "key 'netlist.source' must be \"magic\" or \"spice\", not \"" +
                                 kit.netlist_source + "\"");
    }
}

void read_supplies(const Reader& reader, const toml::table& root, Kit& kit)
{
    const toml::node& node = reader.require(root, "", "supplies", true);
    const toml::table& supplies = reader.table(node, "supplies");

    bool high = false, low = false;
    for (auto&& [port, value] : supplies) {
        std::string key = "supplies." + std::string(port.str());
        std::string level = reader.text(value, key);
        if (level != "vdd" && level != "0")
            reader.fail(&value, "key '" + key + "' must be \"vdd\" or \"0\", not \"" + level + "\"");
        high = high || level == "vdd";
        low = low || level == "0";
        kit.supplies[std::string(port.str())] = level;
    }
    if (!high || !low) reader.fail(&node, "table 'supplies' needs at least one \"vdd\" and one \"0\" port");
}

void read_driver(const Reader& reader, const toml::table& root, Kit& kit)
{
    const toml::table& driver = reader.table(reader.require(root, "", "driver", true), "driver");
    const std::string prefix = "driver.";

    reader.only(driver, prefix, {"cell", "input", "output"});
    kit.driver_cell = reader.text(reader.require(driver, prefix, "cell"), "driver.cell");
    kit.driver_input = reader.text(reader.require(driver, prefix, "input"), "driver.input");
    kit.driver_output = reader.text(reader.require(driver, prefix, "output"), "driver.output");
}

void read_corners(const Reader& reader, const toml::table& root, Kit& kit)
{
    const toml::node& liberty_node = reader.require(root, "", "liberty", true);
    const std::string liberty = reader.text(liberty_node, "liberty");
    if (liberty.find("{corner}") == std::string::npos)
        reader.fail(&liberty_node, "key 'liberty' must contain {corner}");

    const toml::node& node = reader.require(root, "", "corner", true);
    const toml::array& corners = reader.array(node, "corner");
    if (corners.empty()) reader.fail(&node, "kit has no [[corner]]");

    const std::set<std::string> sections = model_sections(kit.models);

    for (std::size_t index = 0; index < corners.size(); ++index) {
        const std::string prefix = "corner[" + std::to_string(index) + "].";
        const toml::table& entry = reader.table(corners[index], "corner[" + std::to_string(index) + "]");
        reader.only(entry, prefix, {"name", "section", "vdd", "temperature"});

        KitCorner corner;
        const toml::node& name = reader.require(entry, prefix, "name");
        corner.name = reader.text(name, prefix + "name");
        for (const KitCorner& other : kit.corners)
            if (other.name == corner.name) reader.fail(&name, "corner '" + corner.name + "' is given twice");

        const toml::node& section = reader.require(entry, prefix, "section");
        corner.section = reader.text(section, prefix + "section");
        if (!sections.count(lower(corner.section)))
            reader.fail(&section, "section '" + corner.section + "' is not in " + kit.models);

        const toml::node& vdd = reader.require(entry, prefix, "vdd");
        corner.vdd = reader.number(vdd, prefix + "vdd");
        if (corner.vdd <= 0) reader.fail(&vdd, "key '" + prefix + "vdd' must be positive");
        corner.temperature = reader.number(reader.require(entry, prefix, "temperature"), prefix + "temperature");

        std::string path = liberty;
        path.replace(path.find("{corner}"), 8, corner.name);
        corner.liberty = reader.existing(liberty_node, "liberty", reader.expand(liberty_node, "liberty", path));

        kit.corners.push_back(corner);
    }
}

void read_cells(const Reader& reader, const toml::table& root, Kit& kit)
{
    const toml::node& node = reader.require(root, "", "cell", true);
    const toml::array& cells = reader.array(node, "cell");
    if (cells.empty()) reader.fail(&node, "kit has no [[cell]]");

    for (std::size_t index = 0; index < cells.size(); ++index) {
        const std::string prefix = "cell[" + std::to_string(index) + "].";
        const toml::table& entry = reader.table(cells[index], "cell[" + std::to_string(index) + "]");
        reader.only(entry, prefix, {"name", "counterpart", "no_counterpart", "ties", "shipped"});

        KitCell cell;
        cell.line = static_cast<int>(entry.source().begin.line);
        const toml::node& name = reader.require(entry, prefix, "name");
        cell.name = reader.text(name, prefix + "name");
        for (const KitCell& other : kit.cells)
            if (other.name == cell.name) reader.fail(&name, "cell '" + cell.name + "' is given twice");

        if (const toml::node* counterpart = entry.get("counterpart"))
            cell.counterpart = reader.text(*counterpart, prefix + "counterpart", true);
        if (const toml::node* reason = entry.get("no_counterpart"))
            cell.no_counterpart = reader.text(*reason, prefix + "no_counterpart");
        if (cell.counterpart.empty() && cell.no_counterpart.empty())
            reader.fail(&entry, "cell '" + cell.name + "' needs 'counterpart' or 'no_counterpart'");
        if (!cell.counterpart.empty() && !cell.no_counterpart.empty())
            reader.fail(&entry, "cell '" + cell.name + "' has both 'counterpart' and 'no_counterpart'");

        if (const toml::node* ties = entry.get("ties")) {
            for (auto&& [pin, level] : reader.table(*ties, prefix + "ties")) {
                std::string key = prefix + "ties." + std::string(pin.str());
                const auto* value = level.as_integer();
                if (!value || (value->get() != 0 && value->get() != 1))
                    reader.fail(&level, "key '" + key + "' must be 0 or 1");
                cell.ties[std::string(pin.str())] = value->get() == 1;
            }
        }

        if (const toml::node* shipped = entry.get("shipped")) {
            for (auto&& [pin, attribute] : reader.table(*shipped, prefix + "shipped")) {
                const std::string key = prefix + "shipped." + std::string(pin.str());
                const std::string name = reader.text(attribute, key);
                if (name != "capacitance" && name != "rise_capacitance" && name != "fall_capacitance")
                    reader.fail(&attribute, "key '" + key + "' must be \"capacitance\", \"rise_capacitance\" or "
                                            "\"fall_capacitance\", not \"" + name + "\"");
                cell.shipped[std::string(pin.str())] = name;
            }
        }

        kit.cells.push_back(cell);
    }
}

void read_skew(const Reader& reader, const toml::table& root, Kit& kit)
{
    const toml::node* node = root.get("skew");
    if (!node) return;
    const toml::table& skew = reader.table(*node, "skew");
    const std::string prefix = "skew.";
    reader.only(skew, prefix, {"cells", "figure", "predicted", "min_pct"});

    const toml::node& cells_node = reader.require(skew, prefix, "cells");
    const toml::array& cells = reader.array(cells_node, "skew.cells");
    if (cells.empty()) reader.fail(&cells_node, "key 'skew.cells' names no cell");
    for (std::size_t index = 0; index < cells.size(); ++index) {
        const std::string name = reader.text(cells[index], "skew.cells[" + std::to_string(index) + "]");
        if (std::none_of(kit.cells.begin(), kit.cells.end(), [&](const KitCell& cell) { return cell.name == name; }))
            reader.fail(&cells[index], "skew cell '" + name + "' is not an audited [[cell]]");
        if (std::find(kit.skew.cells.begin(), kit.skew.cells.end(), name) != kit.skew.cells.end())
            reader.fail(&cells[index], "skew cell '" + name + "' is given twice");
        kit.skew.cells.push_back(name);
    }

    // figure as CELL/PIN/EDGE
    const toml::node& figure = reader.require(skew, prefix, "figure");
    const std::string text = reader.text(figure, "skew.figure");
    const auto first = text.find('/');
    const auto last = text.rfind('/');
    if (first == std::string::npos || first == last || first == 0 || last + 1 == text.size())
        reader.fail(&figure, "key 'skew.figure' must be CELL/PIN/EDGE, not \"" + text + "\"");
    kit.skew.figure_cell = text.substr(0, first);
    kit.skew.figure_pin = text.substr(first + 1, last - first - 1);
    kit.skew.figure_edge = text.substr(last + 1);
    if (kit.skew.figure_edge != "rise" && kit.skew.figure_edge != "fall")
        reader.fail(&figure, "key 'skew.figure' ends in '" + kit.skew.figure_edge + "', not rise or fall");
    if (std::find(kit.skew.cells.begin(), kit.skew.cells.end(), kit.skew.figure_cell) == kit.skew.cells.end())
        reader.fail(&figure, "key 'skew.figure' names cell '" + kit.skew.figure_cell + "', which is not swept");

    // predicted sense and least size go together
    const toml::node* predicted = skew.get("predicted");
    const toml::node* least = skew.get("min_pct");
    if (!predicted != !least) reader.fail(&skew, "keys 'skew.predicted' and 'skew.min_pct' must be given together");
    if (predicted) {
        kit.skew.predicted = reader.text(*predicted, "skew.predicted");
        if (kit.skew.predicted != "larger" && kit.skew.predicted != "smaller")
            reader.fail(predicted, "key 'skew.predicted' must be \"larger\" or \"smaller\"");
        kit.skew.min_pct = reader.number(*least, "skew.min_pct");
        if (!(kit.skew.min_pct > 0)) reader.fail(least, "key 'skew.min_pct' must be positive");
    }
}

void read_rings(const Reader& reader, const toml::table& root, Kit& kit)
{
    const toml::node* node = root.get("ring");
    if (!node) return;
    const toml::array& rings = reader.array(*node, "ring");
    for (std::size_t index = 0; index < rings.size(); ++index) {
        const std::string prefix = "ring[" + std::to_string(index) + "].";
        const toml::table& entry = reader.table(rings[index], "ring[" + std::to_string(index) + "]");
        reader.only(entry, prefix, {"name", "cell", "input", "output", "stages", "ties"});

        KitRing ring;
        ring.line = static_cast<int>(entry.source().begin.line);
        const toml::node& name = reader.require(entry, prefix, "name");
        ring.name = reader.text(name, prefix + "name");
        for (const KitRing& other : kit.rings)
            if (other.name == ring.name) reader.fail(&name, "ring '" + ring.name + "' is given twice");

        const toml::node& cell = reader.require(entry, prefix, "cell");
        ring.cell = reader.text(cell, prefix + "cell");
        if (std::none_of(kit.cells.begin(), kit.cells.end(), [&](const KitCell& c) { return c.name == ring.cell; }))
            reader.fail(&cell, "ring cell '" + ring.cell + "' is not an audited [[cell]]");
        ring.input = reader.text(reader.require(entry, prefix, "input"), prefix + "input");
        ring.output = reader.text(reader.require(entry, prefix, "output"), prefix + "output");

        // an odd count of inverting stages oscillates
        const toml::node& stages = reader.require(entry, prefix, "stages");
        const auto* count = stages.as_integer();
        if (!count || count->get() < 3 || count->get() % 2 == 0)
            reader.fail(&stages, "key '" + prefix + "stages' must be an odd whole number of at least 3");
        ring.stages = static_cast<int>(count->get());

        if (const toml::node* ties = entry.get("ties")) {
            for (auto&& [pin, level] : reader.table(*ties, prefix + "ties")) {
                const std::string key = prefix + "ties." + std::string(pin.str());
                const auto* value = level.as_integer();
                if (!value || (value->get() != 0 && value->get() != 1))
                    reader.fail(&level, "key '" + key + "' must be 0 or 1");
                if (std::string(pin.str()) == ring.input || std::string(pin.str()) == ring.output)
                    reader.fail(&level, "key '" + key + "' ties the ring's own input or output");
                ring.ties[std::string(pin.str())] = value->get() == 1;
            }
        }
        kit.rings.push_back(ring);
    }

    if (const toml::node* variants = root.get("ring_variants")) {
        const toml::table& table = reader.table(*variants, "ring_variants");
        reader.only(table, "ring_variants.", {"schematic", "discrete_models"});
        if (table.get("schematic")) kit.ring_variants.schematic = reader.file_key(table, "ring_variants.", "schematic");
        if (table.get("discrete_models"))
            kit.ring_variants.discrete_models = reader.file_key(table, "ring_variants.", "discrete_models");
        if (kit.rings.empty()) reader.fail(variants, "[ring_variants] is given, but the kit has no [[ring]]");
    }

    // input edge of the ring cells' tables
    if (const toml::node* timing = root.get("timing")) {
        const toml::table& table = reader.table(*timing, "timing");
        reader.only(table, "timing.", {"waveform", "transitions", "loads", "path"});
        for (const char* axis : {"transitions", "loads"}) {
            const toml::node* node = table.get(axis);
            if (!node) continue;
            const std::string key = std::string("timing.") + axis;
            const toml::array& values = reader.array(*node, key);
            for (std::size_t index = 0; index < values.size(); ++index) {
                const double value = reader.number(values[index], key + "[" + std::to_string(index) + "]");
                if (!(value > 0)) reader.fail(&values[index], "key '" + key + "' holds a value that is not positive");
                (std::string(axis) == "loads" ? kit.timing.loads : kit.timing.transitions).push_back(value);
            }
        }
        if (kit.rings.empty()) reader.fail(timing, "[timing] is given, but the kit has no [[ring]]");

        // path stages by ring name, with the driver cell's ring for the drivers and side loads
        if (const toml::node* path = table.get("path")) {
            const toml::array& names = reader.array(*path, "timing.path");
            if (names.empty()) reader.fail(path, "key 'timing.path' names no ring");
            for (std::size_t index = 0; index < names.size(); ++index) {
                const std::string key = "timing.path[" + std::to_string(index) + "]";
                const std::string name = reader.text(names[index], key);
                const bool known = std::any_of(kit.rings.begin(), kit.rings.end(),
                                               [&](const KitRing& ring) { return ring.name == name; });
                if (!known) reader.fail(&names[index], "key '" + key + "' names no [[ring]] of the kit: " + name);
                kit.timing.path.push_back(name);
            }
            const bool driver = std::any_of(kit.rings.begin(), kit.rings.end(),
                                            [&](const KitRing& ring) { return ring.cell == kit.driver_cell; });
            if (!driver)
                reader.fail(path, "key 'timing.path' needs a [[ring]] of the driver cell " + kit.driver_cell);
        }
        if (const toml::node* waveform = table.get("waveform")) {
            const toml::array& points = reader.array(*waveform, "timing.waveform");
            for (std::size_t index = 0; index < points.size(); ++index) {
                const std::string key = "timing.waveform[" + std::to_string(index) + "]";
                const toml::array& point = reader.array(points[index], key);
                if (point.size() != 2) reader.fail(&points[index], "key '" + key + "' must be [time, share]");
                const double time = reader.number(point[0], key + "[0]");
                const double share = reader.number(point[1], key + "[1]");
                const auto& before = kit.timing.waveform;
                if (!before.empty() && !(time > before.back().first && share >= before.back().second))
                    reader.fail(&points[index], "key '" + key + "' must come later and no lower than the point before");
                if (share < 0 || share > 1) reader.fail(&point[1], "key '" + key + "[1]' is a share of the swing, 0 to 1");
                kit.timing.waveform.emplace_back(time, share);
            }
            const auto& shape = kit.timing.waveform;
            if (shape.size() < 3 || shape.front().second != 0 || shape.back().second != 1)
                reader.fail(waveform, "key 'timing.waveform' needs three points or more, from share 0 to share 1");
        }
    }
}

} // namespace

// ---------------------------------------------------------------------------
// Kit
// ---------------------------------------------------------------------------
const KitCorner& Kit::corner(const std::string& corner_name) const
{
    for (const KitCorner& entry : corners)
        if (entry.name == corner_name) return entry;

    std::string known;
    for (const KitCorner& entry : corners) known += (known.empty() ? "" : ", ") + entry.name;
    throw KitError("kit '" + name + "' has no corner '" + corner_name + "' (corners: " + known + ")");
}

bool Kit::is_supply(const std::string& port) const { return supplies.count(port) != 0; }

// ---------------------------------------------------------------------------
// Loading
// ---------------------------------------------------------------------------
Kit load_kit(const std::string& path)
{
    std::error_code error;
    if (!fs::is_regular_file(path, error)) throw KitError(path + ": kit file not found");

    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& failure) {
        throw KitError(path + ":" + std::to_string(failure.source().begin.line) + ": " +
                       std::string(failure.description()));
    }

    Reader reader(path);
    reader.only(root, "", {"name", "library", "signoff_kit", "counterpart_kit", "kit_median_limit_pct", "liberty",
                           "lef", "models", "osdi", "netlist", "supplies", "driver", "corner", "cell", "skew", "ring",
                           "ring_variants", "timing"});

    Kit kit;
    kit.source_file = path;
    kit.name = reader.text(reader.require(root, "", "name", true), "name");
    kit.library = reader.text(reader.require(root, "", "library", true), "library");
    kit.signoff_kit = reader.text(reader.require(root, "", "signoff_kit", true), "signoff_kit");
    const toml::node& counterpart_kit = reader.require(root, "", "counterpart_kit", true);
    kit.counterpart_kit = reader.text(counterpart_kit, "counterpart_kit");
    if (kit.counterpart_kit == kit.name)
        reader.fail(&counterpart_kit, "key 'counterpart_kit' names the kit itself");
    const toml::node& limit = reader.require(root, "", "kit_median_limit_pct", true);
    kit.kit_median_limit_pct = reader.number(limit, "kit_median_limit_pct");
    if (!(kit.kit_median_limit_pct > 0 && kit.kit_median_limit_pct < 100))
        reader.fail(&limit, "key 'kit_median_limit_pct' must lie between 0 and 100");
    kit.lef = reader.file_key(root, "", "lef", true);
    kit.models = reader.file_key(root, "", "models", true);

    const toml::array& osdi = reader.array(reader.require(root, "", "osdi", true), "osdi");
    for (std::size_t index = 0; index < osdi.size(); ++index) {
        const std::string key = "osdi[" + std::to_string(index) + "]";
        const std::string path_text = reader.text(osdi[index], key);
        kit.osdi.push_back(reader.existing(osdi[index], key, reader.expand(osdi[index], key, path_text)));
    }

    read_netlist(reader, root, kit);
    read_supplies(reader, root, kit);
    read_driver(reader, root, kit);
    read_corners(reader, root, kit);
    read_cells(reader, root, kit);
    read_skew(reader, root, kit);
    read_rings(reader, root, kit);
    return kit;
}

Kit load_kit_by_name(const std::string& kits_dir, const std::string& name)
{
    if (name.empty() || name.find('/') != std::string::npos || name.front() == '.')
        throw KitError("invalid kit name '" + name + "'");

    const std::string path = (fs::path(kits_dir) / (name + ".toml")).string();
    std::error_code error;
    if (!fs::is_regular_file(path, error))
        throw KitError("unknown kit '" + name + "': " + path + " does not exist");

    Kit kit = load_kit(path);
    if (kit.name != name)
        throw KitError(path + ": key 'name' is \"" + kit.name + "\", expected \"" + name + "\"");
    return kit;
}

} // namespace tact

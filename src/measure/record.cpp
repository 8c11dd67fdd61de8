// ---------------------------------------------------------------------------
// record.cpp
// Record direction check and JSON form
// ---------------------------------------------------------------------------
#include "measure/record.h"

#include <climits>
#include <cmath>

#include <fmt/format.h>

namespace tact {

using nlohmann::json;

namespace {

// ---------------------------------------------------------------------------
// Field reader
// ---------------------------------------------------------------------------
class Fields {
public:
    Fields(const json& object, std::string path) : object_(object), path_(std::move(path))
    {
        if (!object_.is_object())
            throw RecordError(path_.empty() ? std::string("record is not a JSON object")
                                            : fmt::format("record field '{}' is not an object", path_));
    }

    std::string name(const char* key) const { return path_.empty() ? key : path_ + "." + key; }

    std::string text(const char* key) const
    {
        const json& value = find(key);
        if (!value.is_string()) throw mistyped(key, "a string");
        return value.get<std::string>();
    }

    double number(const char* key) const
    {
        const json& value = find(key);
        if (!value.is_number()) throw mistyped(key, "a number");
        double number = value.get<double>();
        if (!std::isfinite(number)) throw mistyped(key, "a finite number");
        return number;
    }

    int integer(const char* key) const
    {
        const json& value = find(key);
        if (!value.is_number_integer()) throw mistyped(key, "an integer");
        long long number = value.get<long long>();
        if (number < INT_MIN || number > INT_MAX) throw mistyped(key, "an int");
        return static_cast<int>(number);
    }

    bool flag(const char* key) const
    {
        const json& value = find(key);
        if (!value.is_boolean()) throw mistyped(key, "true or false");
        return value.get<bool>();
    }

    Edge edge(const char* key) const
    {
        std::string value = text(key);
        if (value != "rise" && value != "fall") throw mistyped(key, "rise or fall");
        return parse_edge(value);
    }

    StateClass state_class(const char* key) const
    {
        const std::string value = text(key);
        try {
            return parse_class(value);
        } catch (const std::exception&) {
            throw mistyped(key, "sensitizing, holding, turns_off or driver_off");
        }
    }

    OutputRole role(const char* key) const
    {
        const std::string value = text(key);
        for (OutputRole role : {OutputRole::Switches, OutputRole::Holds, OutputRole::Enables,
                                OutputRole::TurnsOff, OutputRole::Off})
            if (value == role_name(role)) return role;
        throw mistyped(key, "switches, holds, enables, turns_off or off");
    }

    const json& array(const char* key) const
    {
        const json& value = find(key);
        if (!value.is_array()) throw mistyped(key, "an array");
        return value;
    }

    const json& object(const char* key) const
    {
        const json& value = find(key);
        if (!value.is_object()) throw mistyped(key, "an object");
        return value;
    }

private:
    const json& find(const char* key) const
    {
        auto it = object_.find(key);
        if (it == object_.end())
            throw RecordError(fmt::format("record field '{}' is missing", name(key)));
        return *it;
    }

    RecordError mistyped(const char* key, const char* expected) const
    {
        return RecordError(fmt::format("record field '{}' is not {}", name(key), expected));
    }

    const json& object_;
    std::string path_;
};

Windows read_windows(const json& object, const std::string& path)
{
    Fields fields(object, path);
    Windows w;
    w.t_start     = fields.number("t_start");
    w.v_start     = fields.number("v_start");
    w.t_threshold = fields.number("t_threshold");
    w.v_threshold = fields.number("v_threshold");
    w.t_lower     = fields.number("t_lower");
    w.t_upper     = fields.number("t_upper");
    w.q_delay     = fields.number("q_delay");
    w.q_slew      = fields.number("q_slew");
    w.c_delay     = fields.number("c_delay");
    w.c_slew      = fields.number("c_slew");
    w.direction   = fields.integer("direction");
    w.points      = fields.integer("points");
    return w;
}

OutputCheck read_output(const json& object, const std::string& path)
{
    Fields fields(object, path);
    OutputCheck output;
    output.pin           = fields.text("pin");
    output.crossed       = fields.flag("crossed");
    output.t_cross       = fields.number("t_cross");
    output.max_deviation = fields.number("max_deviation");
    output.end_offset    = fields.number("end_offset");
    output.off_current   = fields.number("off_current");
    output.role          = fields.role("role");
    return output;
}

}  // namespace

// ---------------------------------------------------------------------------
// Direction
// ---------------------------------------------------------------------------
std::string describe(const Record& record)
{
    return fmt::format("kit {}, corner {}, cell {}, pin {}, edge {}, state '{}'", record.kit,
                       record.corner, record.cell, record.pin, edge_name(record.edge),
                       record.state);
}

void check_direction(const Record& record)
{
    const int expected = record.edge == Edge::Rise ? 1 : -1;
    if (record.windows.direction != expected)
        throw RecordError(fmt::format("{}: pin step direction is {:+d}, a {} edge must be {:+d}",
                                      describe(record), record.windows.direction,
                                      edge_name(record.edge), expected));
}

// ---------------------------------------------------------------------------
// JSON form
// ---------------------------------------------------------------------------
void to_json(json& document, const Windows& windows)
{
    document = {
        {"t_start",     windows.t_start},
        {"v_start",     windows.v_start},
        {"t_threshold", windows.t_threshold},
        {"v_threshold", windows.v_threshold},
        {"t_lower",     windows.t_lower},
        {"t_upper",     windows.t_upper},
        {"q_delay",     windows.q_delay},
        {"q_slew",      windows.q_slew},
        {"c_delay",     windows.c_delay},
        {"c_slew",      windows.c_slew},
        {"direction",   windows.direction},
        {"points",      windows.points},
    };
}

void from_json(const json& document, Windows& windows)
{
    windows = read_windows(document, "windows");
}

void to_json(json& document, const OutputCheck& output)
{
    document = {
        {"pin",           output.pin},
        {"crossed",       output.crossed},
        {"t_cross",       output.t_cross},
        {"max_deviation", output.max_deviation},
        {"end_offset",    output.end_offset},
        {"off_current",   output.off_current},
        {"role",          role_name(output.role)},
    };
}

void from_json(const json& document, OutputCheck& output)
{
    output = read_output(document, "output");
}

void to_json(json& document, const Record& record)
{
    document = {
        {"kit",            record.kit},
        {"corner",         record.corner},
        {"cell",           record.cell},
        {"pin",            record.pin},
        {"state",          record.state},
        {"edge",           edge_name(record.edge)},
        {"class",          class_name(record.state_class)},
        {"windows",        record.windows},
        {"driver_delay",   record.driver_delay},
        {"outputs",        record.outputs},
        {"verified",       record.verified},
        {"verify_message", record.verify_message},
    };
    if (!record.side_pin.empty())
        document["side"] = {{"pin", record.side_pin}, {"offset", record.side_offset},
                            {"crossing", record.side_crossing}};
}

void from_json(const json& document, Record& record)
{
    Fields fields(document, "");
    Record r;
    r.kit            = fields.text("kit");
    r.corner         = fields.text("corner");
    r.cell           = fields.text("cell");
    r.pin            = fields.text("pin");
    r.state          = fields.text("state");
    r.edge           = fields.edge("edge");
    r.state_class    = fields.state_class("class");
    r.windows        = read_windows(fields.object("windows"), "windows");
    r.driver_delay   = fields.number("driver_delay");
    r.verified       = fields.flag("verified");
    r.verify_message = fields.text("verify_message");

    const auto& outputs = fields.array("outputs");
    for (std::size_t k = 0; k < outputs.size(); ++k)
        r.outputs.push_back(read_output(outputs[k], fmt::format("outputs[{}]", k)));

    if (document.contains("side")) {
        Fields side(fields.object("side"), "side");
        r.side_pin      = side.text("pin");
        r.side_offset   = side.number("offset");
        r.side_crossing = side.number("crossing");
        if (r.side_pin.empty()) throw RecordError("record: side.pin is empty");
    }

    record = std::move(r);
}

}  // namespace tact

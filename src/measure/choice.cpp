// ---------------------------------------------------------------------------
// choice.cpp
// Written capacitance and Miller part of a pin edge
// ---------------------------------------------------------------------------
#include "measure/choice.h"

#include <algorithm>
#include <cmath>
#include <set>

#include <fmt/format.h>

namespace tact {

namespace {

bool positive(double value) { return std::isfinite(value) && value > 0; }

void check_same(const std::string& field, const std::string& value, const std::string& expected,
                const Record& record)
{
    if (value != expected)
        throw ChoiceError(fmt::format("{}: records of one pin edge mix {} '{}' and '{}'",
                                      describe(record), field, expected, value));
}

// Larger C_delay wins; equal values go to the lower state text so that the
// choice does not depend on record order.
bool larger(const Record& candidate, const Record& best)
{
    if (candidate.windows.c_delay != best.windows.c_delay)
        return candidate.windows.c_delay > best.windows.c_delay;
    return candidate.state < best.state;
}

HoldingMiss holding_miss(const Record& record)
{
    HoldingMiss miss;
    miss.state   = record.state;
    miss.message = record.verify_message;
    for (const OutputCheck& output : record.outputs)
        if (output.max_deviation >= miss.bump) {
            miss.output = output.pin;
            miss.bump   = output.max_deviation;
        }
    return miss;
}

std::string output_note(const Record& record)
{
    std::string note;
    for (const OutputCheck& output : record.outputs) {
        std::string part;
        if (output.role == OutputRole::TurnsOff)
            part = fmt::format("{} turned off, ends {:+.1f} % of vdd from its rail", output.pin,
                               100 * output.end_offset);
        else if (output.role == OutputRole::Off)
            part = fmt::format("{} off", output.pin);
        else if (output.role == OutputRole::Enables)
            part = fmt::format("{} enabled", output.pin);
        if (part.empty()) continue;
        note += (note.empty() ? "" : "; ") + part;
    }
    return note;
}

}  // namespace

// ---------------------------------------------------------------------------
// State choice
// ---------------------------------------------------------------------------
PinEdgeValue choose_value(const std::vector<Record>& records)
{
    if (records.empty()) throw ChoiceError("no records for a pin edge, so no value is written");

    // one pin edge
    const Record& first = records.front();
    std::set<std::string> states;
    for (const Record& record : records) {
        check_same("kit", record.kit, first.kit, record);
        check_same("corner", record.corner, first.corner, record);
        check_same("cell", record.cell, first.cell, record);
        check_same("pin", record.pin, first.pin, record);
        check_same("edge", edge_name(record.edge), edge_name(first.edge), record);
        if (!states.insert(record.state).second)
            throw ChoiceError(fmt::format("{}: state appears in more than one record",
                                          describe(record)));
    }

    // every state usable
    std::vector<const Record*> holding;
    std::vector<HoldingMiss> misses;
    for (const Record& record : records) {
        check_direction(record);
        if (!positive(record.windows.c_delay) || !positive(record.windows.c_slew))
            throw ChoiceError(fmt::format("{}: C_delay {} F and C_slew {} F must both be positive",
                                          describe(record), record.windows.c_delay,
                                          record.windows.c_slew));
        if (record.state_class == StateClass::Holding && !record.verified) {
            misses.push_back(holding_miss(record));
            continue;
        }
        if (!record.verified)
            throw ChoiceError(fmt::format("{}: {} state failed verification ({}), so no value is "
                                          "written", describe(record), class_name(record.state_class),
                                          record.verify_message));
        if (record.state_class == StateClass::Holding) holding.push_back(&record);
    }

    // written state
    const bool any_sensitizing = std::any_of(records.begin(), records.end(), [](const Record& r) {
        return r.state_class == StateClass::Sensitizing;
    });
    const Record* written = nullptr;
    for (const Record& record : records) {
        if (any_sensitizing && record.state_class != StateClass::Sensitizing) continue;
        if (!any_sensitizing && record.state_class == StateClass::Holding && !record.verified) continue;
        if (!written || larger(record, *written)) written = &record;
    }
    if (!written)
        throw ChoiceError(fmt::format("{}: no state passed its verification, so no value is written",
                                      describe(first)));

    PinEdgeValue value;
    value.kit              = first.kit;
    value.corner           = first.corner;
    value.cell             = first.cell;
    value.pin              = first.pin;
    value.edge             = first.edge;
    value.state            = written->state;
    value.c_delay          = written->windows.c_delay;
    value.c_slew           = written->windows.c_slew;
    value.from_sensitizing = any_sensitizing;
    value.holding_misses   = misses;
    value.note             = output_note(*written);

    // Miller part
    if (!any_sensitizing) {
        value.miller_note = "no sensitizing state";
        return value;
    }
    if (!misses.empty()) {
        value.miller_note = fmt::format("holding state '{}' failed ({} bump {:.1f} % of vdd)", misses.front().state,
                                        misses.front().output, 100 * misses.front().bump);
        return value;
    }
    if (holding.empty()) {
        value.miller_note = "no holding state";
        return value;
    }
    double least_delay = holding.front()->windows.c_delay;
    double least_slew  = holding.front()->windows.c_slew;
    for (const Record* record : holding) {
        least_delay = std::min(least_delay, record->windows.c_delay);
        least_slew  = std::min(least_slew, record->windows.c_slew);
    }
    value.miller_delay = value.c_delay - least_delay;
    value.miller_slew  = value.c_slew - least_slew;
    return value;
}

// ---------------------------------------------------------------------------
// Pin capacitance
// ---------------------------------------------------------------------------
double pin_capacitance(const PinEdgeValue& rise, const PinEdgeValue& fall)
{
    const std::string where = fmt::format("kit {}, corner {}, cell {}, pin {}", rise.kit,
                                          rise.corner, rise.cell, rise.pin);
    if (rise.kit != fall.kit || rise.corner != fall.corner || rise.cell != fall.cell
        || rise.pin != fall.pin)
        throw ChoiceError(fmt::format("{}: cannot be averaged with kit {}, corner {}, cell {}, "
                                      "pin {}", where, fall.kit, fall.corner, fall.cell, fall.pin));
    if (rise.edge == fall.edge)
        throw ChoiceError(fmt::format("{}: capacitance needs one rise and one fall value, got two "
                                      "{} values", where, edge_name(rise.edge)));
    if (!positive(rise.c_delay) || !positive(fall.c_delay))
        throw ChoiceError(fmt::format("{}: {} {} F and {} {} F must both be positive", where,
                                      edge_name(rise.edge), rise.c_delay, edge_name(fall.edge),
                                      fall.c_delay));
    return 0.5 * (rise.c_delay + fall.c_delay);
}

}  // namespace tact

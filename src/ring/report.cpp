// ---------------------------------------------------------------------------
// report.cpp
// Ring correlation rows, attribution and measured frequencies
// ---------------------------------------------------------------------------
#include "ring/report.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include <fmt/format.h>

#include "audit/text_table.h"
#include "ring/transistor.h"

namespace tact {

namespace {

void require_period(double value, const RingRow& row, const char* name)
{
    if (!std::isfinite(value) || value <= 0)
        throw std::runtime_error(fmt::format("{} {} at {}: {} period {} is not a positive number", row.kit, row.ring,
                                             row.corner, name, value));
}

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> split_fields(const std::string& line)
{
    std::vector<std::string> fields;
    std::stringstream stream(line);
    std::string field;
    while (std::getline(stream, field, ',')) fields.push_back(trim(field));
    if (!line.empty() && line.back() == ',') fields.push_back("");
    return fields;
}

const MeasuredRow* measured_for(const std::optional<MeasuredFile>& measured, const RingRow& row)
{
    if (!measured) return nullptr;
    for (const auto& entry : measured->rows)
        if (entry.kit == row.kit && entry.ring == row.ring && entry.corner == row.corner) return &entry;
    return nullptr;
}

std::string pico(double seconds) { return fmt::format("{:.1f}", seconds * 1e12); }
std::string pico2(double seconds) { return fmt::format("{:.2f}", seconds * 1e12); }
std::string percent(double share) { return fmt::format("{:+.2f}", 100 * share); }
std::string percent_or_dash(const std::optional<double>& share) { return share ? percent(*share) : "-"; }

}  // namespace

// ---------------------------------------------------------------------------
// Attribution
// ---------------------------------------------------------------------------
Attribution attribute(const RingRow& row)
{
    require_period(row.way1, row, "way 1");
    require_period(row.way2, row, "way 2");
    require_period(row.way3, row, "way 3");
    require_period(row.way4, row, "way 4");
    if (row.stages < 1) throw std::runtime_error(fmt::format("{} {} at {}: no stages", row.kit, row.ring, row.corner));

    Attribution parts;
    parts.way2_error = (row.way2 - row.way1) / row.way1;
    parts.way3_error = (row.way3 - row.way1) / row.way1;
    parts.way4_error = (row.way4 - row.way1) / row.way1;
    parts.capacitance = (row.way3 - row.way2) / row.way1;
    parts.table = row.stages * (row.rise.table_gap() + row.fall.table_gap()) / row.way1;
    parts.waveform = -row.stages * (row.rise.waveform_gap() + row.fall.waveform_gap()) / row.way1;
    parts.residue = parts.way3_error - parts.capacitance - parts.table - parts.waveform;

    if (row.schematic) {
        require_period(*row.schematic, row, "schematic");
        parts.extraction = (row.way1 - *row.schematic) / row.way1;
    }
    if (row.discrete) {
        require_period(*row.discrete, row, "discrete-bin");
        parts.model_set = (row.way1 - *row.discrete) / row.way1;
    }
    return parts;
}

// ---------------------------------------------------------------------------
// Ring gate
// ---------------------------------------------------------------------------
RingVerdict judge_ring(double way4_error, bool built, bool listed)
{
    if (!std::isfinite(way4_error)) throw std::runtime_error("the way-4 error is not a number");
    if (!built) {
        if (listed) throw std::runtime_error("a ring cell of a corner that is not built is listed as left out");
        return RingVerdict::NotJudged;
    }
    const bool passes = std::fabs(way4_error) <= ring_gate_limit;
    if (passes) return listed ? RingVerdict::ListedPass : RingVerdict::Written;
    return listed ? RingVerdict::LeftOut : RingVerdict::UnlistedMiss;
}

std::string timing_left_out_key(const std::string& kit, const std::string& cell, const std::string& corner)
{
    return fmt::format("{}_timing:liberty:{}/{}/present", kit, cell, corner);
}

std::string timing_corner_key(const std::string& kit, const std::string& corner)
{
    return fmt::format("{}_timing:liberty:{}/present", kit, corner);
}

RingGate apply_ring_gate(std::vector<RingRow>& rows, bool built, const std::vector<PendingRow>& pending)
{
    RingGate gate;
    for (auto& row : rows) {
        const std::string key = timing_left_out_key(row.kit, row.cell, row.corner);
        auto listed = std::find_if(pending.begin(), pending.end(),
                                   [&](const PendingRow& entry) { return entry.key == key; });
        const bool by_ring = listed != pending.end() && listed->reason.rfind(ring_left_out_reason, 0) == 0;
        require_period(row.way1, row, "way 1");
        require_period(row.way4, row, "way 4");
        const double error = row.way4 / row.way1 - 1;
        const std::string figure = fmt::format("{} ring {} at {}: way 4 {:.1f} ps against way 1 {:.1f} ps ({:+.2f} %)",
                                               row.kit, row.ring, row.corner, row.way4 * 1e12, row.way1 * 1e12,
                                               100 * error);
        row.timing = "ring miss";
        switch (judge_ring(error, built, by_ring)) {
        case RingVerdict::Written:
            row.timing = listed == pending.end() ? "written" : "listed";
            break;
        case RingVerdict::LeftOut:
            gate.notes.push_back(fmt::format("{}; {} is left out of the timing library as listed", figure, row.cell));
            break;
        case RingVerdict::NotJudged:
            row.timing = "candidate";
            break;
        case RingVerdict::UnlistedMiss:
            gate.errors.push_back(fmt::format("{}, beyond {:g} %, and signoff/pending does not list {} with a reason "
                                              "starting '{}'", figure, 100 * ring_gate_limit, key,
                                              ring_left_out_reason));
            break;
        case RingVerdict::ListedPass:
            gate.errors.push_back(fmt::format("{}, within {:g} %, so the row {} must be removed", figure,
                                              100 * ring_gate_limit, key));
            row.timing = "written";
            break;
        }
        if (row.timing == "written") gate.written_cells.push_back(row.cell);
    }

    // a corner listed for its tables writes no timing library
    if (rows.empty()) return gate;
    const std::string corner_key = timing_corner_key(rows.front().kit, rows.front().corner);
    if (std::none_of(pending.begin(), pending.end(), [&](const PendingRow& entry) { return entry.key == corner_key; }))
        return gate;
    if (!built) throw std::runtime_error(corner_key + " lists a corner that is not built");
    gate.notes.push_back(fmt::format("{} {}: no timing library is written, as {} lists", rows.front().kit,
                                     rows.front().corner, corner_key));
    for (auto& row : rows)
        if (row.timing == "written") row.timing = "listed";
    gate.written_cells.clear();
    return gate;
}

// ---------------------------------------------------------------------------
// JSON
// ---------------------------------------------------------------------------
namespace {

void gaps_to_json(nlohmann::json& out, const StageGaps& gaps)
{
    out = {{"chain_transition", gaps.chain_transition}, {"chain_load", gaps.chain_load},
           {"table_delay", gaps.table_delay},           {"ramp_delay", gaps.ramp_delay},
           {"ring_transition", gaps.ring_transition},   {"ring_delay", gaps.ring_delay},
           {"waveform_delay", gaps.waveform_delay}};
    if (!gaps.ring_shape.empty()) out["ring_shape"] = gaps.ring_shape;
}

StageGaps gaps_from_json(const nlohmann::json& in)
{
    StageGaps gaps;
    gaps.chain_transition = in.at("chain_transition").get<double>();
    gaps.chain_load = in.at("chain_load").get<double>();
    gaps.table_delay = in.at("table_delay").get<double>();
    gaps.ramp_delay = in.at("ramp_delay").get<double>();
    gaps.ring_transition = in.at("ring_transition").get<double>();
    gaps.ring_delay = in.at("ring_delay").get<double>();
    gaps.waveform_delay = in.at("waveform_delay").get<double>();
    if (in.contains("ring_shape")) gaps.ring_shape = in.at("ring_shape").get<std::vector<double>>();
    return gaps;
}

}  // namespace

void to_json(nlohmann::json& out, const RingRow& row)
{
    out = {{"kit", row.kit},     {"library", row.library}, {"corner", row.corner},       {"ring", row.ring},
           {"cell", row.cell},   {"stages", row.stages},   {"candidate", row.candidate}, {"way1", row.way1},
           {"way2", row.way2},   {"way3", row.way3},       {"way4", row.way4},           {"timing", row.timing}};
    if (row.schematic) out["schematic"] = *row.schematic;
    if (row.discrete) out["discrete"] = *row.discrete;
    gaps_to_json(out["rise"], row.rise);
    gaps_to_json(out["fall"], row.fall);
}

void from_json(const nlohmann::json& in, RingRow& row)
{
    row.kit = in.at("kit").get<std::string>();
    row.library = in.at("library").get<std::string>();
    row.corner = in.at("corner").get<std::string>();
    row.ring = in.at("ring").get<std::string>();
    row.cell = in.at("cell").get<std::string>();
    row.stages = in.at("stages").get<int>();
    row.candidate = in.at("candidate").get<bool>();
    row.way1 = in.at("way1").get<double>();
    row.way2 = in.at("way2").get<double>();
    row.way3 = in.at("way3").get<double>();
    row.way4 = in.at("way4").get<double>();
    row.timing = in.at("timing").get<std::string>();
    row.schematic.reset();
    row.discrete.reset();
    if (in.contains("schematic")) row.schematic = in.at("schematic").get<double>();
    if (in.contains("discrete")) row.discrete = in.at("discrete").get<double>();
    row.rise = gaps_from_json(in.at("rise"));
    row.fall = gaps_from_json(in.at("fall"));
}

// ---------------------------------------------------------------------------
// Fanout-of-two path
// ---------------------------------------------------------------------------
double PathRow::error() const
{
    for (const auto& [value, name] : {std::pair{ngspice, "ngspice"}, std::pair{opensta, "OpenSTA"}})
        if (!std::isfinite(value) || value <= 0)
            throw std::runtime_error(fmt::format("{} {} path, {} variant, {} launch: {} delay {} is not a positive "
                                                 "number", kit, corner, variant, launch, name, value));
    return (opensta - ngspice) / ngspice;
}

void to_json(nlohmann::json& out, const PathRow& row)
{
    out = {{"kit", row.kit},
           {"corner", row.corner},
           {"variant", row.variant},
           {"launch", row.launch},
           {"candidate", row.candidate},
           {"input_transition", row.input_transition},
           {"ngspice", row.ngspice},
           {"opensta", row.opensta}};
}

void from_json(const nlohmann::json& in, PathRow& row)
{
    row.kit = in.at("kit").get<std::string>();
    row.corner = in.at("corner").get<std::string>();
    row.variant = in.at("variant").get<std::string>();
    row.launch = in.at("launch").get<std::string>();
    row.candidate = in.at("candidate").get<bool>();
    row.input_transition = in.at("input_transition").get<double>();
    row.ngspice = in.at("ngspice").get<double>();
    row.opensta = in.at("opensta").get<double>();
}

// ---------------------------------------------------------------------------
// Measured frequencies
// ---------------------------------------------------------------------------
MeasuredFile read_measured(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": measured frequency file not found");

    MeasuredFile file;
    file.path = path;
    const std::vector<std::string> header = {"kit", "ring", "stages", "corner", "frequency_mhz"};
    bool header_seen = false;
    std::set<std::tuple<std::string, std::string, std::string>> seen;
    std::string line;
    int number = 0;
    auto fail = [&](const std::string& message) -> std::runtime_error {
        return std::runtime_error(fmt::format("{}:{}: {}", path, number, message));
    };

    while (std::getline(in, line)) {
        ++number;
        const std::string text = trim(line);
        if (text.empty()) continue;

        // comments, one of which gives the source
        if (text.front() == '#') {
            const std::string body = trim(text.substr(1));
            if (body.rfind("source:", 0) == 0) {
                if (!file.source.empty()) throw fail("a second '# source:' line");
                file.source = trim(body.substr(7));
                if (file.source.empty()) throw fail("'# source:' names no source");
            }
            continue;
        }

        const auto fields = split_fields(text);
        if (!header_seen) {
            if (fields != header)
                throw fail("expected the header kit,ring,stages,corner,frequency_mhz, not '" + text + "'");
            header_seen = true;
            continue;
        }
        if (fields.size() != header.size())
            throw fail(fmt::format("{} fields where 5 are expected: '{}'", fields.size(), text));

        MeasuredRow row;
        row.line = number;
        row.kit = fields[0];
        row.ring = fields[1];
        row.corner = fields[3];
        for (size_t k : {0, 1, 3})
            if (fields[k].empty()) throw fail("empty field '" + header[k] + "'");

        size_t used = 0;
        try {
            const long stages = std::stol(fields[2], &used);
            if (used != fields[2].size() || stages < 1) throw std::invalid_argument("stages");
            row.stages = static_cast<int>(stages);
        } catch (const std::exception&) {
            throw fail("stages '" + fields[2] + "' is not a whole number of at least 1");
        }
        try {
            row.frequency_mhz = std::stod(fields[4], &used);
            if (used != fields[4].size()) throw std::invalid_argument("frequency");
        } catch (const std::exception&) {
            throw fail("frequency_mhz '" + fields[4] + "' is not a number");
        }
        if (!std::isfinite(row.frequency_mhz) || row.frequency_mhz <= 0)
            throw fail("frequency_mhz '" + fields[4] + "' is not a positive number");

        if (!seen.insert({row.kit, row.ring, row.corner}).second)
            throw fail(fmt::format("{} {} at {} is given twice", row.kit, row.ring, row.corner));
        file.rows.push_back(row);
    }

    number = 0;
    if (file.source.empty()) throw fail("no '# source:' line, which must say where the frequencies were measured");
    if (!header_seen) throw fail("no header line");
    if (file.rows.empty()) throw fail("no measured row");
    return file;
}

void match_measured(const MeasuredFile& measured, const std::vector<RingRow>& rows)
{
    std::set<std::string> kits;
    for (const auto& row : rows) kits.insert(row.kit);

    for (const auto& entry : measured.rows) {
        auto fail = [&](const std::string& message) {
            return std::runtime_error(fmt::format("{}:{}: {}", measured.path, entry.line, message));
        };
        if (!kits.count(entry.kit)) throw fail("kit '" + entry.kit + "' is not in the ring report");

        const RingRow* match = nullptr;
        for (const auto& row : rows)
            if (row.kit == entry.kit && row.ring == entry.ring && row.corner == entry.corner) match = &row;
        if (!match)
            throw fail(fmt::format("ring '{}' of {} at '{}' is not in the ring report", entry.ring, entry.kit,
                                   entry.corner));
        if (match->stages != entry.stages)
            throw fail(fmt::format("{} {} has {} stages in the report, not {}", entry.kit, entry.ring, match->stages,
                                   entry.stages));
    }
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------
void write_ring_text(std::ostream& out, const std::string& command, const std::vector<RingRow>& rows,
                     const std::optional<MeasuredFile>& measured)
{
    using Align = TextTable::Align;
    out << "Generated by: " << command << "\n";
    out << "TACT ring correlation, ways 1 to 4 with the attribution of the way-3 error\n";
    if (measured)
        out << "Measured frequencies: " << measured->path << ", source: " << measured->source << "\n";
    else
        out << "Measured frequencies: none given\n";

    // periods
    out << "\nPeriods. Way 1 is the ring in ngspice with the audit's netlists and models, way 2 the opened\n"
           "chain in OpenSTA with the shipped Liberty, way 3 the same chain with TACT's capacitances, and\n"
           "way 4 the chain on the ring cells' timing library from TACT. Way 3 loads each ring pin as a max\n"
           "analysis takes it from that timing library, at the greatest value of its capacitance range (the\n"
           "range table below). Errors are against way 1. A corner marked candidate is left out by its kit\n"
           "median, and its capacitances come from the candidate library. Use case 3's acceptance is way 3\n"
           "within 10 % of way 1 at a built corner, judged by signoff/KIT_timing.toml. Way 4 is an\n"
           "additional prediction, and the ring gate holds it within 10 % of way 1 at a built corner. timing\n"
           "says whether the ring cell is written to the corner's timing library, left out because its ring\n"
           "misses way 4 (ring miss), left out by a row of signoff/pending on its tables or its corner\n"
           "(listed), or a candidate at a corner that is not built.\n\n";
    TextTable periods;
    for (const char* header : {"kit", "ring"}) periods.column(header, Align::Left);
    periods.column("stages", Align::Right);
    periods.column("corner", Align::Left);
    for (const char* header : {"way1_ps", "way2_ps", "way2_%", "way3_ps", "way3_%", "way4_ps", "way4_%"})
        periods.column(header, Align::Right);
    periods.column("capacitances", Align::Left);
    periods.column("timing", Align::Left);
    if (measured)
        for (const char* header : {"measured_MHz", "measured_ps", "way1_vs_measured_%"})
            periods.column(header, Align::Right);
    for (const auto& row : rows) {
        const Attribution parts = attribute(row);
        std::vector<std::string> cells = {row.kit,        row.ring,         std::to_string(row.stages), row.corner,
                                          pico(row.way1), pico(row.way2),   percent(parts.way2_error),  pico(row.way3),
                                          percent(parts.way3_error), pico(row.way4),
                                          percent(parts.way4_error), row.candidate ? "candidate" : "written",
                                          row.timing};
        if (measured) {
            if (const MeasuredRow* entry = measured_for(measured, row)) {
                const double period = 1e-6 / entry->frequency_mhz;
                cells.push_back(fmt::format("{:.1f}", entry->frequency_mhz));
                cells.push_back(pico(period));
                cells.push_back(percent((row.way1 - period) / period));
            } else {
                cells.insert(cells.end(), {"-", "-", "-"});
            }
        }
        periods.row(cells);
    }
    periods.write(out);

    // attribution
    out << "\nAttribution of the way-3 error, in % of way 1. The capacitance change is way 3 less way 2,\n"
           "the table gap the shipped delay table less ngspice with a ramp input and a linear load, and\n"
           "the waveform gap the ramp-driven stage less the ring's own stage, each counted once per stage\n"
           "and edge. The residue is what the three leave. Extraction is way 1 less the run with the\n"
           "kit's schematic netlist, and the model set way 1 less the run with the kit's discrete-bin\n"
           "models, where the kit has them. They are printed beside the attribution, not taken from it.\n\n";
    TextTable split;
    for (const char* header : {"kit", "ring", "corner"}) split.column(header, Align::Left);
    for (const char* header : {"way3_%", "capacitance_%", "table_%", "waveform_%", "residue_%", "extraction_%",
                               "model_set_%"})
        split.column(header, Align::Right);
    for (const auto& row : rows) {
        const Attribution parts = attribute(row);
        split.row({row.kit, row.ring, row.corner, percent(parts.way3_error), percent(parts.capacitance),
                   percent(parts.table), percent(parts.waveform), percent(parts.residue),
                   percent_or_dash(parts.extraction), percent_or_dash(parts.model_set)});
    }
    split.write(out);

    // stage edges
    out << "\nStage gaps by output edge. The chain's input transition and net load are those of the\n"
           "middle stage of the way-3 chain, and the ring's input transition (20 to 80 %) and delay\n"
           "those of the middle stage of way 1, averaged over the measured cycles.\n\n";
    TextTable stages;
    for (const char* header : {"kit", "ring", "corner", "edge"}) stages.column(header, Align::Left);
    for (const char* header : {"chain_transition_ps", "chain_load_fF", "table_ps", "ramp_ps", "table_gap_ps",
                               "ring_transition_ps", "ring_ps", "waveform_ps", "waveform_gap_ps"})
        stages.column(header, Align::Right);
    for (const auto& row : rows)
        for (const auto& [edge, gaps] : {std::pair<const char*, const StageGaps&>{"rise", row.rise},
                                         std::pair<const char*, const StageGaps&>{"fall", row.fall}})
            stages.row({row.kit, row.ring, row.corner, edge, pico2(gaps.chain_transition),
                        fmt::format("{:.3f}", gaps.chain_load * 1e15), pico2(gaps.table_delay),
                        pico2(gaps.ramp_delay), fmt::format("{:+.2f}", gaps.table_gap() * 1e12),
                        pico2(gaps.ring_transition), pico2(gaps.ring_delay), pico2(gaps.waveform_delay),
                        fmt::format("{:+.2f}", gaps.waveform_gap() * 1e12)});
    stages.write(out);

    // normalised ring edges
    out << "\nNormalised input edge of the middle stage of each ring, the mean of its rising and falling\n"
           "edges, as times in units of the time between the slew thresholds. The 0 % and 100 % points\n"
           "carry the outermost segments on to the rails, because a ring node starts its next edge\n"
           "before it settles.\n\n";
    TextTable shapes;
    for (const char* header : {"kit", "ring", "corner"}) shapes.column(header, Align::Left);
    shapes.column("0%", Align::Right);
    for (double share : edge_shares) shapes.column(fmt::format("{:.0f}%", 100 * share), Align::Right);
    shapes.column("100%", Align::Right);
    for (const auto& row : rows) {
        if (row.rise.ring_shape.empty() && row.fall.ring_shape.empty()) continue;
        std::vector<std::string> cells = {row.kit, row.ring, row.corner};
        for (const auto& [time, share] : normalised_edge(row.rise.ring_shape, row.fall.ring_shape))
            cells.push_back(fmt::format("{:.3f}", time));
        shapes.row(cells);
    }
    shapes.write(out);
}

void write_ring_csv(std::ostream& out, const std::vector<RingRow>& rows, const std::optional<MeasuredFile>& measured)
{
    out << "kit,ring,stages,corner,capacitances,timing,way1_ps,way2_ps,way3_ps,way4_ps,way2_error_pct,"
           "way3_error_pct,way4_error_pct,capacitance_pct,table_pct,waveform_pct,residue_pct,schematic_ps,discrete_ps,extraction_pct,"
           "model_set_pct,measured_mhz,measured_ps\n";
    auto optional_text = [](const std::optional<double>& value, double scale, const char* format) {
        return value ? fmt::format(fmt::runtime(format), *value * scale) : std::string();
    };
    for (const auto& row : rows) {
        const Attribution parts = attribute(row);
        const MeasuredRow* entry = measured_for(measured, row);
        out << fmt::format("{},{},{},{},{},{},{:.2f},{:.2f},{:.2f},{:.2f},{:.3f},{:.3f},{:.3f},{:.3f},{:.3f},{:.3f},{:.3f},"
                           "{},{},{},{},{},{}\n",
                           row.kit, row.ring, row.stages, row.corner, row.candidate ? "candidate" : "written",
                           row.timing, row.way1 * 1e12, row.way2 * 1e12, row.way3 * 1e12, row.way4 * 1e12,
                           100 * parts.way2_error, 100 * parts.way3_error, 100 * parts.way4_error,
                           100 * parts.capacitance, 100 * parts.table, 100 * parts.waveform,
                           100 * parts.residue, optional_text(row.schematic, 1e12, "{:.2f}"),
                           optional_text(row.discrete, 1e12, "{:.2f}"), optional_text(parts.extraction, 100, "{:.3f}"),
                           optional_text(parts.model_set, 100, "{:.3f}"),
                           entry ? fmt::format("{:.3f}", entry->frequency_mhz) : "",
                           entry ? fmt::format("{:.2f}", 1e6 / entry->frequency_mhz) : "");
    }
}

void write_drive_text(std::ostream& out, const std::vector<DriveRow>& rows)
{
    using Align = TextTable::Align;
    out << "\nCapacitance range of the ring pins in the timing library. The pin is measured as the audit\n"
           "measures it, with the driver's input ramped over every input transition of the driver cell's\n"
           "cell_rise table. The range runs from the least to the greatest of those values and the written\n"
           "C_delay, and a max analysis in OpenSTA takes its greatest value as the pin's load, in way 3 and\n"
           "way 4 alike.\n\n";
    TextTable table;
    for (const char* header : {"kit", "corner", "ring", "pin", "edge"}) table.column(header, Align::Left);
    for (const char* header : {"written_fF", "least_fF", "greatest_fF", "greatest_%"}) table.column(header, Align::Right);
    table.column("capacitances", Align::Left);
    for (const auto& row : rows)
        table.row({row.kit, row.corner, row.ring, row.pin, row.edge, fmt::format("{:.3f}", row.written * 1e15),
                   fmt::format("{:.3f}", row.least * 1e15), fmt::format("{:.3f}", row.greatest * 1e15),
                   percent((row.greatest - row.written) / row.written), row.candidate ? "candidate" : "written"});
    table.write(out);
}

void write_path_text(std::ostream& out, const std::vector<PathRow>& rows)
{
    using Align = TextTable::Align;
    out << "\nFanout-of-two path on the ring cells' timing library. The stages follow the kit's [timing]\n"
           "path, every stage output also drives one stage of the driver cell (the last output two), and\n"
           "two driver-cell stages drive the first stage from a 50 ps ramp. The open variant leaves the side\n"
           "stages' outputs open, and the loaded one loads each with one more stage. OpenSTA times the path\n"
           "on the candidate timing library alone, with the input transition that ngspice gives at the first\n"
           "stage input. The error is OpenSTA less ngspice, over ngspice. A corner marked candidate is left\n"
           "out by its kit median.\n\n";
    TextTable table;
    for (const char* header : {"kit", "corner", "variant", "launch"}) table.column(header, Align::Left);
    for (const char* header : {"input_transition_ps", "ngspice_ps", "opensta_ps", "error_%"})
        table.column(header, Align::Right);
    table.column("capacitances", Align::Left);
    for (const auto& row : rows)
        table.row({row.kit, row.corner, row.variant, row.launch, pico2(row.input_transition), pico(row.ngspice),
                   pico(row.opensta), percent(row.error()), row.candidate ? "candidate" : "written"});
    table.write(out);
}

}  // namespace tact

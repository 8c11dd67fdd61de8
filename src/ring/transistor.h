// ---------------------------------------------------------------------------
// transistor.h
// Ring oscillators and ramp-driven ring stages in ngspice
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "engine/kit.h"
#include "engine/netlist.h"
#include "engine/session.h"
#include "measure/edge.h"
#include "measure/waveform.h"
#include "ring/chain.h"

namespace tact {

// ---------------------------------------------------------------------------
// Period
// ---------------------------------------------------------------------------
// The period is taken between these rising crossings, counted from one
constexpr int ring_first_crossing = 6;
constexpr int ring_last_crossing  = 11;

// Times at which samples cross level in the direction of edge, in order
std::vector<double> level_crossings(const Samples& samples, double level, Edge edge);

// (t11 - t6) / 5 of the rising crossings at level. Fewer than 11 crossings
// is an error naming the ring and corner.
double ring_period(const Samples& node, double level, const std::string& ring, const std::string& corner);

// ---------------------------------------------------------------------------
// Set-up
// ---------------------------------------------------------------------------
// Audit: the audit's netlists and the kit's models. Schematic: the kit's
// schematic netlist with the same models. DiscreteModels: the audit's
// netlists with the kit's discrete-bin models.
enum class RingVariant { Audit, Schematic, DiscreteModels };

const char* variant_name(RingVariant variant);

struct RingSetup {
    const Kit* kit = nullptr;
    const KitCorner* corner = nullptr;
    Thresholds thresholds;               // from the corner's Liberty header
    double slew_derate = 0;              // slew_derate_from_library of that header
    RingVariant variant = RingVariant::Audit;

    // One ring of the kit in the circuit, or every ring where empty. A ring
    // alone runs to its own stop, free of the faster ring's time steps.
    std::string only_ring;

    // Subckt of every ring cell: prepare_netlists for Audit and
    // DiscreteModels, schematic_netlists for Schematic
    std::map<std::string, Subckt> netlists;

    std::string ring_template;           // decks/ring.sp
    std::string stage_template;          // decks/ring_stage.sp
    std::string path_template;           // decks/path.sp

    // input edge of the table cases as (time, share) points, a linear ramp
    // where empty; scaled so that its slew thresholds lie one threshold time
    // apart
    std::vector<std::pair<double, double>> waveform;
};

// slew_derate_from_library of a Liberty header. A header without it is an
// error naming the file.
double read_slew_derate(const std::string& liberty_path);

// Ring cells' subckts in the kit's schematic netlist
std::map<std::string, Subckt> schematic_netlists(const Kit& kit);

// Every ring cell of the kit once, in ring order
std::vector<std::string> ring_cells(const Kit& kit);

// ---------------------------------------------------------------------------
// Way 1
// ---------------------------------------------------------------------------
// One output edge of the measured stage, averaged over the cycles between
// the 6th and 11th rising crossings. Transitions are threshold-to-threshold
// times (20 % to 80 % in both kits), not divided by the slew derate.
struct StageEdge {
    double delay             = 0;
    double input_transition  = 0;
    double output_transition = 0;
    int    cycles            = 0;

    // the input edge's crossing times of edge_shares, from the first, in
    // units of its slew-threshold time, averaged over the cycles
    std::vector<double> input_shape;
};

// Shares of the swing at which the shape of a ring edge is taken. A ring
// node starts its next edge before it settles at a rail, so the shape stops
// short of the rails.
inline const std::vector<double> edge_shares = {0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95};

// The mean of a rising and a falling edge shape as (time, share) points, with
// the outermost segments carried on to share 0 and share 1, and time 0 at
// share 0
std::vector<std::pair<double, double>> normalised_edge(const std::vector<double>& rise_shape,
                                                       const std::vector<double>& fall_shape);

struct RingResult {
    std::string ring, cell;
    int    stages           = 0;
    int    measured_stage   = 0;   // stage k drives ring node k + 1 from node k
    double period           = 0;
    int    rising_crossings = 0;   // of ring node 0 at vdd/2
    StageEdge rise, fall;          // by the stage's output edge

    const StageEdge& edge(Edge output_edge) const { return output_edge == Edge::Rise ? rise : fall; }
};

struct RingRun {
    std::string kit, corner;
    RingVariant variant = RingVariant::Audit;
    std::vector<RingResult> rings;   // in the kit's ring order
    double load_seconds      = 0;
    double transient_seconds = 0;
    size_t time_points       = 0;
};

// ring deck with every placeholder filled, title line first
std::vector<std::string> ring_deck(const RingSetup& setup);

// Loads the ring deck into the session and runs its one transient
RingRun run_rings(Session& session, const RingSetup& setup);

// Evaluates one streamed ring transient (no simulator involved)
std::vector<RingResult> evaluate_rings(const RingSetup& setup, const Transient& run);

// ---------------------------------------------------------------------------
// Ramp-driven stages
// ---------------------------------------------------------------------------
// Table gap: the ring cell, tied as in the ring, driven at its ring input by
// a linear ramp whose Liberty transition is given (the full ramp follows from
// the slew thresholds and derate), loaded by a linear capacitor.
struct TableCase {
    std::string ring;
    Edge   output_edge = Edge::Rise;
    double transition  = 0;   // Liberty transition of the input, seconds
    double load        = 0;   // farads
};

// Waveform gap: the same cell driven by a linear ramp with the given
// threshold-to-threshold time, loaded as a ring stage is (the next stage's
// cell, itself loaded by one more stage)
struct WaveformCase {
    std::string ring;
    Edge   output_edge = Edge::Rise;
    double input_transition = 0;   // seconds between the slew thresholds
};

// delay from input to output delay threshold; output_transition is the
// Liberty transition (threshold time divided by the slew derate)
struct StageResult {
    double delay             = 0;
    double output_transition = 0;
};

struct StageRuns {
    std::vector<StageResult> table;      // in the order of the table cases
    std::vector<StageResult> waveform;   // in the order of the waveform cases
    double load_seconds      = 0;
    double transient_seconds = 0;
};

std::vector<std::string> stage_deck(const RingSetup& setup, const std::vector<TableCase>& table,
                                    const std::vector<WaveformCase>& waveform);

// Every case in one circuit, one model load and one transient
StageRuns run_stages(Session& session, const RingSetup& setup, const std::vector<TableCase>& table,
                     const std::vector<WaveformCase>& waveform);

// Table cases in rounds on one circuit of a few cells: the first case of
// each slot is placed in the deck, and each round alters every slot's source
// and load to its next case and runs one transient, because one circuit
// holding every case would step each case at every other case's edges.
// slot_of[k] is the slot of case k, numbered from zero in the order of the
// slots' first cases, and the cases of one slot run in their order. The
// results follow the order of the cases.
StageRuns run_table_rounds(Session& session, const RingSetup& setup, const std::vector<TableCase>& cases,
                           const std::vector<int>& slot_of);

// ---------------------------------------------------------------------------
// Fanout-of-two path
// ---------------------------------------------------------------------------
// The stages are the cells of the kit's [timing] path rings, tied as in their
// rings. Every stage output also drives the input of one more stage of the
// driver cell's ring, and the last output drives two. Two stages of the
// driver cell drive the first stage from a linear ramp of tact_path_ramp. In
// the open variant the outputs of those side stages are open, and in the
// loaded variant each drives one more stage.
// Delay from the first stage input's to the last stage output's delay
// threshold, and the Liberty transition (threshold time over the slew
// derate) at the first stage input, for a rising and a falling launch there
struct PathResult {
    PathVariant variant = PathVariant::Open;
    Edge   launch           = Edge::Rise;
    double delay            = 0;
    double input_transition = 0;
};

std::vector<std::string> path_deck(const RingSetup& setup);

// Both variants in one circuit, one model load and one transient
std::vector<PathResult> run_path(Session& session, const RingSetup& setup);

}  // namespace tact

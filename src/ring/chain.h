// ---------------------------------------------------------------------------
// chain.h
// Opened ring chains timed by OpenSTA
// ---------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "engine/kit.h"
#include "liberty/reader.h"
#include "measure/edge.h"

namespace tact {

class RingChainError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------
// Times in ps, loads in fF. A stage's load is its output net's load for the
// edge that the stage drives in that launch.
struct ChainStage {
    int    index = 0;   // 1 is the first stage
    Edge   input_edge = Edge::Rise, output_edge = Edge::Fall;
    double delay_ps = 0;
    double input_transition_ps = 0, output_transition_ps = 0;
    double load_ff = 0;
    double arrival_ps = 0;
};

struct ChainLaunch {
    Edge   edge = Edge::Rise;
    double arrival_ps = 0;            // at the last stage output
    double input_transition_ps = 0;   // converged
    std::vector<ChainStage> stages;
};

struct ChainResult {
    std::string ring, cell, corner;
    int         way = 0;
    std::string arc_condition;   // `when` of the selected arc, empty where it has none
    double      period_ps = 0;
    int         iterations = 0;
    ChainLaunch rise, fall;      // by launch edge

    const ChainLaunch& launch(Edge edge) const { return edge == Edge::Rise ? rise : fall; }

    // Stage `index` in the launch where it drives `output_edge`
    const ChainStage& stage(int index, Edge output_edge) const;
};

// ---------------------------------------------------------------------------
// Netlist and load scripts
// ---------------------------------------------------------------------------
// Chain of one ring: ports RING_in and RING_out, stages RING_s1 to RING_sN,
// nets RING_n1 to RING_n(N-1), and RING_load on RING_out in place of the
// first stage of the closed ring. Tied pins go to the ports tie_one and tie_zero.
std::string chain_netlist(const Kit& kit);
std::string chain_net(const KitRing& ring, int stage);   // net driven by `stage`

// Load of one net in one launch
struct ChainNetLoad {
    std::string ring, net;
    int    stage = 0;       // the driving stage
    Edge   launch = Edge::Rise, edge = Edge::Rise;
    double shipped_ff = 0;  // what OpenSTA takes from the shipped pin without set_load
    double tact_ff = 0;     // what OpenSTA takes from TACT's pin, its range included
    double value_ff = 0;    // the set_load -subtract_pin_load value
};

std::vector<ChainNetLoad> chain_net_loads(const Kit& kit, const LibertyLibrary& shipped,
                                          const LibertyLibrary& tact);

// Capacitance of a pin for one edge in a max analysis of OpenSTA 3.1, in fF
double sta_max_capacitance_ff(const LibertyLibrary& library, const LibertyPin& pin, Edge edge);

// Writes loads_rise.tcl and loads_fall.tcl into `folder` from the corner's
// shipped library and TACT's pins; `source` names TACT's values in the header
// and `command` the command that generated them in their first line
void write_load_scripts(const Kit& kit, const KitCorner& corner, const LibertyLibrary& shipped,
                        const LibertyLibrary& tact, const std::string& source,
                        const std::filesystem::path& folder, const std::string& command);

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------
struct ChainOptions {
    std::string sta_program = "sta";
    std::string script;        // sta/ring_chain.tcl of the source tree when empty
    double      tolerance = 0.01;
    int         iterations = 20;
};

// Way 2: the shipped Liberty of the corner
std::vector<ChainResult> run_chains_shipped(const Kit& kit, const std::string& corner,
                                            const std::filesystem::path& folder,
                                            const ChainOptions& options = {});

// Way 3: the shipped tables with the loads of loads_rise.tcl and
// loads_fall.tcl, which must already be in `folder`
std::vector<ChainResult> run_chains_tact(const Kit& kit, const std::string& corner,
                                         const std::filesystem::path& folder,
                                         const ChainOptions& options = {});

// Way 4: the ring cells' timing library alone, whose pins carry TACT's
// capacitances, so no load script is read
std::vector<ChainResult> run_chains_timing(const Kit& kit, const std::string& corner,
                                           const std::string& timing_liberty, const std::filesystem::path& folder,
                                           const ChainOptions& options = {});

// Result lines of ring_chain.tcl; `path` names the log in errors
std::vector<ChainResult> parse_chain_output(const std::string& text, const std::string& path, const Kit& kit,
                                            const std::string& corner, int way);

// ---------------------------------------------------------------------------
// Fanout-of-two path
// ---------------------------------------------------------------------------
// The open variant leaves the side stages' outputs open, and the loaded
// variant loads each with one more stage
enum class PathVariant { Open, Loaded };
const char* path_variant_name(PathVariant variant);

// Both variants of the kit's [timing] path in one module: ports
// path_VARIANT_in and path_VARIANT_out, stages path_VARIANT_sK, side stages of
// the driver cell's ring path_VARIANT_side_K_J with their loads in the loaded
// variant. Tied pins go to the ports tie_one and tie_zero.
std::string path_netlist(const Kit& kit);

// Arrival at the path output for one variant and launch, in ps
struct PathArrival {
    PathVariant variant = PathVariant::Open;
    Edge   launch = Edge::Rise;
    double arrival_ps = 0;
};
using PathTransitions = std::map<std::pair<PathVariant, Edge>, double>;   // input transition, ps

// The path on one library alone (sta/path.tcl), with every variant's input
// transition of each launch given. A warning or error of OpenSTA fails.
std::vector<PathArrival> run_path_timing(const Kit& kit, const KitCorner& corner, const std::string& liberty,
                                         const std::filesystem::path& folder, const PathTransitions& transitions,
                                         const ChainOptions& options = {});

// Result lines of path.tcl, one per variant and launch; `path` names the log
std::vector<PathArrival> parse_path_output(const std::string& text, const std::string& path);

}  // namespace tact

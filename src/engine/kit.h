// ---------------------------------------------------------------------------
// kit.h
// Kit descriptions read from kits/*.toml
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace tact {

class KitError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct KitCorner {
    std::string name, section;
    double vdd = 0, temperature = 0;
    std::string liberty;
};

// shipped names, per pin where it differs from the edge's own attribute,
// the shipped Liberty attribute that both edges are compared with
struct KitCell {
    std::string name, counterpart, no_counterpart;
    std::map<std::string, bool> ties;
    std::map<std::string, std::string> shipped;
    int line = 0;
};

// Simultaneous switching sweep: the swept cells, and the pin edge whose
// change at zero skew tact gates prints, with its predicted sense and least
// size where the specification judges it
struct KitSkew {
    std::vector<std::string> cells;
    std::string figure_cell, figure_pin, figure_edge;
    std::string predicted;   // "larger" or "smaller", empty where only reported
    double min_pct = 0;
};

// Ring oscillator of the correlation: stages of one cell, input to output,
// with the cell's other inputs tied. schematic and discrete_models give the
// extra transistor-level runs of a kit that has them.
struct KitRing {
    std::string name, cell, input, output;
    int stages = 0;
    std::map<std::string, bool> ties;
    int line = 0;
};

struct KitRingVariants {
    std::string schematic;         // the kit's schematic netlist of every cell
    std::string discrete_models;   // the kit's discrete-bin model library
};

// Input edge of the ring cells' timing tables: points of (time, share of
// the swing), time in any unit, scaled so that the edge's slew thresholds lie
// one Liberty transition apart. Empty gives a linear ramp.
struct KitTiming {
    std::vector<std::pair<double, double>> waveform;

    // points added to the shipped grid where signoff's arcs check misses
    // between points, in the library's time and capacitance units
    std::vector<double> transitions, loads;

    // rings whose cells make the stages of the fanout-of-two path, in order
    std::vector<std::string> path;
};

struct Kit {
    std::string name, library, signoff_kit, counterpart_kit, lef, models, source_file;
    double kit_median_limit_pct = 0;   // the specification's limit on the kit median
    std::vector<std::string> osdi;
    std::string netlist_source, gds, magicrc, spice;
    std::map<std::string, std::string> supplies;
    std::string driver_cell, driver_input, driver_output;
    std::vector<KitCorner> corners;
    std::vector<KitCell> cells;
    KitSkew skew;
    std::vector<KitRing> rings;
    KitRingVariants ring_variants;
    KitTiming timing;

    const KitCorner& corner(const std::string& name) const;
    bool is_supply(const std::string& port) const;
};

Kit load_kit(const std::string& path);
Kit load_kit_by_name(const std::string& kits_dir, const std::string& name);

} // namespace tact

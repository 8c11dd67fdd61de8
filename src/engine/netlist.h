// ---------------------------------------------------------------------------
// netlist.h
// Cell netlists from kit SPICE or Magic extraction
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "engine/kit.h"

namespace tact {

class NetlistError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Subckt {
    std::string name, path;
    std::vector<std::string> ports;
};

Subckt read_subckt(const std::string& path, const std::string& cell);

// Sorts the capacitor cards of a netlist file by their nodes and value, with
// the nodes of each card in order, and numbers them again from C0, keeping
// every other line in place. Magic
// writes the parasitic capacitors of one layout in an order that changes
// from run to run, and a new order moves ngspice's results by up to 0.03 %.
// The file is replaced through a temporary file in its folder. If that fails,
// NetlistError is thrown and the old file is left as it was.
void sort_capacitors(const std::string& path);

// Writes out_dir/<kit>/<cell>.spice for every cell. source_dir is the
// repository root, where magic/extract.tcl is found.
std::map<std::string, Subckt> prepare_netlists(const Kit& kit, const std::vector<std::string>& cells,
                                               const std::string& out_dir, const std::string& source_dir);

} // namespace tact

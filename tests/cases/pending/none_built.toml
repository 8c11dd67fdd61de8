# ---------------------------------------------------------------------------
# none_built.toml
# No corner built, the typical one left out
# ---------------------------------------------------------------------------
include = "tests/cases/pending/limits.toml"

[library]
cells   = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_8"]
netlist = "build/netlist/sky130hd/{cell}.spice"

# ---------------------------------------------------------------------------
# fast_unlocked.toml
# Fast corner built but not locked
# ---------------------------------------------------------------------------
include = "tests/cases/pending/limits_tt_ss.toml"

[[corner]]
name = "tt_025C_1v80"
lib  = ["build/lib/sky130hd/tt_025C_1v80/tact_sky130hd_tt_025C_1v80.lib"]

[[corner]]
name = "ff_n40C_1v95"
lib  = ["build/lib/sky130hd/ff_n40C_1v95/tact_sky130hd_ff_n40C_1v95.lib"]

[library]
cells   = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_8"]
netlist = "build/netlist/sky130hd/{cell}.spice"

[[spec]]
name    = "kit_median_tt_025C_1v80"
figure  = "gates_tt_025C_1v80.kit_median_pct"
max     = 10
unit    = "%"
corners = ["tt_025C_1v80"]

[[spec]]
name    = "independent_check_tt_025C_1v80"
figure  = "gates_tt_025C_1v80.independent_check_outside"
max     = 0
unit    = "pin edges"
corners = ["tt_025C_1v80"]

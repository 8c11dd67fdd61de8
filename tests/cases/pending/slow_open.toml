# ---------------------------------------------------------------------------
# slow_open.toml
# Slow corner built, spec row without corners
# ---------------------------------------------------------------------------
include = "tests/cases/pending/limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib  = ["build/lib/sky130hd/tt_025C_1v80/tact_sky130hd_tt_025C_1v80.lib"]

[[corner]]
name = "ss_100C_1v60"
lib  = ["build/lib/sky130hd/ss_100C_1v60/tact_sky130hd_ss_100C_1v60.lib"]

[library]
cells   = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_8"]
netlist = "build/netlist/sky130hd/{cell}.spice"

[[spec]]
name    = "kit_median_tt_025C_1v80"
figure  = "gates_tt_025C_1v80.kit_median_pct"
max     = 10
unit    = "%"

[[spec]]
name    = "independent_check"
figure  = "gates.independent_check_outside"
max     = 0
unit    = "pin edges"

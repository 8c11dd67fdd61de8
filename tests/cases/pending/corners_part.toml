# ---------------------------------------------------------------------------
# corners_part.toml
# Slow and fast corners built for fewer cells
# ---------------------------------------------------------------------------
include = "tests/cases/pending/limits.toml"

[[corner]]
name = "ss_100C_1v60"
lib  = ["build/lib/sky130hd/ss_100C_1v60/tact_sky130hd_ss_100C_1v60.lib"]

[[corner]]
name = "ff_n40C_1v95"
lib  = ["build/lib/sky130hd/ff_n40C_1v95/tact_sky130hd_ff_n40C_1v95.lib"]

[library]
cells   = ["sky130_fd_sc_hd__inv_1"]
netlist = "build/netlist/sky130hd/{cell}.spice"

[[spec]]
name    = "kit_median_ss_100C_1v60"
figure  = "gates_ss_100C_1v60.kit_median_pct"
max     = 10
unit    = "%"
corners = ["ss_100C_1v60"]

[[spec]]
name    = "kit_median_ff_n40C_1v95"
figure  = "gates_ff_n40C_1v95.kit_median_pct"
max     = 10
unit    = "%"
corners = ["ff_n40C_1v95"]

[[spec]]
name    = "independent_check_ss_100C_1v60"
figure  = "gates_ss_100C_1v60.independent_check_outside"
max     = 0
unit    = "pin edges"
corners = ["ss_100C_1v60"]

[[spec]]
name    = "independent_check_ff_n40C_1v95"
figure  = "gates_ff_n40C_1v95.independent_check_outside"
max     = 0
unit    = "pin edges"
corners = ["ff_n40C_1v95"]

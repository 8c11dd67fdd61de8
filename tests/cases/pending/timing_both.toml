# ---------------------------------------------------------------------------
# timing_both.toml
# Patch and timing library of the typical corner in one configuration
# ---------------------------------------------------------------------------
include = "tests/cases/pending/limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib  = ["build/lib/sky130hd/tt_025C_1v80/tact_sky130hd_tt_025C_1v80.lib",
        "build/lib/sky130hd/tt_025C_1v80/tact_sky130hd_tt_025C_1v80_timing.lib"]

[library]
cells = ["sky130_fd_sc_hd__inv_1"]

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

# ---------------------------------------------------------------------------
# timing_typical.toml
# Timing library at the typical corner alone
# ---------------------------------------------------------------------------
include = "tests/cases/pending/limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib  = ["build/lib/sky130hd/tt_025C_1v80/tact_sky130hd_tt_025C_1v80_timing.lib"]

[library]
cells = ["sky130_fd_sc_hd__inv_1"]

# ---------------------------------------------------------------------------
# timing_slow.toml
# Timing library at the slow corner, which no patch library builds
# ---------------------------------------------------------------------------
include = "tests/cases/pending/limits.toml"

[[corner]]
name = "ss_100C_1v60"
lib  = ["build/lib/sky130hd/ss_100C_1v60/tact_sky130hd_ss_100C_1v60_timing.lib"]

[library]
cells = ["sky130_fd_sc_hd__inv_1"]

# ---------------------------------------------------------------------------
# timing.toml
# Kit with a ring and the input edge of its timing tables
# ---------------------------------------------------------------------------
name            = "sg13g2"
library         = "sg13g2_stdcell"
signoff_kit     = "ihp-sg13g2"
liberty         = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
lef             = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
models          = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
osdi            = ["$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"]
counterpart_kit = "sky130hd"
kit_median_limit_pct = 10

[netlist]
source = "spice"
spice  = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

[supplies]
VDD = "vdd"
VSS = "0"

[driver]
cell   = "sg13g2_ebufn_4"
input  = "A"
output = "Z"

[[corner]]
name        = "typ_1p20V_25C"
section     = "mos_tt"
vdd         = 1.2
temperature = 25

[[cell]]
name        = "sg13g2_inv_1"
counterpart = "sky130_fd_sc_hd__inv_1"

[[cell]]
name        = "sg13g2_ebufn_4"
no_counterpart = "test kit"
shipped     = { Z = "capacitance" }

[[ring]]
name   = "inv_1"
cell   = "sg13g2_inv_1"
input  = "A"
output = "Y"
stages = 11

[timing]
waveform = [[0, 0], [0.5, 0.1], [1.6, 0.9], [2.5, 1]]
path     = ["inv_1", "inv_1", "inv_1"]

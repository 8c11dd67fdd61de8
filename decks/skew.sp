* ---------------------------------------------------------------------------
* skew.sp
* Simultaneous switching sweep of a two-input gate
* ---------------------------------------------------------------------------
* The circuit is the harness's: every input has its own inv_1 driver, 0 V
* sense source and hold path, so the side input is driven through the same
* path as the measured pin and both edges have the same shape. In a skew run
* both drivers ramp, the side one offset by the engine until the two pins
* cross their input threshold the wanted skew apart.
*
* Placeholders in braces are filled by the engine. The .param values below are
* read by the engine too, and every setting here takes part in the deck hash.

* The measured edge starts late enough that the side edge of the most
* negative skew still starts after time zero. Three transitions of sky130
* nor2_8 B rising at ss_100C_1v60 are about 1 ns.
.param tact_edge_start  = 1.2n
.param tact_ramp        = 50p
.param tact_stop        = 4n
.param tact_step        = 1p
.param tact_max_step    = 50p
.param tact_fine_spacing = 2p
.param tact_fine_margin  = 2
.param tact_hold_on     = 1
.param tact_hold_off    = 1T
.param tact_release     = 25p
.param tact_off_current = 1u

* Skew grid: tact_skew_steps steps from minus to plus tact_skew_span driver
* transitions of the measured pin, each placed within tact_skew_tolerance
* in at most tact_skew_runs transients
.param tact_skew_steps     = 13
.param tact_skew_span      = 3
.param tact_skew_tolerance = 0.5p
.param tact_skew_runs      = 16

.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17
.temp {temperature}

* Preset switch of a three-state output, closed above 0.75 V and open below 0.25 V
.model tact_switch sw vt=0.5 vh=0.25 ron=1 roff=1T

{models}
{netlists}

* Supplies
vsupply vdd 0 {vdd}

* Pin drivers, sense sources and hold paths
{drivers}

* Cell under test
{dut}

* Output loads
{loads}

* Breakpoints of the fine step over both pin edges, set per run
vbreak tact_break 0 pulse(0 0 1 1p 1p 1p 3p 1)

.save {saves}
.end

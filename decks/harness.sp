* ---------------------------------------------------------------------------
* harness.sp
* Pin capacitance harness for one cell at one corner
* ---------------------------------------------------------------------------
* Each input pin, and each three-state output, has its own driver (the kit's
* inv_1), a 0 V sense source and a hold path. The measured pin's hold resistor is opened and its driver input
* ramps; every side pin is held by its ideal source through the closed hold
* resistor, so the state is set by alter alone and the models load once.
*
* Placeholders in braces are filled by the engine. The .param values below are
* read by the engine too, and every setting here takes part in the deck hash.

.param tact_edge_start  = 50p
.param tact_ramp        = 50p
.param tact_stop        = 1.5n
.param tact_step        = 1p
.param tact_max_step    = 50p
.param tact_fine_spacing = 2p
.param tact_fine_margin  = 2
.param tact_hold_on     = 1
.param tact_hold_off    = 1T
.param tact_release     = 25p

* Flip-flop sequence. A clock pulse at tact_store stores a known state, the
* clock falls at tact_store_end where the state has it low, the inputs move to
* the state's levels at tact_settle, and the pin edge starts at
* tact_sequence_edge. A clock edge at tact_read then reads the state into the
* outputs, after a fall at tact_read_low where the clock is high. The 1 ns
* from the pin edge to tact_read_low covers clock-to-Q of sdfxtp_1 at
* ss_100C_1v60 (0.52 to 0.56 ns shipped at the smallest load), which a 0.6 ns
* window cut short.
.param tact_store         = 100p
.param tact_store_end     = 800p
.param tact_settle        = 1.1n
.param tact_sequence_edge = 1.6n
.param tact_read_low      = 2.6n
.param tact_read          = 3.2n
.param tact_sequence_stop = 4.2n

* A driver counts as off while an output held at either rail draws at most
* this. In operating points of ebufn_4 at every corner of both kits, off
* drivers drew under 2.4 nA and fighting ones over 147 uA.
.param tact_off_current = 1u

* abstol is 0.1 pA and not 1 fA. With 1 fA, the femtoampere gate current
* drawn from the source of a held side driver did not converge at some
* breakpoints of the fine step (sky130 a221oi_1 and sdfxtp_1 at ss_100C_1v60
* and ff_n40C_1v95), and ngspice stopped on "Timestep too small". The sense
* currents are microamperes, so 0.1 pA leaves the charge to reltol.
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17
.temp {temperature}

* Fine step inside the integration windows. ngspice takes one maximum step
* per run, so the corners of the flat pulse vbreak force the fine part:
* breakpoints every tact_fine_spacing from the start of the driver edge to the
* end of the pin's edge, estimated as the ramp plus tact_fine_margin times the
* driver's shipped delay plus transition at the pin's shipped capacitance.
* Outside it ngspice steps on its own up to tact_max_step. A window that ends
* past the breakpoints is an error. ngspice restarts at a tenth of the spacing
* and at first order after each breakpoint, so a spacing of 1 ps costs more
* points than a 1 ps maximum step. At 4 ps the charge of 13 of 26 compared pin
* edges lay 0.10 to 0.15 % from a run at 1 ps throughout, and at 2 ps 3 did.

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

* Breakpoints of the fine step, set per measurement
vbreak tact_break 0 pulse(0 0 1 1p 1p 1p 3p 1)

.save {saves}
.end

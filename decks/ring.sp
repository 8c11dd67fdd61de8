* ---------------------------------------------------------------------------
* ring.sp
* Ring oscillators of one kit corner
* ---------------------------------------------------------------------------
* Every ring of the kit is placed in this one circuit, each with its own
* stage instances and its side inputs tied to the supplies. The rings start
* from the alternating node levels of the .ic lines, which ngspice holds in
* the operating point before the transient.
*
* Placeholders in braces are filled by the engine. The .param values below
* are read by the engine too.

* The stop of each kit holds at least 11 rising crossings of the slowest
* ring at the kit's slow corner with about a quarter to spare (a221oi_1 runs
* near 3.5 ns in sky130 at ss_100C_1v60 and 2.2 ns in sg13g2 at
* slow_1p08V_125C). ngspice chooses its own steps, which average below 2 ps
* at this reltol, so the 2 ps maximum step only caps the few long ones. The
* inv_1 edges of sg13g2 at typ_1p20V_25C (near 18 ps from 20 % to 80 %) then
* hold 9 or more points, and a 0.5 ps maximum moves the inv_1 period by
* less than 0.1 %.
.param tact_ring_step          = 1p
.param tact_ring_stop_sky130hd = 50n
.param tact_ring_stop_sg13g2   = 30n
.param tact_ring_max_step      = 2p

.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17
.temp {temperature}

{models}
{netlists}

* Supplies
vsupply vdd 0 {vdd}

* Rings
{rings}

* Start
{initial}

.save {saves}
.end

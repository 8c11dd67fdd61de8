* ---------------------------------------------------------------------------
* ring.sp
* Ring oscillators of one kit corner
* ---------------------------------------------------------------------------
* The rings of one run are placed in this circuit, each with its own stage
* instances and its side inputs tied to the supplies. The rings start from
* the alternating node levels of the .ic lines, which ngspice holds in the
* operating point before the transient.
*
* Placeholders in braces are filled by the engine. The .param values below
* are read by the engine too.

* A ring runs in a circuit of its own where it can, because it shares its
* time steps with every node of the circuit and the inv_1 edges would set
* them for the whole a221oi_1 run. The sky130 discrete-bin run holds both
* rings and takes the longer stop, as it did when its models took about 34 s
* to load through .lib. Each ring alone would take other time steps there
* and move the model-set figures.
*
* A stop holds at least 11 rising crossings of the ring at the kit's slow
* corner, with the sky130 discrete-bin models too, and about a fifth to
* spare. The 11th crossing comes near ten periods after the start (sky130
* a221oi_1 runs near 3.5 ns at ss_100C_1v60 and 4.2 ns with the discrete-bin
* models, sg13g2 a221oi_1 near 2.2 ns at slow_1p08V_125C). ngspice chooses
* its own steps, and the 2 ps maximum step only caps the few long ones.
.param tact_ring_step                    = 1p
.param tact_ring_stop_sky130hd_inv_1     = 20n
.param tact_ring_stop_sky130hd_a221oi_1  = 55n
.param tact_ring_stop_sg13g2_inv_1       = 12n
.param tact_ring_stop_sg13g2_a221oi_1    = 28n
.param tact_ring_max_step                = 2p

* ngspice's default reltol. Against 1e-4 with both rings in one circuit,
* it moved the periods by 0.21 % at most (sg13g2 inv_1 at fast_1p32V_m40C)
* and by 0.03 % or less at the typical corners.
.options method=gear reltol=1e-3 abstol=1e-13 vntol=1e-7 chgtol=1e-17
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

* ---------------------------------------------------------------------------
* timing.sp
* Timing tables of the ring cells of one kit corner
* ---------------------------------------------------------------------------
* One ring cell per ring and output edge is placed in this circuit, tied as
* in its ring, driven at its ring input and loaded by a capacitor. The engine
* alters every source and capacitor to the next grid point and runs one
* transient per point, so the models load once.
*
* Placeholders in braces are filled by the engine. The .param values below
* are read by the engine too. The step is left to ngspice's own control up to
* tact_stage_max_step, because a fixed fine step over every point of the
* grid costs hours. The run stops tact_stage_settle after the end of the
* longest ramp, which leaves the slowest point of the grid time to settle.
.param tact_stage_start    = 100p
.param tact_stage_settle   = 10n
.param tact_stage_step     = 10p
.param tact_stage_max_step = 50p

.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17
.temp {temperature}

{models}
{netlists}

* Supplies
vsupply vdd 0 {vdd}

* Cases
{stages}

.save {saves}
.end

* ---------------------------------------------------------------------------
* ring_stage.sp
* Ramp-driven ring stages of one kit corner
* ---------------------------------------------------------------------------
* Every case is placed in this one circuit, so the models load once. A case
* is a ring cell tied as in its ring and driven by a linear ramp at its ring
* input, loaded by a capacitor or by two more stages of its ring.
*
* Placeholders in braces are filled by the engine. The .param values below
* are read by the engine too. The run stops tact_stage_settle after the end
* of the longest ramp.
.param tact_stage_start    = 100p
.param tact_stage_settle   = 2n
.param tact_stage_step     = 1p
.param tact_stage_max_step = 2p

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

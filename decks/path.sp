* ---------------------------------------------------------------------------
* path.sp
* Fanout-of-two path of the ring cells
* ---------------------------------------------------------------------------
* Both variants of the path are placed in this circuit, each driven by two
* driver cells from a source of its own. The source rises at tact_path_start
* and falls tact_path_hold later, so one transient holds a rising and a
* falling launch. The hold leaves every node settled before the second edge
* at the kit's slow corner, where the path takes under 1 ns.
*
* Placeholders in braces are filled by the engine. The .param values below
* are read by the engine too. The run stops tact_path_hold after the second
* edge.
.param tact_path_start    = 100p
.param tact_path_ramp     = 50p
.param tact_path_hold     = 2n
.param tact_path_step     = 1p
.param tact_path_max_step = 1p

.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17
.temp {temperature}

{models}
{netlists}

* Supplies
vsupply vdd 0 {vdd}

* Paths
{paths}

.save {saves}
.end

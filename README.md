# TACT

TACT (Twin-kit Audit of Capacitance Tables) measures the input pin capacitance of standard cells of sky130_fd_sc_hd and sg13g2_stdcell in ngspice and compares it with the capacitance in each kit's shipped Liberty. It drives ngspice through the libngspice shared API, integrates the sensed pin current into charge in C++, and writes a patch Liberty per kit and corner that holds only the measured pin groups.

## 1 Commands

Two commands do all set-up on a fresh machine of this kind. Each installs the Debian packages that the build needs (with apt, as root or through sudo), configures CMake and builds.

Table 1. Commands

| Command | What it does |
|---|---|
| `make audit` | Measures every cell of both kits at every corner of Table 8, times the rings (Section 10) and writes every output of Section 3 |
| `make test` | Runs the unit tests with ctest |

`tact audit` measures each kit's typical corner unless `--corner` names corners or gives `all`. A corner that the kit description does not hold is an error that names the kit's corners. `make sample` measures the CI sample of Section 8, and `make signoff` runs the sample, the corner check and `signoff run` on the six configurations. `make sample` runs one `tact audit` per kit corner (`make sample-KIT-CORNER`, listed by `make sample-corners`), which costs no parallelism, because a single command audits its kits and corners one after another. `.ci/run` is the CI script. It runs `make build`, `make test`, the audit of each kit corner of the sample, `make ring`, `make plots`, the corner check and `signoff run`, prints the time of each part, and prints `signoff/pending` last. `make ring` runs `tact ring`, which characterises the ring cells' timing library with the ring pins' capacitance ranges, times the rings of both kits at every audited corner four ways and the sg13g2 fanout-of-two path on that library, and writes the ring report (Sections 10 and 10.1), and `make sample` ends with it. `make plots` draws the skew curves of every kit corner of the sample and the ring periods with gnuplot (Sections 9 and 10). `make -k steps` compares the window step of the transients with a run at 1 ps throughout (Section 4.3). `bash bench/run` is the benchmark of the audit on two cores (Section 8 and `bench/README.md`), and `bench/report.txt` holds the figures of its last run.

TACT needs these programs of the machine image: ngspice 45 with libngspice, Magic, OpenSTA (`sta`), Yosys and `signoff`. gnuplot is installed with the Debian packages. The process kits are read under `$PDK_ROOT`.

## 2 Sign-off

`signoff` is a tool that the project needs. It judges the written Liberty files with fresh ngspice runs (logic, liberty and arcs checks), compares the committed samples with the rebuilt ones, and holds the gate figures printed by `tact gates` to the limits of the specification. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands on `signoff/pending`.

Each kit has one configuration for its typical corner and one for its slow and fast corners, and both hold every audited cell with the patch library. A third configuration per kit holds the ring cells' timing library of Section 10.1. The configurations are listed in Table 2.

Table 2. Sign-off configurations

| File | Kit | Cells | Built corners | Left out | Kit median limit |
|---|---|---|---|---|---|
| `signoff/sky130hd.toml` | sky130_fd_sc_hd | Every audited cell | None | tt_025C_1v80 | 10 % |
| `signoff/sky130hd_corners.toml` | sky130_fd_sc_hd | Every audited cell | ff_n40C_1v95 | ss_100C_1v60 | 10 % |
| `signoff/sg13g2.toml` | sg13g2_stdcell | Every audited cell | typ_1p20V_25C | None | 25 % |
| `signoff/sg13g2_corners.toml` | sg13g2_stdcell | Every audited cell | slow_1p08V_125C, fast_1p32V_m40C | None | 25 % |
| `signoff/sky130hd_timing.toml` | sky130_fd_sc_hd | inv_1 and a221oi_1, timing library | None | ff_n40C_1v95 by its tables | Way 3 and ring gate, 10 % |
| `signoff/sg13g2_timing.toml` | sg13g2_stdcell | inv_1 and a221oi_1, timing library | All three | None | Way 3, ring gate and path, 10 % |

Each configuration includes its kit's locked limits file, which holds all three corners of the kit. A corner is built when a configuration gives it a `lib`, and the configuration then needs a spec row on the kit median and one on the independent check that name it. signoff 1.6c only notes a corner without `lib` when the configuration holds a `[[bench]]`, so `tact corners --kit KIT` stands in. It reads `signoff/KIT.toml` and every `signoff/KIT_*.toml`, and fails unless every locked corner is either built and so judged, or listed in `signoff/pending` under `tact:corner:KIT/CORNER` with a reason that starts with `tool:` (not built yet) or `left out:` (built, but its kit median misses the limit).

The timing configurations list only the timing library of a corner, never its patch library, because OpenSTA 3.1 warns (1111) on a cell read without timing groups beside the same cell with them. `tact corners` fails when a patch configuration lists a timing library, when a timing configuration lists another library, and when it lists a timing library at a corner whose patch library is not written. A timing configuration judges use case 3's acceptance with a spec row per built corner on `ring_way3_worst_pct` (`way3_CORNER`), the ring gate with one on `ring_way4_worst_pct`, the fanout-of-two path of sg13g2 with one on `path_worst_pct` (`path_CORNER`), and the tables with its arcs and reference checks. Way 3 loads each ring pin as OpenSTA's max analysis takes it from the corner's timing library, at the greatest value of its capacitance range. The acceptance holds at every sg13g2 corner and misses at sky130 ff_n40C_1v95, whose row stands in `signoff/pending` as out of reach (Section 10).

A corner whose kit median misses the kit's limit (`kit_median_limit_pct` in the kit description, the specification's 10 % and 25 %) is left out of the written libraries. Its `lib` and its kit median spec row leave the configuration, and it stands in `signoff/pending` as `tact:corner:KIT/CORNER` with a reason that starts with `left out:` and gives the median. The independent check spec row stays, because its figure needs no library. Where no corner of a kit is left with a `lib`, signoff 1.6c cannot run its liberty, logic, arcs and reference checks, and each stands in `signoff/pending` as `KIT:CHECK:run` with the reason. An audit of every cell of the kit fails when a corner misses and is not so listed, and when a listed corner meets the limit. A listed corner keeps its findings, check and candidate library, and no delivered library is written. An audit of some cells (`--cell`) gives no kit median, so it does not judge the row.

## 3 Outputs

One run writes the files of Table 3 under `build/`.

Table 3. Outputs

| Output | Path | Committed sample |
|---|---|---|
| Findings per pin edge, with the shipped attribute, the C_delay error and the C_slew error, counterpart and ties, delay shift, notes, the kit median overall and per edge and the C_slew median under it, then the table of counterparts, the table of every flip-flop state, the tables of the skew sweep and the simultaneous switching figure in both windows | `build/report/KIT/CORNER/findings.txt`, `.csv`, `.json` | `reports/KIT/CORNER/findings.txt` |
| Independent check per written pin edge, with C_slew against the same reference capacitor and its summary | `build/report/KIT/CORNER/check.txt`, `.json` | `reports/KIT/CORNER/check.txt` |
| Window step against a run at 1 ps throughout, from `tact steps` (Section 4.3) | `build/report/KIT/CORNER/steps.txt` | No |
| Error histogram, 2.5 % bins | `build/report/KIT/CORNER/histogram.txt`, `.csv` | No |
| Skew curves of the two-input gates, every step of every pin edge (Section 9) | `build/report/KIT/CORNER/skew.csv`, `.json` | No |
| Plot of the skew curves, drawn by `plot/skew.gp` | `build/report/KIT/CORNER/skew.png` | No |
| Patch Liberty, with `rise_capacitance_range` and `fall_capacitance_range` on the pins swept over skew, not written for a corner that is left out | `build/lib/KIT/CORNER/tact_KIT_CORNER.lib` | `liberty/tact_KIT_CORNER.lib` |
| Candidate Liberty of every measured cell | `build/lib/KIT/CORNER/candidate/tact_KIT_CORNER.lib` | No |
| Measurement records | `build/records/KIT/CORNER/CELL.json` | No |
| Record cache | `build/cache/KEY.json` | No |
| Netlists (sky130 extracted by `magic/extract.tcl`, C only, capacitor cards sorted) | `build/netlist/KIT/CELL.spice` | No |
| Run folders with the deck and the ngspice log | `build/run/worker-N/` | No |
| Ring report, ways 1 to 4 with the attribution, the ring cells' timing status, the normalised ring edges, the measured frequencies, the ring pins' capacitance ranges and the fanout-of-two path (Sections 10 and 10.1) | `build/report/ring.txt`, `.csv`, `.json` | `reports/ring.txt` |
| Fanout-of-two path, every variant and launch at every corner of a kit with `[timing] path` (Section 10.1) | `build/report/path.json` | No |
| Timing library of the ring cells, whole cells with the patch library's header and capacitance ranges on the ring pins, at a built corner with the cells whose rings pass (Section 10.1) | `build/lib/KIT/CORNER/tact_KIT_CORNER_timing.lib` | `liberty/tact_KIT_CORNER_timing.lib` |
| Candidate timing library of both ring cells, read by way 4 | `build/lib/KIT/CORNER/candidate/tact_KIT_CORNER_timing.lib` | No |
| Plot of the ring periods, drawn by `plot/ring.gp` | `build/report/ring.png` | No |
| OpenSTA load scripts of way 3, one per launch edge, with the chain netlist, scripts and logs of ways 2 and 3 | `build/sta/KIT/CORNER/loads_rise.tcl`, `loads_fall.tcl` | No |

The committed samples are those of the CI sample (Section 8) at every corner, and the ring report of every corner. Each carries the command that generated it in its first line, and `signoff run` compares each with the rebuilt file.

`tact gates --kit KIT --corner CORNER` prints the gate figures of Table 4 from the reports of one kit and corner. A missing or unreadable report, a written pin edge without a check point, or a kit with a skew sweep and no zero-skew figure, is an error. `tact gates --ring` prints the way-3, path and way-4 figures of the corner from the ring report and `path.json` instead, and fails on a ring or path launch without a figure, a corner that is not built, and a corner whose every ring is left out of the timing library.

Table 4. Gate figures

| Figure | Meaning | Limit |
|---|---|---|
| `kit_median_pct` | Median absolute error of the written pin edges against the shipped Liberty | 10 % sky130_fd_sc_hd, 25 % sg13g2_stdcell |
| `kit_median_rise_pct`, `kit_median_fall_pct` | The same per edge | Reported |
| `independent_check_outside` | Written pin edges outside 5 % or 0.1 fF of the reference capacitor | 0 |
| `independent_check_worst_pct` | Largest difference from the reference capacitor | Reported |
| `simultaneous_switching_pct` | C_delay of nor2_8 A (sg13g2_nor2_2 A) with both inputs rising at zero skew, less the value with B held low, over the latter | At least +1 % sky130_fd_sc_hd where the corner's library is written, reported for sg13g2_stdcell |
| `kit_median_slew_pct` | Median absolute error of C_slew of the written pin edges against the shipped Liberty | Reported |
| `slew_check_outside`, `slew_check_worst_pct` | Written pin edges whose C_slew lies outside 5 % or 0.1 fF of the reference capacitor, and the largest difference | Reported |
| `simultaneous_switching_slew_pct` | The simultaneous switching figure taken on C_slew | Reported |
| `ring_way3_pct_RING` (`--ring`) | Way 3 of each ring less way 1, over way 1 | Reported |
| `ring_way3_worst_pct` (`--ring`) | Largest absolute way-3 error over every ring, use case 3's acceptance | 10 % at every built corner, unmet at sky130 ff_n40C_1v95 (Section 10) |
| `path_VARIANT_LAUNCH_pct` (`--ring`) | The fanout-of-two path in OpenSTA on the timing library less ngspice, over ngspice, for the open and loaded variants and both launch edges | Reported |
| `path_worst_pct` (`--ring`) | Largest absolute path error, at a kit with `[timing] path` | 10 % at every built corner |
| `ring_way4_pct_RING` (`--ring`) | Way 4 of each ring less way 1, over way 1 | Reported |
| `ring_left_out` (`--ring`) | Rings whose own miss leaves their cell out of the timing library | Reported |
| `ring_way4_worst_pct` (`--ring`) | Largest absolute way-4 error over the other rings | 10 % at every built corner |

## 4 Method

The measured pin is driven by the kit's inv_1 through a 0 V sense source from a 50 ps rail-to-rail ramp. Every output drives one inv_1, except an output that is itself the measured pin. The side inputs are held by ideal sources at the state under test. One harness circuit (`decks/harness.sp`) is loaded per cell and corner, and each measurement changes the sources with `alter` and reruns the transient. Every ngspice run has one thread, because the session sets ngspice's own `num_threads` to 1 before any circuit is loaded (ngspice ignores `OMP_NUM_THREADS`).

C_delay is the charge from the start of the driver edge to the pin's crossing of the input threshold, divided by the voltage step to that threshold. It is the value written to Liberty and judged by the gates. C_slew, the charge between the slew thresholds divided by the voltage between them, is reported beside it. The thresholds are read from each corner's shipped Liberty header.

The specification names the slew window as the measurement and the linear capacitor with the driver's 50 % delay as its independent check, and on pins with a large Miller part the two disagree by 20 % and more (TACT Architecture, Section 3.2). Only C_delay reproduces the driver's delay, so C_delay is written and judged, and the conflict stays open as an unmet figure. The findings print `error_%` on C_delay, which the kit median and the delay shift use, and `C_slew_error_%` in a column of its own, with the C_slew median under the judged median. The C_slew figures are reported and gate nothing. The kits' shipped values lie nearer C_slew than C_delay (Table 8).

The side states are enumerated from the Liberty `function` and `three_state` of every output. For each pin edge an output switches, holds, is enabled, turns off or stays off, and the state is classed from its outputs as in Table 5. A three-state output is measured as an input in the states that turn its driver off.

Table 5. State classes

| Class | Outputs | Verified by |
|---|---|---|
| Sensitizing | One switches or is enabled | The output crossing its output threshold after the edge start, from the rail it leaves |
| Holding | Every one held at one level | Each held output staying on its own side of the input threshold for the whole run and ending within 2 % of its rail; the peak bump is recorded |
| Turn-off | One turns off | The output's level at the edge start, and the driver-off current after the edge; the offset at the end is reported |
| Driver-off | One stays off | The driver-off current |

The driver-off current is read from operating points in which the output is held by its ideal source at each rail, at every pin level at which `three_state` is true. A driver draws at most 1 µA to count as off (`tact_off_current` in the deck). The limit was set from plain ngspice operating points of ebufn_4 with Z held at each rail, at both levels of A and every corner of both kits (sky130 extracted by `magic/extract.tcl`), which gave under 2.4 nA with the driver off and over 147 µA with it on. An output that is off before the edge is preset to a rail through a switch that opens at 25 ps, the rail it leaves where the edge enables it.

A flip-flop is brought to a known state before each measurement by a clock pulse, and its states depend on the edge. The clock is measured with the output toggling (the data that the edge takes differs from the stored state) and held. A clear or preset pin is measured with either stored state, and its release leaves the state as it was. A data pin (D, SCD, SCE) is measured with the clock low, so that the master latch is transparent, and with the clock high, each with either stored state. The written value is the largest C_delay over the verified states, so a stored state left out could only make it too small. Where the read edge takes the opposite of the stored state, the read must toggle the output, and where it takes the same state, the output must keep its level through the read. The pulse is taken with the inputs at the levels before the edge, with every clear and preset released and the fewest data pins changed that make `next_state` give the stored state. A side pin that the kit description ties (`ties = { RESET_B = 1 }` for sg13g2_sdfrbpq_1) keeps its tie level while the other pins are measured, and the tied pin is itself measured with every level of the others. The sequence times are given in Table 6.

Table 6. Flip-flop sequence (`decks/harness.sp`)

| Step | Time | Parameter |
|---|---|---|
| Clock rises and stores the state | 100 ps | `tact_store` |
| Clock falls, where the state has it low | 800 ps | `tact_store_end` |
| Inputs move to the levels of the state | 1.1 ns | `tact_settle` |
| Pin edge starts | 1.6 ns | `tact_sequence_edge` |
| Clock falls, where it is high | 2.6 ns | `tact_read_low` |
| Clock rises and reads the state | 3.2 ns | `tact_read` |
| Run ends | 4.2 ns | `tact_sequence_stop` |

Every edge ramps over 50 ps. The outputs are judged as in Table 5 up to the read, and the output must also stand at the state's level when the edge starts, which verifies the stored state. After the read each output must be within 2 % of the rail that the state gives it, with a clear or preset taking the read where it is asserted. A flip-flop is measured and checked as one job per pin, because each of its transients is long. The findings end with a table of every measured state of each flip-flop pin edge, with its C_delay and C_slew, and mark the state that gives the written value.

rise_capacitance and fall_capacitance are the largest C_delay over the sensitizing states of the edge, or over every state where the edge has none, and capacitance is their mean. The Miller part is the written value less the smallest C_delay over the holding states. A negative Miller part means that a holding state drew more charge than the written state. A failed sensitizing, turn-off or driver-off state stops the pin, and no value is written. A failed holding state leaves only the Miller part of its edge not defined, and TACT fails unless the edge stands in `signoff/pending` as `tact:miller:KIT/CELL/CORNER/PIN/EDGE` with its measured bump.

Each pin edge is compared with the shipped `rise_capacitance` or `fall_capacitance`, unless the kit description names another attribute for the pin (`shipped = { Z = "capacitance" }` in a `[[cell]]`), because some pins ship `capacitance` alone. A missing attribute is an error, and the findings print the attribute beside the shipped value.

Each audited cell has a counterpart in the kit named by `counterpart_kit`, matched by function in that kit's shipped Liberty at its first corner. Two cells match when they have the same output pins and each output's `function` and `three_state` are equal as truth tables over pins of the same name, so `(!A&!B)` matches `!(A+B)`. Flip-flops must also have equal `next_state` and `clocked_on`, with outputs compared through the state names of the `ff` group, and equal `clear` and `preset`, where an absent one counts as false. The inputs of one cell must include every input of the other, and the extra pins, at most 4, are tied to the levels that make the cells equal (the assignment with the fewest pins high is taken). Latches, clock gates and cells whose outputs lack a `function` match nothing. A `function` that does not parse anywhere in the other library is an error, because its cell could be the counterpart.

Where several cells match, the one with the fewest tied pins is taken, then the drive nearest in ratio (the number after the last `_` of the name), then the smaller drive, then the shorter name. sky130 nor2_8 thus takes sg13g2_nor2_2 rather than sg13g2_inv_8 with B tied low, and a name without a drive number ranks last. A pair is matched from one side. Where a cell's nearest match is another cell than its stated counterpart, the stated one stands if it matches with the stated ties, names the cell as its own counterpart, and has the cell as its own nearest match (sg13g2_nor2_2 is paired with nor2_8, although its nearest sky130 match is nor2_2). Otherwise the counterpart and ties found must equal those that the kit description states, or the audit stops before any measurement and names the kit file and line. The findings give the counterpart of each pin edge, and a table of counterparts with their ties follows the per-edge table.

The fanout-of-one delay shift of a pin edge is the driver inv_1's delay with C_delay less its delay with the shipped value, both read from the driver's shipped `cell_rise` (rising pin edge) or `cell_fall` table at the driver's input transition of 30 ps, by bilinear interpolation. A value beyond the table is marked.

### 4.1 Independent Check

The independent check starts from the candidate Liberty as written and shares no record with the measurement. For each written pin edge it reruns the harness without the cache, in the state named in the findings, with the edge set from the edge's name. A separate reference circuit (`decks/reference.sp`) holds a copy of the driver loaded by a linear capacitor, which is searched (bracket, then secant, at most 20 runs) until the driver's 50 % delay equals the delay measured with the pin within 0.05 %. A point agrees when the written value and the capacitor differ by no more than 5 % of the capacitor or 0.1 fF.

The check also compares C_slew of the same state with the same capacitor under the same rule, in the columns `slew_diff_fF`, `slew_diff_%` and `slew_result`, which are reported and not judged. The report ends with the number of written pin edges whose C_slew lies outside and the worst of them. While any lies outside, `signoff/pending` holds the row `tact:spec:slew_window/KIT/CORNER` for that kit corner, with the count, the worst pin edge with its figure, and the simultaneous switching figure in both windows (Table 8a). `tact pending` reads the committed `reports/KIT/CORNER/check.txt` and `findings.txt` of every corner of every kit description and fails when a corner with such a pin edge has no row, when a row stands for a corner with none or for a corner without reports, and when a row's count, worst pin edge or slew-window figure differs from the reports. A missing or garbled report fails it too.

The plain deck of each measurement (`tact decks`) measures the charge between the slew thresholds as well as the delay window. `PlainDeck.SlewChargeEqualsTheRecordOnBothEdges` compares C_slew of sky130 nor2_8 B in state A=0 at tt_025C_1v80 on both edges with such a deck run by `ngspice -b`, within 0.1 %. The deck gave 21.895 fF rising and 15.521 fF falling, within 0.0003 % of the records. The two edges lie 29 to 41 % apart and C_slew lies 6 to 21 % from C_delay, so an exchange of the windows or of the edges fails the test, and both exchanges were seen to fail it on a patched copy.

A cell that misses is left out of the delivered library only while `signoff/pending` lists it as `KIT:liberty:CELL/CORNER/present`. TACT fails when an unlisted cell misses and when a listed cell passes, so the row follows each fresh check.

### 4.2 Cache

Each measurement record is cached in `build/cache/` under the SHA-256 of the loaded deck, every command of the measurement with its driver-off operating points, the state with its side levels, expected outputs and class, the contents of the shipped Liberty file, the model files (with every file that they include), the netlists and the OSDI files, the ngspice version and a digest of the sources in `src/engine/`, `src/measure/`, `src/liberty/` and the state enumeration, taken at build time. A job whose records are all cached starts no simulator. The independent check never reads the cache.

### 4.3 Time Step

A transient takes a fine step only inside its integration windows, from the start of the driver edge to the end of the pin's edge, and ngspice's own step control elsewhere, up to a maximum step of 50 ps (`tact_max_step`). ngspice has one maximum step per run, so the fine part is forced by breakpoints 2 ps apart (`tact_fine_spacing`), the rise, top and fall corners of a flat pulse source (`vbreak` in `decks/harness.sp`). The breakpoints run from the edge start for the ramp plus twice (`tact_fine_margin`) the driver's shipped delay and transition at the pin's largest shipped capacitance, in whole pulses of 6 ps. A window that closes after the last breakpoint is an error, and so is a window that holds no accepted time point. The run summary prints the time points inside the windows over every record and the fewest of one record.

Three settings differ from a first reading of the method, each for a measured reason.

- The spacing is 2 ps. ngspice restarts at a tenth of the spacing and at first order after each breakpoint, so a spacing of 1 ps costs more points than a 1 ps maximum step. At 4 ps the charge of 13 of the 26 pin edges of Table 7 lay 0.10 to 0.15 % from the fine run (11 of sg13g2 with the pulse source, and 2 of sky130 in a run that still used a PWL source for the breakpoints), and a 10 ps maximum step outside the windows did not bring the sg13g2_sdfrbpq_1 edges back. At 2 ps the measurement of sg13g2_sdfrbpq_1 and sg13g2_nor2_2 took 131.1 s against 116.0 s at 4 ps (4 workers, cold).
- The breakpoints come from a pulse and not from a PWL source with one corner each. The alter line of such a PWL source runs to about 2000 characters on nor2_8, and libngspice 45 overran it and handed garbage to the shell (`sh: 1: ...: not found` on standard error).
- abstol is 0.1 pA and not 1 fA. At 1 fA the femtoampere gate current drawn from the source of a held side driver did not converge at some breakpoints, and ngspice stopped on "Timestep too small" in 3 of 2148 transients of the audit of every cell at every corner (sky130 a221oi_1 at ss_100C_1v60 and ff_n40C_1v95, sdfxtp_1 SCE at ff_n40C_1v95). The sense currents are microamperes, so 0.1 pA leaves the charge to reltol.

The capacitor cards of every extracted sky130 netlist are sorted by their nodes and value and numbered again. Magic wrote them in an order that changed from one extraction to the next, and a new order moved ngspice's results by up to 0.028 % (all 128 records of sdfxtp_1 at tt_025C_1v80 between two clean builds), which signoff's `[[rebuilt]]` check caught on a committed sample.

`tact steps --kit KIT --pin CELL/PIN` measures every state of the named pin edges twice without the cache, with the window step and with a 1 ps maximum step throughout and no breakpoints, and compares q_delay state by state. A pin edge agrees when every state lies within 0.1 %. A pin edge that misses stays in the comparison and must stand in `signoff/pending` as `tact:step:KIT/CORNER/CELL/PIN/EDGE` with its difference. `tact steps` fails on an unlisted miss, on a listed pin edge that agrees, and on a pin edge or state that is missing from either run or not verified. `make -k steps` compares every pin edge of both flip-flops, nor2_8 A, sg13g2_nor2_2 A and both ebufn_4 Z edges at the typical corners, and writes `build/report/KIT/CORNER/steps.txt`. It is run by hand and not in CI, because the fine runs of the flip-flops are long. Table 7 gives its figures (`make -k steps JOBS=2` on this repository, cores 2 and 3, exit status 0 with the three misses listed).

Table 7. Window step against a run at 1 ps throughout, largest q_delay difference over the states

| Kit | Cell | Pin | Rise | Fall | Verdict |
|---|---|---|---|---|---|
| sky130_fd_sc_hd | nor2_8 | A | +0.0078 % | -0.0112 % | Agrees |
| sky130_fd_sc_hd | ebufn_4 | Z | +0.0159 % | -0.0406 % | Agrees |
| sky130_fd_sc_hd | sdfxtp_1 | CLK | -0.0301 % | -0.0448 % | Agrees |
| sky130_fd_sc_hd | sdfxtp_1 | D | +0.0768 % | +0.0709 % | Agrees |
| sky130_fd_sc_hd | sdfxtp_1 | SCD | +0.0360 % | +0.0587 % | Agrees |
| sky130_fd_sc_hd | sdfxtp_1 | SCE | +0.0282 % | -0.0449 % | Agrees |
| sg13g2_stdcell | sg13g2_nor2_2 | A | -0.0430 % | -0.0466 % | Agrees |
| sg13g2_stdcell | sg13g2_ebufn_4 | Z | -0.0583 % | -0.0355 % | Agrees |
| sg13g2_stdcell | sg13g2_sdfrbpq_1 | CLK | -0.1207 % | -0.0586 % | Misses on rise |
| sg13g2_stdcell | sg13g2_sdfrbpq_1 | D | -0.1291 % | -0.0853 % | Misses on rise |
| sg13g2_stdcell | sg13g2_sdfrbpq_1 | RESET_B | -0.0775 % | -0.0694 % | Agrees |
| sg13g2_stdcell | sg13g2_sdfrbpq_1 | SCD | -0.1227 % | +0.0902 % | Misses on rise |
| sg13g2_stdcell | sg13g2_sdfrbpq_1 | SCE | -0.0539 % | -0.0786 % | Agrees |

The three misses lie between -0.121 % and -0.129 %, all on rising edges of sg13g2_sdfrbpq_1 with the written value within 0.075 % of the fine run, and stand in `signoff/pending`. The window step holds more time points inside the windows than the fine run (2567 against 1359 for the 16 states of sg13g2_sdfrbpq_1 CLK rise), because of the restarts, and far fewer outside them.

## 5 Model Loads

ngspice parses the device models once per harness circuit, so a session parses them once per cell at each corner, and once more per cell and once per kit corner for the independent check. A single circuit holding every cell was not adopted, because each transient would then evaluate every idle cell. The run summary on standard error prints the model loads, the transients, the time points inside the windows (with the fewest of one record), the driver-off operating points and the wall-clock time of the measurement, and the model loads, transients and wall-clock time of the check.

Every deck holds the lines of its corner's section of the kit's model library, written out by TACT, in place of a `.lib FILE SECTION` call (`src/engine/models.cpp`). Each included path is made absolute, and a nested `.lib` call is written out in place. ngspice 45 loads the same lines far slower through `.lib`. In a deck of two sky130 inverters, run as one ngspice batch process, the tt section of `libs.tech/combined/sky130.lib.spice` loaded in 11.2 s through `.lib` and in 0.34 s written out, and the tt section of the discrete-bin `libs.tech/ngspice/sky130.lib.spice` in 37.5 s and 3.9 s, with the same delays to the last printed digit. The cause inside ngspice was not traced. The test `ModelSectionNgspice.Sky130TypicalSectionGivesTheDelaysOfLib` holds the equality of the delays, and the audit of both kits at their typical corners and the ring report with the sections written out gave the committed findings, check, library and ring report byte for byte. The sg13g2 section loads quickly either way.

## 6 Results

Each corner is simulated with its own model section, supply and temperature from the kit description, and its thresholds and driver tables are read from that corner's shipped Liberty. The figures of Table 8 come from `build/tact audit -j 8 --corner all` on this repository (ngspice 45) from an empty cache, over every cell of `kits/` at every corner, with the window step of Section 4.3 and both stored states of the flip-flop data pins. It took 587 s on 8 cores. The committed findings under `reports/` hold every cell at every corner (Section 8).

Table 8. Kit medians per corner, every audited cell

| Kit | Corner | Pin edges | Median | Rising | Falling | Limit | Worst check | Library | C_slew median |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | tt_025C_1v80 | 42 | 10.07 % | 7.88 % | 10.62 % | 10 % | 1.03 % | Left out | 5.28 % |
| sky130_fd_sc_hd | ss_100C_1v60 | 42 | 10.52 % | 8.99 % | 12.42 % | 10 % | 0.49 % | Left out | 7.42 % |
| sky130_fd_sc_hd | ff_n40C_1v95 | 42 | 9.26 % | 7.21 % | 10.57 % | 10 % | 1.94 % | Written | 4.07 % |
| sg13g2_stdcell | typ_1p20V_25C | 32 | 16.86 % | 15.86 % | 17.63 % | 25 % | 0.69 % | Written | 9.71 % |
| sg13g2_stdcell | slow_1p08V_125C | 32 | 15.28 % | 14.54 % | 15.28 % | 25 % | 0.53 % | Written | 10.09 % |
| sg13g2_stdcell | fast_1p32V_m40C | 32 | 17.50 % | 16.72 % | 19.26 % | 25 % | 0.89 % | Written | 9.13 % |

The last column is the median of the C_slew error over the same pin edges, reported and not judged, from the sample run committed in 7f8186b (`make sample JOBS=4`), whose judged figures equal those of Table 8 to the last digit. Table 8a gives, from the same run, the written pin edges whose C_slew lies outside 5 % or 0.1 fF of the independent check's reference capacitor, which the rows `tact:spec:slew_window/KIT/CORNER` of `signoff/pending` list.

Table 8a. C_slew against the reference capacitor, reported

| Kit | Corner | Outside | Worst pin edge | C_slew | Reference | Difference |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | tt_025C_1v80 | 24 of 42 | ebufn_4 TE_B fall | 6.329 fF | 5.078 fF | +24.63 % |
| sky130_fd_sc_hd | ss_100C_1v60 | 19 of 42 | nor2_8 B rise | 21.280 fF | 16.722 fF | +27.25 % |
| sky130_fd_sc_hd | ff_n40C_1v95 | 29 of 42 | ebufn_4 TE_B fall | 6.383 fF | 5.180 fF | +23.22 % |
| sg13g2_stdcell | typ_1p20V_25C | 23 of 32 | sg13g2_nor2_2 B rise | 6.319 fF | 4.359 fF | +44.97 % |
| sg13g2_stdcell | slow_1p08V_125C | 19 of 32 | sg13g2_nor2_2 B rise | 5.549 fF | 4.124 fF | +34.55 % |
| sg13g2_stdcell | fast_1p32V_m40C | 25 of 32 | sg13g2_nor2_2 B rise | 7.014 fF | 4.693 fF | +49.46 % |

The C_slew median lies below the judged median at every corner, by 3.1 to 5.2 points on sky130 and 5.2 to 8.4 points on sg13g2, so the shipped values follow the slew window more closely. The slew window misses the same check that C_delay meets within 1.94 %, most on the pins with the largest Miller part (nor2_8 B rising, sg13g2_nor2_2 B rising) and on the enable edge of ebufn_4. The specification's window and its check therefore cannot both hold, and the rows stay on the list until the specification settles which one rules.

Against the audit with a 1 ps step and one stored state (commit 2512264), the medians moved by at most 0.08 % (sg13g2 fast_1p32V_m40C, 17.42 % before). Both stored states alone change the written values of the flip-flop data pins by at most 0.20 % (sky130 sdfxtp_1 SCE fall at ss_100C_1v60), and the medians by at most 0.03 %, taken from the same records with the states whose read toggles Q only.

The sky130 kit median misses its limit at the typical corner by 0.07 % and at the slow corner by 0.52 %, so both corners are left out of the written libraries and stand in `signoff/pending` (Section 2). C_delay sits 8 to 16 % below the shipped value on most sky130 falling edges at these two corners. Over the six combinational and three-state cells the typical median was 9.49 % over 34 pin edges. The independent check agrees with every measured pin edge of both kits at every corner within 1.94 %, so the misses lie between the delay-equivalent capacitance and the kit's shipped values rather than in the measurement. At ff_n40C_1v95 the rising edges of nor2_8 come out above the shipped values (A +5.2 %, B +13.6 %), and the Miller part of the B rise reaches 9.8 fF there against 7.4 fF at the typical corner.

The three-state output Z of ebufn_4 is measured as an input with its driver off. sky130 ebufn_4 Z ships `capacitance` alone (5.204 fF at the typical corner), against a measured C_delay of 10.03 fF rising (+92.8 %) and 10.36 fF falling (+99.0 %). The same pin lies +111.0 and +116.4 % off at ss_100C_1v60 and +79.1 and +83.3 % off at ff_n40C_1v95. sg13g2_ebufn_4 Z ships both edges and measures 8.36 fF rising and 10.04 fF falling. Every input of fa_1 switches SUM in every state, so its six Miller parts are not defined.

The flip-flops are measured with the sequence of Table 6, whose 1 ns from the pin edge to the clock fall covers clock-to-Q of sdfxtp_1 at ss_100C_1v60. At the typical corners sdfxtp_1 measures 10.5 to 11.2 % below its shipped values on CLK, D and SCD and 2.8 to 4.6 % below on SCE. sg13g2_sdfrbpq_1 measures 12.6 to 21.8 % below on CLK, D, SCD and the rising SCE, 5.2 % below on the falling SCE, and 27.1 and 31.0 % below on RESET_B. The CLK rise Miller part is 0.003 fF (sky130) and 0.004 fF (sg13g2), because toggling and held states draw the same charge within the edge. Only the RESET_B fall of sg13g2_sdfrbpq_1 and the CLK rise of both have a holding state beside a sensitizing one, and every other flip-flop edge takes the largest C_delay over its states with the Miller part not defined. At the slow and fast corners sdfxtp_1 lies 5.4 to 14.5 % below its shipped values and sg13g2_sdfrbpq_1 4.1 to 31.5 % below.

The delay shift of each pin edge is read from the driver's shipped table of its own corner. One point per kit is compared with ngspice, the driver loaded by the two linear capacitors (`DelayShiftNgspice` tests). At the typical corners the table shift of nor2_8 A fall lies within 3.1 % (sky130) and 8.9 % (sg13g2) of ngspice. At ss_100C_1v60 the sky130 table gives -11.54 ps against -9.13 ps in ngspice, because the shipped inv_1 cell_fall table is 26.4 % slower than the extracted inv_1 at the shipped load (134.7 ps against 106.5 ps). Scaled by that gap the two agree within 0.1 %, so `shift_ps` at that corner carries the table gap. The comparison in picoseconds stands in `signoff/pending` as `tact:test:delay_shift/sky130hd/ss_100C_1v60`.

## 7 Planted Faults

Each planted fault is a patch under `tests/faults/` with a `[[fault]]` entry in `signoff/sky130hd.toml`. signoff applies it to a copy of the project, which builds a fresh `tact` by relative path, measures nor2_8 and ebufn_4 at the typical corner with the skew sweep of the gate figure's pin edge alone (`--skew figure`, nor2_8 A rising), and runs `tact gates`. The gate figure is the same value as with the full sweep. The gates run after a failed audit too, so that a figure that the audit could not form is named by its gate. The four entries share this command line, so the clean copy runs it once. The build goes through ccache with its cache outside the copy, and a missing ccache fails the command. `make build` compiles through the same cache (`TACT_COMPILER_CACHE`), keyed on paths relative to the source folder and without the build folder, and the fault build lies in `build-fault/`, at the depth of `build/`. The clean copy therefore finds every object of the CI build in the cache, and a patched copy compiles only what its patch touches. Only `src/ring/chain.cpp` carries the source folder on its command line, so it is compiled again in each copy. The faults are listed in Table 9.

A cell whose pin values the patch library cannot hold fails alone, and the audit goes on with the others. Under `rise_fall_swapped` the patch writer stops nor2_8 first, because the swapped rise value of A (14.73 fF) lies outside its rise_capacitance_range, so the independent check catches the fault on ebufn_4, the other cell of the command.

Table 9. Planted faults

| Fault | Change | Caught by | Pin |
|---|---|---|---|
| `rise_fall_swapped` | The Liberty record writer exchanges the rise and fall values of the candidate library | Independent check from the written Liberty | ebufn_4 TE_B, whose edges differ most among the cells that reach the check (7.58 fF rising, 5.06 fF falling, +49.2 % from the reference capacitor) |
| `miller_dropped` | A sensitizing state is simulated at its holding levels | State verification | nor2_8 A |
| `three_state_enabled` | The side levels of a measured three-state output are inverted after the driver-off filter, so TE_B is held low | Driver-off verification (Z draws 243 µA held at 0 V) | ebufn_4 Z |
| `side_edge_dropped` | The side input of a skew run is held at its state's level through its driver instead of ramping | Simultaneous switching gate, on the zero-skew figure that the sweep cannot form, because the side input never crosses its threshold | nor2_8 A |

## 8 CI Sample and Benchmark

The CI sample is every audited cell of both kits at every corner, the cells of Table 10. `make sample` measures it with one `tact audit` per kit corner, and `.ci/run` runs it from an empty cache, so CI judges the kit medians of Table 8. The ring cells inv_1 and a221oi_1 are never cut from the sample, because every ring needs their capacitances at every built corner.

Table 10. CI sample at every corner

| Kit | Cells |
|---|---|
| sky130_fd_sc_hd | nor2_8, inv_1, a221oi_1, mux2i_2, fa_1, ebufn_4, sdfxtp_1 |
| sg13g2_stdcell | sg13g2_nor2_2, sg13g2_inv_1, sg13g2_a221oi_1, sg13g2_ebufn_4, sg13g2_sdfrbpq_1 |

The CI sample also runs the skew sweep of nor2_8 and sg13g2_nor2_2 (Section 9) at every corner, and `make ring` times both rings of both kits and the sg13g2 fanout-of-two path at every corner (Section 10). The flip-flops and a221oi_1 were left out of the slow and fast corners until the window step of Section 4.3, because `.ci/run` took 2542 s on 2 cores with a 1 ps step and the cut sample. With the window step and every cell at every corner it took 2165.5 s (commit 274df25), with the skew sweep 3201.8 s (commit a3aaee2, partly shared with another run), with the rings 3016.3 s (commit e148b1e), with the model sections written out and the shared compiler cache of Section 7 1541.3 s (commit ebe2c0b), with the ring cells' timing libraries and way 4 1476.6 s (commit 70fcdb7), and with the ring pins' capacitance ranges and the path it takes 1161.9 s (Table 12).

The benchmark (`bash bench/run`, `bench/README.md`) runs on cores 0 and 1 with `-j 2`. It times the cold and warm audit of both kits at their typical corners, with the skew sweeps, the same measurements as plain ngspice batch decks with one `ngspice -b -n` process each, and `.ci/run` from a fresh clone, whose part lines give the CI budget. Table 11 gives the figures of `bench/report.txt` (`bash bench/run` on commit 2725f08, which differs from the head of this change in documents only). No other run shared the machine during it, and the load average at its start was 0.10 over one minute. The plain decks hold the same written-out model sections as the audit's decks (Section 5). Every change that adds cells, corners, sweeps or faults reruns the benchmark and replaces these figures.

Table 11. Benchmark on 2 cores

| Figure | sky130_fd_sc_hd | sg13g2_stdcell | Both kits | Budget |
|---|---|---|---|---|
| Cold audit at the typical corner, whole run | 67.5 s | 102.6 s | 170.1 s | 600 s |
| Cold measurement | 34.1 s | 89.7 s | 123.8 s | |
| Cold independent check | 8.7 s | 9.2 s | 17.9 s | |
| Cold skew sweeps | 22.6 s | 3.6 s | 26.2 s | |
| Warm measurement, every record cached | 0.4 s | 0.1 s | 0.5 s | 30 s |
| Warm skew sweeps, every run cached | 0.0 s | 0.0 s | 0.0 s | |
| Warm independent check, which never reads the cache | 7.5 s | 9.4 s | 16.9 s | |
| Measurement model loads and transients | 10 and 358 | 9 and 358 | 19 and 716 | |
| Time points inside the windows, and the fewest of one record | 74651, 143 | 55660, 135 | 130311 | |
| Check model loads and transients | 11 and 156 | 10 and 120 | 21 and 276 | |
| Skew sweep model loads and transients | 4 and 108 | 4 and 91 | 8 and 199 | |
| Plain ngspice decks, 2 at a time | 81.2 s | 92.9 s | 174.1 s | |
| Plain decks over cold measurement | 2.38 | 1.04 | 1.41 | |
| Largest charge difference of a plain deck from its record | 0.147 % | 0.237 % | | |
| `.ci/run` of commit 2725f08, every cell at every corner with the skew sweeps, the rings, the ring cells' timing libraries with the ring pins' ranges, way 4 and the path | | | 1161.9 s | 2700 s |

The cold audit of both kits at one corner takes 170.1 s, inside its 10 minutes. The audit's code, its counts of model loads, transients and window points and the plain decks' largest differences are those of the run of commit 70fcdb7, but every timed figure fell, the build from 274.6 s to 156.0 s and the cold audit from 306.7 s to 170.1 s, so the machine itself ran faster in this run, and figures of the two runs are compared only within a run. The sg13g2 audit is the larger, and its measurement is mostly the flip-flop sequences of sg13g2_sdfrbpq_1. A skew run of nor2_8 rising costs more than a measurement, because its breakpoints span both pin edges and up to six transitions of about 230 ps between them. The first guess of a step from the previous steps cut the sweep of sky130 nor2_8 at tt_025C_1v80 from 116 to 108 transients only. Near +1 T of A rising the skew hardly moves with the offset between offsets of about 195 and 250 ps, which no guess from the previous steps foresees. The plain decks of sky130 take 2.38 times the audit's measurement, and those of sg13g2 about as long as it (1.04). The audit hands out 9 sg13g2 jobs to its 2 workers and the plain decks are 358 processes, so part of the gap is likely the audit's last job running alone on one worker. This was not traced. The plain decks also measure the slew window (Section 4.1), with three more `meas` lines each.

A plain deck starts from a fresh circuit, while the audit runs the measurements of one job one after another in one loaded circuit. Their charges agree within 0.005 % in the median, but 104 of the 358 sg13g2 decks and 66 of the 358 sky130 decks lie more than 0.05 % from their records in the run of commit 274df25, all on the flip-flops, up to 0.237 % (sg13g2_sdfrbpq_1 SCD fall), and the largest differences are the same in this run. With a 1 ps step the largest difference was 0.084 %. The difference is largest on the flip-flops, whose sequence runs 1.6 ns at the coarse step before the pin edge, it is of the order of the step comparison's misses in Table 7, and its cause was not traced.

The CI budget is kept as Table 12, one row per part, from the part lines of the benchmark's `.ci/run` on 2 cores (cores 0 and 1) from a fresh clone of commit 2725f08 with an empty HOME, read by `bash bench/budget`. The faults row is signoff's own time of its faults check, taken out of the row of `signoff sky130hd`.

Table 12. CI budget on 2 cores, every cell at every corner with the skew sweeps, the rings, the timing libraries and the path

| Part                                           |               Time (s) |     Share of the total |
|------------------------------------------------|------------------------|------------------------|
| build                                          |                  156.0 |                 13.4 % |
| tests                                          |                   79.6 |                  6.9 % |
| audit sky130hd tt_025C_1v80                    |                   64.8 |                  5.6 % |
| audit sg13g2 typ_1p20V_25C                     |                  101.3 |                  8.7 % |
| audit sky130hd ss_100C_1v60                    |                   74.3 |                  6.4 % |
| audit sky130hd ff_n40C_1v95                    |                   52.2 |                  4.5 % |
| audit sg13g2 slow_1p08V_125C                   |                  107.5 |                  9.3 % |
| audit sg13g2 fast_1p32V_m40C                   |                  104.3 |                  9.0 % |
| rings                                          |                  252.1 |                 21.7 % |
| plots                                          |                    0.6 |                  0.1 % |
| corners                                        |                    0.0 |                  0.0 % |
| signoff sky130hd                               |                    0.7 |                  0.1 % |
| signoff sky130hd_corners                       |                    8.2 |                  0.7 % |
| signoff sg13g2                                 |                   13.4 |                  1.2 % |
| signoff sg13g2_corners                         |                   28.1 |                  2.4 % |
| signoff sky130hd_timing                        |                    0.8 |                  0.1 % |
| signoff sg13g2_timing                          |                    7.5 |                  0.6 % |
| faults                                         |                  110.2 |                  9.5 % |
| Outside the parts                              |                    0.2 |                  0.0 % |
| Total, CI wall time                            |                 1161.8 |                100.0 % |
| Limit of the benchmark decision (45 min)       |                 2700.0 |                        |
| Limit of CI (60 min)                           |                 3600.0 |                        |

The whole run took 1161.9 s, inside the 2700 s of the benchmark decision and the 2400 s that the TACT Architecture (Section 9) sets before the counter is added. The rings part is now the largest at 252.1 s. `tact ring` splits it in the same run into way 1 (210.1 s), ways 2 and 3 with the ramp-driven stages, the timing tables and the path (38.8 s, of which the tables took 39.1 s in the two workers) and way 4 with the ring gate and the path in OpenSTA (0.5 s). Way 1 carries the ring pins at the seven driver ramps of each corner, 84 jobs of 336 transients in all, which run beside the rings in the same workers. On 8 workers from an empty cache they added 219.5 s of worker time to the 251.2 s of the rest of the rings. The tests take 79.6 s, of which `RingCli.PrintsSummary`, which now also measures the ring pins at seven ramps, takes about 40 s on 8 cores. The next largest parts are the build and the three sg13g2 audits, whose time is mostly the flip-flop sequences of sg13g2_sdfrbpq_1.

Table 12a gives the phases of the rings part from the line `ring phases:` that `tact ring` prints in the same run.

Table 12a. Phases of the rings part on 2 cores

| Phase | Time |
|---|---|
| Way 1, with the sky130 schematic and discrete-bin variants and the ring pins at every driver ramp | 210.1 s |
| Ways 2 and 3 in OpenSTA, the ramp-driven stages, the timing tables and the path in ngspice | 38.8 s |
| Timing tables of every kit corner, worker time inside the phase above | 39.1 s |
| Way 4 and the path in OpenSTA, the ring gate and the timing libraries | 0.5 s |

## 9 Simultaneous Switching

A Liberty pin capacitance is measured with one input switching, while in a circuit the other input of a two-input gate often switches at nearly the same time, which changes the Miller part. The two-input gates named under `[skew]` in the kit descriptions (nor2_8 and sg13g2_nor2_2) are therefore swept over skew with the side input switching in the same direction as the measured pin. The skew deck template (`decks/skew.sp`) holds the harness circuit, so the side input is driven by its own inv_1 through its own sense source, and both edges have the same shape. The measured edge starts at 1.2 ns, so that the side edge of the most negative skew still starts after time zero.

The skew is the side input's crossing of the input threshold less the measured pin's. It is stepped from minus to plus three driver transitions T in 13 steps, where T is the measured pin's 20 to 80 % transition in its single-input run. Each step is placed by moving the start of the side driver's ramp until the skew lies within 0.5 ps of the step (`tact_skew_tolerance`, half the 1 ps time step), in at most 16 transients (`tact_skew_runs`). The first offset of a step carries the previous step's offset less its skew on by half of its last change, and where that run overshoots, the previous step closes the bracket. The search then brackets the offset with the slope measured from the previous step and takes the Illinois variant of regula falsi, because near the output's own switching the skew moves at about a tenth of the offset (sky130 nor2_8 A rising at +1 T). A step that is not placed is an error that names the pin edge and the step. The fine step of Section 4.3 covers both pin edges, and every run verifies the side input's crossing and its complete edge as well as the outputs, which are judged from the earlier of the two edges. Each run is cached like a measurement record.

Each pin edge also has a single-input run in the same deck, with the side input held at its sensitizing level through its own driver. The Miller part of a step is its C_delay or C_slew less that of the single-input run. The audit holds a side input by an ideal source instead, and on sky130 nor2_8 A rising at tt_025C_1v80 that run drew 0.7 % less, so the sweep's single-input run holds the side as its skew runs do.

The least and greatest C_delay over the 13 steps and the written single-input value of the audit go into the patch library as `rise_capacitance_range` and `fall_capacitance_range`, which OpenSTA applies to min and max analysis. A pin edge is flagged in the findings when its shipped value lies outside that range. The findings end with a table of every step and a table of the ranges, `skew.csv` and `skew.json` hold the curves, and `make plots` draws them with `plot/skew.gp`. A sweep that fails leaves its pin edges without a range, fails the audit, and leaves `tact gates` without a figure.

The gate judges sky130 nor2_8 A with both inputs rising. The circuit argument of the specification predicts a larger C_delay at zero skew than with B held low, because B's pull-down discharges Y within A's edge, and the gate asks for at least +1 % (`predicted` and `min_pct` under `[skew]` in `kits/sky130hd.toml`). It binds at each corner whose library is written, where `signoff/sky130hd_corners.toml` holds it in a spec row and the audit fails on a miss. At a corner that is left out by its kit median, the audit notes a miss and the figure is reported. sg13g2_nor2_2 A rising gives the same figure, reported and not judged.

Table 13 gives the gate figure at every corner, from the sample run of commit a8ad1e2 (`make sample JOBS=8`), with the first guess of each step taken from the previous steps.

Table 13. Zero-skew change of C_delay, A rising with B rising, against B held low

| Kit | Corner | Single-input C_delay | Zero skew | Change | Gate | Slew window |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | tt_025C_1v80 | 17.653 fF | 18.102 fF | +2.54 % | Not bound, library left out | -3.38 % |
| sky130_fd_sc_hd | ss_100C_1v60 | 16.718 fF | 16.176 fF | -3.24 % | Not bound, library left out, misses | -3.65 % |
| sky130_fd_sc_hd | ff_n40C_1v95 | 19.028 fF | 21.108 fF | +10.93 % | Holds | -3.23 % |
| sg13g2_stdcell | typ_1p20V_25C | 4.755 fF | 4.234 fF | -10.96 % | Reported | +2.00 % |
| sg13g2_stdcell | slow_1p08V_125C | 4.493 fF | 3.989 fF | -11.23 % | Reported | +0.45 % |
| sg13g2_stdcell | fast_1p32V_m40C | 5.055 fF | 4.590 fF | -9.21 % | Reported | +3.16 % |

The last column is the same change of C_slew, reported and not judged, from the sample run committed in 7f8186b. The range table of the findings prints it as `zero_slew_%`, and the findings end with the figure in both windows. In the slew window the sky130 figure is negative at every corner and the sg13g2 figure positive, whereas the delay window gives +2.54, -3.24 and +10.93 % on sky130 and a negative figure at every sg13g2 corner. On C_slew the sky130 gate, which asks for at least +1 %, would miss at every corner, while the kit median would pass at both corners that it now leaves out. A choice of window per gate would let each gate pass, so every gate stays on C_delay, and the slew-window figure stands in the corner's `tact:spec:slew_window/` row.

The sky130 curve of A rising has a peak between -1 T and -0.5 T, where B leads (+18.1 % at -0.5 T at tt_025C_1v80, +21.1 % at ss_100C_1v60), and zero skew lies on its falling side, so the sign at zero skew changes with the corner. The pre-study value of the specification (20.40 fF against 17.54 fF at tt) lies near that peak. At ss_100C_1v60 the zero-skew figure has the sign opposite to the prediction, and the row of that corner in `signoff/pending` says that the gate must be met there before the corner is built. sg13g2_nor2_2 gives a smaller C_delay at zero skew at every corner, the sign that the argument's second effect (B's series pull-up turning off) would give. The two effects were not separated in a run.

Table 14 gives the range of every swept pin edge at the typical corners.

Table 14. Range of C_delay over skew at the typical corners

| Kit | Pin edge | T | Single input | Zero skew | Least | Greatest | Shipped | Flag |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | nor2_8 A rise | 231.5 ps | 17.653 fF | 18.102 fF | 16.755 fF | 20.851 fF | 17.855 fF | Inside |
| sky130_fd_sc_hd | nor2_8 A fall | 76.2 ps | 14.725 fF | 14.501 fF | 14.095 fF | 14.830 fF | 16.099 fF | Outside |
| sky130_fd_sc_hd | nor2_8 B rise | 241.4 ps | 18.100 fF | 18.871 fF | 11.088 fF | 24.230 fF | 18.032 fF | Inside |
| sky130_fd_sc_hd | nor2_8 B fall | 71.8 ps | 14.617 fF | 13.598 fF | 13.598 fF | 14.701 fF | 15.685 fF | Outside |
| sg13g2_stdcell | sg13g2_nor2_2 A rise | 29.3 ps | 4.755 fF | 4.234 fF | 4.234 fF | 6.629 fF | 5.758 fF | Inside |
| sg13g2_stdcell | sg13g2_nor2_2 A fall | 21.6 ps | 4.484 fF | 4.161 fF | 3.750 fF | 4.658 fF | 5.849 fF | Outside |
| sg13g2_stdcell | sg13g2_nor2_2 B rise | 34.3 ps | 4.330 fF | 3.676 fF | 3.676 fF | 9.855 fF | 5.751 fF | Inside |
| sg13g2_stdcell | sg13g2_nor2_2 B fall | 18.9 ps | 4.354 fF | 3.613 fF | 3.613 fF | 4.797 fF | 5.458 fF | Outside |

The falling edges of both gates lie below their shipped values over the whole sweep, so the shipped values cannot be reached by any skew of the same-direction side input. The rising edges span their shipped values, widest on B, whose C_delay with A leading reaches 24.2 fF at -0.5 T (sky130) and 9.9 fF at -2 T (sg13g2).

The zero-skew step of sg13g2_nor2_2 A rising is compared with two plain ngspice batch decks, the single-input run and the zero-skew run, in which the test writes the side input's ramp, hold path and breakpoints itself from the edge's name (`SkewNgspice.ZeroSkewStepAgreesWithAPlainDeck`). C_delay agrees within 0.02 %, C_slew within 0.01 %, the transition T within 0.01 %, the skew within 0.01 ps and the change within 0.02 points.

## 10 Ring Correlation

Each kit description holds two rings under `[[ring]]`, an 11-stage ring of inv_1 and a 7-stage ring of a221oi_1 with A1 in the ring, A2 tied high and B1, B2 and C1 tied low. `tact ring` times every ring at every corner whose capacitances are measured, four ways, attributes the error of the third way and applies the ring gate to the fourth. Use case 3's acceptance is the third way, the chain with TACT's capacitances on the shipped Liberty, each ring pin loaded as OpenSTA's max analysis takes it from the ring cells' timing library of Section 10.1, within 10 % of way 1 for every ring at every built corner, and the timing configurations judge it (Section 2). The TACT Architecture (Section 3.7) judges the acceptance on way 4, whereas the specification's use case 3 names the chain with TACT's rewritten capacitances, so this project judges way 3. Way 4, on the ring cells' own tables from TACT, is an additional prediction that the ring gate holds. It needs TACT's Liberty of the corner, the written library where it holds both ring cells, else the candidate library of a corner left out by its kit median, which the report marks as candidate. A corner with neither was not audited and is an error. The ring cells' timing library of Section 10.1 is written with the report.

The four ways are listed in Table 15.

Table 15. Ways of timing a ring

| Way | Circuit | Period |
|---|---|---|
| 1 | The ring in ngspice with the audit's netlists and models (`decks/ring.sp`), started from alternating node levels, one thread per run | Between the 6th and 11th rising crossings of node 0 at vdd/2 |
| 2 | The opened chain in OpenSTA with the shipped Liberty (`sta/ring_chain.tcl`), its last output loading one more instance of the ring cell as the first stage's input does | Sum of the chain's arrivals for a rising and a falling launch |
| 3 | The same chain with TACT's capacitances, the greatest value of each ring pin's range in the timing library, timed once per launch edge with `set_load -subtract_pin_load` on every stage output net for the edge it carries in that pass | The same sum |
| 4 | The same chain on the ring cells' timing library alone, whose pins carry TACT's capacitances and whose tables come from TACT (Section 10.1) | The same sum |

In way 1 each ring runs in a circuit of its own to its own stop (20 ns and 55 ns for sky130, 12 ns and 28 ns for sg13g2), which holds at least 11 rising crossings at the slow corner with about a fifth to spare. A ring that does not oscillate or crosses fewer than 11 times is an error that names the ring and corner. The middle stage of the ring gives each output edge's delay and its input's 20 to 80 % transition, averaged over the five cycles between the 6th and 11th crossings. For sky130, way 1 also runs with the kit's schematic netlist and with the kit's discrete-bin models of `libs.tech/ngspice` (both rings in one circuit, which was chosen while those models took about 34 s to load through `.lib`, and is kept so that the model-set figures stay those of the committed report). The combined and discrete-bin model files set `.option scale=1.0u` themselves, so the schematic netlist's `w=650000u` is 0.65 µm, as in the extraction.

In ways 2 and 3 the input transition of the chain is set to the last stage's output transition of the same direction, which re-enters the first stage in the ring, until neither edge changes by 1 % or more, in at most 20 passes, after which the run is an error that names the ring and corner. Every run converged in 2 passes. OpenSTA 3.1 takes a pin's slew as the worst over every arc into the output, also the arcs from tied pins and the `when` arcs that case analysis rules out, and in a run of the chain with every arc enabled a sg13g2_a221oi_1 stage got a rising slew of 108.4 ps against 72.3 ps for its selected arc. The script therefore disables every arc into a stage output except the one from the ring input, fails unless exactly one remains, and prints its `when` condition.

OpenSTA 3.1 on this machine sets a net's whole load to the value of `set_load -subtract_pin_load`, for both edges and both analyses, and subtracts no pin capacitance. This differs from the TACT Architecture (Section 3.7) and the review finding R3-11, which describe OpenSTA as subtracting the mean of the net's pin capacitance, so the load scripts carry with no correction the load that a max analysis takes from the receiving pin in TACT's timing library. Without `set_load`, a max analysis takes the top end of a pin's `rise_capacitance_range` or `fall_capacitance_range` (every sg13g2 pin ships them, and every ring pin of TACT's timing library carries them) in place of `rise_capacitance` or `fall_capacitance`. `RingChainWay3.LoadOfOneNetBothEdges` holds both on sg13g2 inv_1 A at typ_1p20V_25C against values read at run time from the shipped Liberty and from TACT's patch library sample, whose pins have no range. The way-2 load of each edge must equal the top end of its range, the way-3 load must equal TACT's value, and the mean formula must give a different value. `RingChainWay3.TakesTheGreaterEndOfTactsRange` loads the same net from the committed timing library sample, and the way-3 load of each edge must equal the top end of TACT's range, in the script and in OpenSTA's chain. The load scripts are the OpenSTA Tcl output (`build/sta/KIT/CORNER/loads_rise.tcl` and `loads_fall.tcl`).

The attribution splits the way-3 error into the parts of Table 16, each in % of way 1. Every stage switches once each way per period, so a gap of one stage edge counts once per stage.

Table 16. Parts of the way-3 error

| Part | Definition |
|---|---|
| Capacitance change | Way 3 less way 2 |
| Table gap | The shipped delay table less ngspice with a ramp input and a linear load, at the input transition and net load of the middle stage of the way-3 chain, per output edge |
| Waveform gap | Minus the delay of the ring's middle stage less that of the same stage driven by a ramp of the ring's own 20 to 80 % input transition and loaded as in the ring, per output edge |
| Residue | The way-3 error less the three parts above |
| Extraction (sky130) | Way 1 less way 1 with the schematic netlist, printed beside the attribution |
| Model set (sky130) | Way 1 less way 1 with the discrete-bin models, printed beside the attribution |

`tact ring --measured FILE` prints measured frequencies beside the periods. The file is a CSV with a `# source:` line, the header `kit,ring,stages,corner,frequency_mhz` and one row per ring and corner. A file without a source line, a garbled row, a kit, ring or corner that the report does not hold, or another stage count is an error that names the file and line. The report copies the source line into its first lines. `make ring` passes `tests/cases/ring/measured.csv`, whose frequencies are made up for the tests and whose source line says that they are not silicon data, so the committed report says so too.

Table 17 gives the periods of the committed ring report, from `make ring JOBS=8` on the sample build of commit 5169e9a (`tact ring -j 8 --measured tests/cases/ring/measured.csv`). Ways 3 and 4 load the ring pins with the greatest values of the capacitance ranges of Section 10.1.

Table 17. Ring periods and errors against way 1

| Kit | Ring | Corner | Way 1 | Way 2 | Way 3 | Way 4 | Capacitances |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | inv_1 | tt_025C_1v80 | 829.8 ps | 680.9 ps (-17.94 %) | 657.6 ps (-20.76 %) | 775.5 ps (-6.55 %) | Candidate |
| sky130_fd_sc_hd | a221oi_1 | tt_025C_1v80 | 2205.3 ps | 2595.8 ps (+17.70 %) | 2559.0 ps (+16.04 %) | 2230.1 ps (+1.12 %) | Candidate |
| sky130_fd_sc_hd | inv_1 | ss_100C_1v60 | 1267.4 ps | 1196.0 ps (-5.63 %) | 1156.9 ps (-8.71 %) | 1150.9 ps (-9.19 %) | Candidate |
| sky130_fd_sc_hd | a221oi_1 | ss_100C_1v60 | 3530.7 ps | 4990.4 ps (+41.34 %) | 4889.0 ps (+38.47 %) | 3547.9 ps (+0.49 %) | Candidate |
| sky130_fd_sc_hd | inv_1 | ff_n40C_1v95 | 642.3 ps | 460.2 ps (-28.34 %) | 455.6 ps (-29.07 %) | 625.8 ps (-2.56 %) | Written |
| sky130_fd_sc_hd | a221oi_1 | ff_n40C_1v95 | 1582.7 ps | 1331.3 ps (-15.88 %) | 1317.9 ps (-16.73 %) | 1629.6 ps (+2.96 %) | Written |
| sg13g2_stdcell | inv_1 | typ_1p20V_25C | 581.2 ps | 578.9 ps (-0.39 %) | 543.2 ps (-6.53 %) | 568.8 ps (-2.13 %) | Written |
| sg13g2_stdcell | a221oi_1 | typ_1p20V_25C | 1349.2 ps | 1433.9 ps (+6.27 %) | 1371.2 ps (+1.63 %) | 1428.0 ps (+5.84 %) | Written |
| sg13g2_stdcell | inv_1 | slow_1p08V_125C | 919.3 ps | 887.5 ps (-3.46 %) | 832.6 ps (-9.43 %) | 893.1 ps (-2.85 %) | Written |
| sg13g2_stdcell | a221oi_1 | slow_1p08V_125C | 2158.0 ps | 2264.2 ps (+4.92 %) | 2180.1 ps (+1.02 %) | 2337.0 ps (+8.29 %) | Written |
| sg13g2_stdcell | inv_1 | fast_1p32V_m40C | 384.7 ps | 410.3 ps (+6.65 %) | 385.1 ps (+0.11 %) | 374.0 ps (-2.80 %) | Written |
| sg13g2_stdcell | a221oi_1 | fast_1p32V_m40C | 891.3 ps | 935.0 ps (+4.91 %) | 893.6 ps (+0.27 %) | 921.3 ps (+3.38 %) | Written |

Table 18 gives the attribution of the way-3 error from the same run.

Table 18. Attribution of the way-3 error, in % of way 1

| Kit | Ring | Corner | Way 3 | Capacitance | Table gap | Waveform gap | Residue | Extraction | Model set |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | inv_1 | tt_025C_1v80 | -20.76 | -2.81 | -9.69 | -4.98 | -3.27 | +29.71 | +8.52 |
| sky130_fd_sc_hd | a221oi_1 | tt_025C_1v80 | +16.04 | -1.67 | +10.31 | +3.59 | +3.80 | +37.43 | +9.43 |
| sky130_fd_sc_hd | inv_1 | ss_100C_1v60 | -8.71 | -3.09 | +1.14 | -7.14 | +0.37 | +31.07 | -18.82 |
| sky130_fd_sc_hd | a221oi_1 | ss_100C_1v60 | +38.47 | -2.87 | +28.35 | +2.71 | +10.28 | +38.89 | -19.20 |
| sky130_fd_sc_hd | inv_1 | ff_n40C_1v95 | -29.07 | -0.73 | -21.05 | -2.61 | -4.68 | +28.34 | +25.23 |
| sky130_fd_sc_hd | a221oi_1 | ff_n40C_1v95 | -16.73 | -0.85 | -16.64 | +4.28 | -3.51 | +36.11 | +25.65 |
| sg13g2_stdcell | inv_1 | typ_1p20V_25C | -6.53 | -6.13 | +5.57 | -11.86 | +5.90 | - | - |
| sg13g2_stdcell | a221oi_1 | typ_1p20V_25C | +1.63 | -4.64 | +3.08 | -0.97 | +4.17 | - | - |
| sg13g2_stdcell | inv_1 | slow_1p08V_125C | -9.43 | -5.97 | +3.19 | -12.51 | +5.85 | - | - |
| sg13g2_stdcell | a221oi_1 | slow_1p08V_125C | +1.02 | -3.89 | +3.90 | -1.67 | +2.69 | - | - |
| sg13g2_stdcell | inv_1 | fast_1p32V_m40C | +0.11 | -6.55 | +9.78 | -10.94 | +7.81 | - | - |
| sg13g2_stdcell | a221oi_1 | fast_1p32V_m40C | +0.27 | -4.65 | +1.33 | -1.47 | +5.05 | - | - |

The rings show two kinds of error. For sg13g2 the shipped Liberty times both rings within 7 % of ngspice at every corner. The greatest values of TACT's ranges still lie below the top ends of the shipped ranges that OpenSTA takes in way 2 (2.876 fF against 3.266 fF for sg13g2_inv_1 A rising at typ_1p20V_25C), so the capacitance change is -6.0 to -6.6 % on the inv_1 ring and -3.9 to -4.7 % on the a221oi_1 ring. The waveform gap adds -10.9 to -12.5 % on the inv_1 ring, because the ring's own edges are slower than a ramp of the same 20 to 80 % transition, and the table gap takes back +3.2 to +9.8 %. For sky130 the way-2 error is large and changes sign between the rings and corners (-28.3 to +41.3 %), and the table gap carries most of it (-21.05 to +28.35 %). The capacitance change is only -0.7 to -3.1 % there. The period of the schematic netlist's ring is 28.3 to 38.9 % shorter than way 1, and that of the discrete-bin models 8.5 to 9.4 % shorter at tt_025C_1v80, 18.8 to 19.2 % longer at ss_100C_1v60 and 25.2 to 25.7 % shorter at ff_n40C_1v95. The residue lies between -4.7 % (sky130 inv_1 at ff_n40C_1v95) and +10.3 % (sky130 a221oi_1 at ss_100C_1v60).

Use case 3's acceptance holds at every sg13g2 corner and misses at the only built sky130 corner. Way 3 of both sg13g2 rings lies within 10 % of way 1 at every corner, from -9.43 % (inv_1 at slow_1p08V_125C) to +1.63 % (a221oi_1 at typ_1p20V_25C). The inv_1 ring at slow_1p08V_125C passes by 0.57 points. Way 3 takes the ring pins' values from TACT's timing library of the corner, whose `rise_capacitance` and `fall_capacitance` are the patch library's and whose ranges the ring report prints (Section 10.1). At sky130 ff_n40C_1v95 way 3 lies at -29.07 % (inv_1) and -16.73 % (a221oi_1), and the table gaps of -21.05 and -16.64 % alone put both rings outside 10 %. The acceptance lets TACT change only the ring pins' capacitances, so the row `way3_ff_n40C_1v95` stands in `signoff/pending` as out of reach, with the records of three attempts under `reports/way3/` (signoff's `out_of_reach`). A ring that misses way 3 leaves no cell out of the patch library, whose pins pass their own gates, because Yosys needs inv_1 to map the counter (R4-1 of `doc/design_review.rst`).

Way 4, on tables that TACT simulates on the same netlists and models as way 1, lies within 10 % of way 1 for every ring at every built corner, from -2.85 % (sg13g2 inv_1 at slow_1p08V_125C) to +8.29 % (sg13g2 a221oi_1 at slow_1p08V_125C), and at the sky130 corners left out by their kit medians from -9.19 % (inv_1 at ss_100C_1v60, reported and not judged) to +1.12 %. It is a prediction beside the acceptance and does not stand for it.

The tests compare the period measurement with a made-up waveform of known period, and with 10 and 11 crossings (`RingPeriod`), way 1 of the sg13g2 inv_1 ring at typ_1p20V_25C with a plain ngspice batch deck of the same ring within 0.1 % (`RingWayOne`), the table-gap run of one edge with a plain deck within 0.1 % (`RingStages`), way 2 of the sg13g2 inv_1 chain with a second OpenSTA run written in the test, stage by stage within 0.001 ps (`RingChainWay2`), the load of one sg13g2 net for both launch edges (`RingChainWay3`), the attribution with a hand calculation (`RingAttribution`), the count of rising crossings at half the supply on a made-up waveform that ends between vdd/3 and vdd/2 (`RingEvaluation.CrossingsCountedAtHalfTheSupply`), and the summary line of one `tact ring` run of sg13g2 at typ_1p20V_25C from an empty record cache, with its 19 model loads and 123 transients (`RingCli.PrintsSummary`). The waveform-gap run and the sky130 variants are not compared with a second simulation.

### 10.1 Timing Library of the Ring Cells

The shipped tables and the input waveform set most of way 3's error, so the ring cells get their own timing from TACT, and way 4 times the chain on it beside use case 3's acceptance. For inv_1 (A to Y) and a221oi_1 (A1 to Y, with `when` and `sdf_cond` of the ring's side state A2 high and B1, B2 and C1 low) of each kit at each audited corner, `tact ring` simulates `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` on the grid of the shipped arc of the same state, with linear loads and the corner's thresholds. The pins carry TACT's capacitances from the corner's patch library, the ring input pins with a capacitance range beside them, and the header is the patch library's. The grid gains a point below each axis where the ring runs below it, at 0.9 of the least input transition of way 1 or of the ring's own pin load, rounded down to two significant digits, and the points that the kit description adds under `[timing]` where signoff's arcs check found a table off between points (1.075 ns for sky130 and 0.4851 ns for sg13g2). Delay runs from the input's to the output's delay threshold, and a delay may be negative (sky130 inv_1 falling at 1.5 ns and 0.5 fF gives -22.4 ps at tt_025C_1v80, because its output crosses before its input).

`decks/timing.sp` holds one ring cell per ring and output edge, tied as in its ring, driven at its ring input and loaded by a capacitor. The models load once, and each grid point is one transient after the sources and capacitors are altered. ngspice keeps its own step control up to 50 ps. The first build placed every grid point in one circuit and one transient, which took 55 to 100 s per corner, because every case was then stepped at every other case's edges. One transient per point takes 8.3 to 9.0 s per sky130 corner and 16.7 to 20.0 s per sg13g2 corner, in the run of the committed report on 8 workers. `RingTimingNgspice.OwnStepControlAgainstOnePicosecond` compares the second and third grid points of both axes of every arc of both kits at the typical corners, in two rounds, with a 1 ps maximum step. Delay agreed within 0.09 % and slew within 0.71 %, against the 0.5 % and 1.5 % of the TACT Architecture (Section 3.9). The altered round agrees within 0.1 % with the same points placed in a circuit of their own.

The input edge is a ramp for sky130. For sg13g2 it is the inv_1 ring's own edge, the mean of the rising and falling input edges of its middle stage normalised to the time between the slew thresholds, which the ring report prints for every ring and corner. With the pins at their written C_delay and no range, a ramp left way 4 of the sg13g2 inv_1 ring at -21.31, -20.88 and -20.59 % of way 1 at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, the waveform gap of Table 18, and the ring's own edge gave -6.98, -7.13 and -8.45 %. The edge stands in `kits/sg13g2.toml` as `[timing] waveform` and in `signoff/sg13g2_timing.toml` as `[models] waveform`, so that signoff's arcs check drives the tables with the same edge (`RingTimingArc.TimingConfigurationDeclaresTheKitsEdge`). `tact ring` fails when the kit's edge lies more than 0.02 of the threshold time from the ring's own at the kit's first corner at any share of the swing, and prints the edge of the run. sky130 keeps the ramp, whose way 4 lies within 10 % at its built corner.

Each ring input pin carries `rise_capacitance_range` and `fall_capacitance_range` over the drive of the corner's driver table. `tact ring` measures the pin as the audit does, in its sensitizing states, with the driver's input ramped in turn over every input transition of the driver cell's `cell_rise` table, each taken between the slew thresholds, scaled by the slew derate and stretched to a rail-to-rail ramp (31 ps to 4.179 ns for sg13g2). The range runs from the least to the greatest of those values and the written C_delay. A receiver draws more charge before its input's 50 % point from a slower edge, so the greatest value lies at the slowest transition on every pin edge, 2.2 to 16.5 % above the written value (sg13g2_a221oi_1 A1 falling at fast_1p32V_m40C), and the ring report prints every range. A max analysis in OpenSTA 3.1 takes the greatest value as the pin's load and a min analysis the least, so a setup path is timed on the largest load that a driver of the kit's own table meets, and `rise_capacitance` and `fall_capacitance` stay the delay-equivalent values of the patch library, which the independent check holds. Way 3 loads the ring pins with the same greatest values. The ramp replaces the harness's `tact_ramp` for the run (`HarnessSetup::ramp`, refused for a flip-flop sequence), and the stop moves out by the extra length. `PlainDeck.SlowestDriverRampChargeEqualsTheRecord` holds the greatest value of sg13g2_inv_1 A rising at typ_1p20V_25C (4.179 ns, 2.876 fF) to a plain batch deck within 0.05 %, 13 % above the charge at the template's ramp.

The library is held to 10 % of ngspice over a fanout-of-two path of the ring cells at every sg13g2 corner. `kits/sg13g2.toml` names its stages under `[timing] path` (inv_1, a221oi_1, inv_1, a221oi_1, inv_1, a221oi_1, each tied as in its ring). Every stage output also drives the A input of one more inv_1, the last output drives two, and two inv_1 stages drive the first stage from a 50 ps ramp, with no wire load. In the open variant the outputs of those side stages are open, and in the loaded variant each drives one more inv_1. `tact ring` runs both variants in one ngspice circuit (`decks/path.sp`), a rising and a falling launch in one transient, on the audit's netlists and models. It then times the path in OpenSTA 3.1 on the corner's candidate timing library alone (`sta/path.tcl`, max analysis), with the 20 to 80 % transition that ngspice gives at the first stage input, and a warning of OpenSTA fails the run. The delay runs from the first stage input's 50 % crossing to the last output's. `tact gates --ring` prints the error of each variant and launch and the worst as `path_worst_pct`, which `signoff/sg13g2_timing.toml` holds to 10 % with a spec row per corner.

Table 19a gives the path of the committed ring report, with the error taken as OpenSTA less ngspice over ngspice.

Table 19a. Fanout-of-two path on the timing library

| Corner | Open, rising launch | Open, falling launch | Loaded, rising launch | Loaded, falling launch |
|---|---|---|---|---|
| typ_1p20V_25C | 579.8 ps, -8.68 % | 424.5 ps, -7.85 % | 566.7 ps, -6.57 % | 417.3 ps, -6.26 % |
| slow_1p08V_125C | 903.6 ps, -8.29 % | 675.5 ps, -5.89 % | 885.0 ps, -6.36 % | 664.8 ps, -4.38 % |
| fast_1p32V_m40C | 374.6 ps, -9.09 % | 292.2 ps, -8.90 % | 365.3 ps, -6.78 % | 286.6 ps, -7.11 % |

Each entry gives the ngspice delay and the error. OpenSTA stays fast on every path, because a receiver also stretches the tail of the edge that drives it, which a pin capacitance cannot carry.

Way 4 reads the candidate timing library of both ring cells. At a built corner each ring must lie within 10 % of way 1. A ring that misses leaves its cell out of that corner's timing library only, while `signoff/pending` lists it as `KIT_timing:liberty:CELL/CORNER/present` with a reason that starts with `left out by its ring:` and gives the way-4 error and the attribution. The patch library keeps the cell's pin groups. `tact ring` fails when an unlisted ring misses and when a listed ring passes, and the ring stays in the report. A cell or a whole corner listed in `signoff/pending` for its tables (`KIT_timing:liberty:CORNER/present`) is left out of the timing library too, and its rings are still judged. At a corner left out by its kit median the rings are reported and not judged.

Table 19 gives the sign-off of the timing configurations from `signoff run` on the libraries and the ring report that are committed, from `make ring JOBS=8` on the sample build.

Table 19. Sign-off of the timing libraries

| Configuration | Liberty | Reference median | Arcs | Way 3, use case 3's acceptance | Ring gate, way 4 | Fanout-of-two path |
|---|---|---|---|---|---|---|
| `signoff/sg13g2_timing.toml` | 30 of 30 | 1.72 % typ, 2.17 % slow, 1.22 % fast, against 25 % | 63 of 66, every delay and slew within 3.7 % (a221oi_1 falling, between points at slow_1p08V_125C) | 6.53, 9.43 and 0.27 % against 10 % | 5.84, 8.29 and 3.38 % against 10 % | 8.68, 8.29 and 9.09 % against 10 % |
| `signoff/sky130hd_timing.toml` | No library | 17.49 % at ff_n40C_1v95 against 10 %, inv_1 furthest at 23.8 % | No library | 29.07 % out of reach, against 10 % | 2.96 % against 10 % | Not run, no `[timing] path` |

The three arcs items that miss are the charge-over-swing capacitance of sg13g2_inv_1 A, which stand in `signoff/pending` with the `tool:` reason of the patch configurations. The sky130 tables of the extracted cells lie 17.49 % from the kit's tables in the median, past the 10 % that signoff allows an extracted netlist, as the table gap of Table 18 foretold. The corner ff_n40C_1v95 therefore writes no sky130 timing library and stands in `signoff/pending` as `sky130hd_timing:liberty:ff_n40C_1v95/present`, with the checks that then have no library. Its rings are judged from the candidate library, at -2.56 % (inv_1) and +2.96 % (a221oi_1).

The tests hold the ring gate just past 10 % on both sides, with a listed and an unlisted miss and pass, a listed corner and a corner that is not built (`RingGate`), and `tact gates --ring` on report cases with inv_1 at -9.9 % and at -10.1 %, a missing ring and a corner that is not built (`RingGatesCli`). The same cases give way 3 of inv_1 at -9.9 % before a221oi_1 at +3 %, and of inv_1 at +2 % before a221oi_1 at -10.1 %, so the worst is taken in both orders and just inside and past 10 %, and the path cases do the same over the variants and launches, with a missing path file or launch failing. The path deck and netlist hold every stage, side stage and tie (`RingPath.DeckHoldsEveryStageAndSideStage`, `RingPathNetlist`), the open variant agrees with a plain batch deck written in the test within 0.1 % in delay and input transition (`RingPath.TypicalSg13g2AgreesWithAPlainDeck`), its OpenSTA arrival with a hand-written netlist read from the timing graph within 0.001 ps (`RingPathTiming.MatchesHandWrittenRun`), and the output parser refuses a garbled, missing, repeated or warned result (`RingPathOutput`). The ramps, the chosen value in both orders of two states and the range in both orders of its ends have tests of their own (`RingDrive`). The timing library is written and read back with every table value, a point of each arc in both orders of two unequal values, a garbled and a missing table value, and read by OpenSTA and Yosys with no warning (`TimingLibrary`). The grid, the tables from the grid points and the scaled input edge have tests of their own (`RingTimingGrid`, `RingTimingTables`, `RingStages.WaveformScaledToTheTransitionOnBothEdges`), and `TimingConfigs.ProjectConfigurationsKeepTheLibrariesApart` holds that no configuration lists the patch and the timing library of one corner.

## 11 Open Items

Every part of the specification that is not built yet and every miss stands on `signoff/pending`, one row each with its reason. Use case 3's acceptance stands there at sky130 ff_n40C_1v95 as out of reach (Section 10), with the records of three attempts that signoff requires of such a row. `tact pending` prints the list and fails if an accuracy gate of TACT's own values (kit median, independent check, ring gate on way 4) stands on it, or if a `tact:spec:slew_window/` row is missing, stands without a miss or disagrees with the committed reports (Section 4.1). No release is cut while the list holds a row.

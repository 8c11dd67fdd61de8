# TACT

TACT (Twin-kit Audit of Capacitance Tables) measures the input pin capacitance of standard cells of sky130_fd_sc_hd and sg13g2_stdcell in ngspice and compares it with the capacitance in each kit's shipped Liberty. It drives ngspice through the libngspice shared API, integrates the sensed pin current into charge in C++, and writes a patch Liberty per kit and corner that holds only the measured pin groups.

## 1 Commands

Two commands do all set-up on a fresh machine of this kind. Each installs the Debian packages that the build needs (with apt, as root or through sudo), configures CMake and builds.

Table 1. Commands

| Command | What it does |
|---|---|
| `make audit` | Measures every cell of both kits at every corner of Table 8 and writes every output of Section 3 |
| `make test` | Runs the unit tests with ctest |

`tact audit` measures each kit's typical corner unless `--corner` names corners or gives `all`. A corner that the kit description does not hold is an error that names the kit's corners. `make sample` measures the CI sample of Section 8, and `make signoff` runs the sample, the corner check and `signoff run` on the four configurations. `make sample` runs one `tact audit` per kit corner (`make sample-KIT-CORNER`, listed by `make sample-corners`), which costs no parallelism, because a single command audits its kits and corners one after another. `.ci/run` is the CI script. It runs `make build`, `make test`, the audit of each kit corner of the sample, the corner check and `signoff run`, prints the time of each part, and prints `signoff/pending` last. `make -k steps` compares the window step of the transients with a run at 1 ps throughout (Section 4.3). `bash bench/run` is the benchmark of the audit on two cores (Section 8 and `bench/README.md`), and `bench/report.txt` holds the figures of its last run.

TACT needs these programs of the machine image: ngspice 45 with libngspice, Magic, OpenSTA (`sta`), Yosys and `signoff`. The process kits are read under `$PDK_ROOT`.

## 2 Sign-off

`signoff` is a tool that the project needs. It judges the written Liberty files with fresh ngspice runs (logic, liberty and arcs checks), compares the committed samples with the rebuilt ones, and holds the gate figures printed by `tact gates` to the limits of the specification. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands on `signoff/pending`.

signoff judges every cell of a configuration at each of its corners, so the slow and fast corners, whose CI sample holds fewer cells (Section 8), have a configuration of their own. The configurations are listed in Table 2.

Table 2. Sign-off configurations

| File | Kit | Cells | Built corners | Left out | Kit median limit |
|---|---|---|---|---|---|
| `signoff/sky130hd.toml` | sky130_fd_sc_hd | Every audited cell | None | tt_025C_1v80 | 10 % |
| `signoff/sky130hd_corners.toml` | sky130_fd_sc_hd | CI sample, five cells | ff_n40C_1v95 | ss_100C_1v60 | 10 % |
| `signoff/sg13g2.toml` | sg13g2_stdcell | Every audited cell | typ_1p20V_25C | None | 25 % |
| `signoff/sg13g2_corners.toml` | sg13g2_stdcell | CI sample, three cells | slow_1p08V_125C, fast_1p32V_m40C | None | 25 % |

Each configuration includes its kit's locked limits file, which holds all three corners of the kit. A corner is built when a configuration gives it a `lib`, and the configuration then needs a spec row on the kit median and one on the independent check that name it. signoff 1.6c only notes a corner without `lib` when the configuration holds a `[[bench]]`, so `tact corners --kit KIT` stands in. It reads `signoff/KIT.toml` and every `signoff/KIT_*.toml`, and fails unless every locked corner is either built and so judged, or listed in `signoff/pending` under `tact:corner:KIT/CORNER` with a reason that starts with `tool:` (not built yet) or `left out:` (built, but its kit median misses the limit).

A corner whose kit median misses the kit's limit (`kit_median_limit_pct` in the kit description, the specification's 10 % and 25 %) is left out of the written libraries. Its `lib` and its kit median spec row leave the configuration, and it stands in `signoff/pending` as `tact:corner:KIT/CORNER` with a reason that starts with `left out:` and gives the median. The independent check spec row stays, because its figure needs no library. Where no corner of a kit is left with a `lib`, signoff 1.6c cannot run its liberty, logic, arcs and reference checks, and each stands in `signoff/pending` as `KIT:CHECK:run` with the reason. An audit of every cell of the kit fails when a corner misses and is not so listed, and when a listed corner meets the limit. A listed corner keeps its findings, check and candidate library, and no delivered library is written. An audit of some cells (`--cell`) gives no kit median, so it does not judge the row.

## 3 Outputs

One run writes the files of Table 3 under `build/`.

Table 3. Outputs

| Output | Path | Committed sample |
|---|---|---|
| Findings per pin edge, with the shipped attribute, counterpart and ties, delay shift, notes and the kit median overall and per edge, then the table of counterparts and the table of every flip-flop state | `build/report/KIT/CORNER/findings.txt`, `.csv`, `.json` | `reports/KIT/CORNER/findings.txt` |
| Independent check per written pin edge | `build/report/KIT/CORNER/check.txt`, `.json` | `reports/KIT/CORNER/check.txt` |
| Window step against a run at 1 ps throughout, from `tact steps` (Section 4.3) | `build/report/KIT/CORNER/steps.txt` | No |
| Error histogram, 2.5 % bins | `build/report/KIT/CORNER/histogram.txt`, `.csv` | No |
| Patch Liberty, not written for a corner that is left out | `build/lib/KIT/CORNER/tact_KIT_CORNER.lib` | `liberty/tact_KIT_CORNER.lib` |
| Candidate Liberty of every measured cell | `build/lib/KIT/CORNER/candidate/tact_KIT_CORNER.lib` | No |
| Measurement records | `build/records/KIT/CORNER/CELL.json` | No |
| Record cache | `build/cache/KEY.json` | No |
| Netlists (sky130 extracted by `magic/extract.tcl`, C only) | `build/netlist/KIT/CELL.spice` | No |
| Run folders with the deck and the ngspice log | `build/run/worker-N/` | No |

The committed samples are those of the CI sample (Section 8) at every corner, so the slow and fast samples hold fewer cells than the typical ones. Each carries the command that generated it in its first line, and `signoff run` compares each with the rebuilt file.

`tact gates --kit KIT --corner CORNER` prints the gate figures of Table 4 from the reports of one kit and corner. A missing or unreadable report, or a written pin edge without a check point, is an error.

Table 4. Gate figures

| Figure | Meaning | Limit |
|---|---|---|
| `kit_median_pct` | Median absolute error of the written pin edges against the shipped Liberty | 10 % sky130_fd_sc_hd, 25 % sg13g2_stdcell |
| `kit_median_rise_pct`, `kit_median_fall_pct` | The same per edge | Reported |
| `independent_check_outside` | Written pin edges outside 5 % or 0.1 fF of the reference capacitor | 0 |
| `independent_check_worst_pct` | Largest difference from the reference capacitor | Reported |

## 4 Method

The measured pin is driven by the kit's inv_1 through a 0 V sense source from a 50 ps rail-to-rail ramp. Every output drives one inv_1, except an output that is itself the measured pin. The side inputs are held by ideal sources at the state under test. One harness circuit (`decks/harness.sp`) is loaded per cell and corner, and each measurement changes the sources with `alter` and reruns the transient. Every ngspice run has one thread, because the session sets ngspice's own `num_threads` to 1 before any circuit is loaded (ngspice ignores `OMP_NUM_THREADS`).

C_delay is the charge from the start of the driver edge to the pin's crossing of the input threshold, divided by the voltage step to that threshold. It is the value written to Liberty and judged by the gates. C_slew, the charge between the slew thresholds divided by the voltage between them, is reported beside it. The thresholds are read from each corner's shipped Liberty header.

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

A cell that misses is left out of the delivered library only while `signoff/pending` lists it as `KIT:liberty:CELL/CORNER/present`. TACT fails when an unlisted cell misses and when a listed cell passes, so the row follows each fresh check.

### 4.2 Cache

Each measurement record is cached in `build/cache/` under the SHA-256 of the loaded deck, every command of the measurement with its driver-off operating points, the state with its side levels, expected outputs and class, the contents of the shipped Liberty file, the model files (with every file that they include), the netlists and the OSDI files, the ngspice version and a digest of the sources in `src/engine/`, `src/measure/`, `src/liberty/` and the state enumeration, taken at build time. A job whose records are all cached starts no simulator. The independent check never reads the cache.

### 4.3 Time Step

A transient takes a fine step only inside its integration windows, from the start of the driver edge to the end of the pin's edge, and ngspice's own step control elsewhere, up to a maximum step of 50 ps (`tact_max_step`). ngspice has one maximum step per run, so the fine part is forced by breakpoints 2 ps apart (`tact_fine_spacing`), the rise, top and fall corners of a flat pulse source (`vbreak` in `decks/harness.sp`). The breakpoints run from the edge start for the ramp plus twice (`tact_fine_margin`) the driver's shipped delay and transition at the pin's largest shipped capacitance, in whole pulses of 6 ps. A window that closes after the last breakpoint is an error, and so is a window that holds no accepted time point. The run summary prints the time points inside the windows over every record and the fewest of one record.

Three settings differ from a first reading of the method, each for a measured reason.

- The spacing is 2 ps. ngspice restarts at a tenth of the spacing and at first order after each breakpoint, so a spacing of 1 ps costs more points than a 1 ps maximum step. At 4 ps the charge of 13 of the 26 pin edges of Table 7 lay 0.10 to 0.15 % from the fine run, and a 10 ps maximum step outside the windows did not bring the sg13g2_sdfrbpq_1 edges back. At 2 ps the measurement of sg13g2_sdfrbpq_1 and sg13g2_nor2_2 took 131.1 s against 116.0 s at 4 ps (4 workers, cold).
- The breakpoints come from a pulse and not from a PWL source with one corner each. The alter line of such a PWL source runs to about 2000 characters on nor2_8, and libngspice 45 overran it and handed garbage to the shell (`sh: 1: ...: not found` on standard error).
- abstol is 0.1 pA and not 1 fA. At 1 fA the femtoampere gate current drawn from the source of a held side driver did not converge at some breakpoints, and ngspice stopped on "Timestep too small" in 3 of 2148 transients of the audit of every cell at every corner (sky130 a221oi_1 at ss_100C_1v60 and ff_n40C_1v95, sdfxtp_1 SCE at ff_n40C_1v95). The sense currents are microamperes, so 0.1 pA leaves the charge to reltol.

`tact steps --kit KIT --pin CELL/PIN` measures every state of the named pin edges twice without the cache, with the window step and with a 1 ps maximum step throughout and no breakpoints, and compares q_delay state by state. A pin edge agrees when every state lies within 0.1 %. A pin edge that misses stays in the comparison and must stand in `signoff/pending` as `tact:step:KIT/CORNER/CELL/PIN/EDGE` with its difference. `tact steps` fails on an unlisted miss, on a listed pin edge that agrees, and on a pin edge or state that is missing from either run or not verified. `make -k steps` compares every pin edge of both flip-flops, nor2_8 A, sg13g2_nor2_2 A and both ebufn_4 Z edges at the typical corners, and writes `build/report/KIT/CORNER/steps.txt`. It is run by hand and not in CI, because the fine runs of the flip-flops are long. Table 7 gives its figures (`make -k steps JOBS=8` on this repository).

Table 7. Window step against a run at 1 ps throughout, largest q_delay difference over the states

| Kit | Cell | Pin | Rise | Fall | Verdict |
|---|---|---|---|---|---|
STEP_ROWS

The three misses lie between -0.121 % and -0.129 %, all on rising edges of sg13g2_sdfrbpq_1 with the written value within 0.075 % of the fine run, and stand in `signoff/pending`. The window step holds more time points inside the windows than the fine run (2567 against 1359 for the 16 states of sg13g2_sdfrbpq_1 CLK rise), because of the restarts, and far fewer outside them.

## 5 Model Loads

ngspice parses the device models once per harness circuit, so a session parses them once per cell at each corner, and once more per cell and once per kit corner for the independent check. A single circuit holding every cell was not adopted, because each transient would then evaluate every idle cell. The run summary on standard error prints the model loads, the transients, the time points inside the windows (with the fewest of one record), the driver-off operating points and the wall-clock time of the measurement, and the model loads, transients and wall-clock time of the check.

## 6 Results

Each corner is simulated with its own model section, supply and temperature from the kit description, and its thresholds and driver tables are read from that corner's shipped Liberty. The figures of Table 8 come from `build/tact audit -j 8 --corner all` on this repository (ngspice 45) from an empty cache, over every cell of `kits/` at every corner, with the window step of Section 4.3 and both stored states of the flip-flop data pins. It took 587 s on 8 cores. The committed findings under `reports/` hold every cell at the typical corners and the CI sample at the others (Section 8).

Table 8. Kit medians per corner, every audited cell

| Kit | Corner | Pin edges | Median | Rising | Falling | Limit | Worst check | Library |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | tt_025C_1v80 | 42 | 10.07 % | 7.88 % | 10.62 % | 10 % | 1.03 % | Left out |
| sky130_fd_sc_hd | ss_100C_1v60 | 42 | 10.52 % | 8.99 % | 12.42 % | 10 % | 0.49 % | Left out |
| sky130_fd_sc_hd | ff_n40C_1v95 | 42 | 9.26 % | 7.21 % | 10.57 % | 10 % | 1.94 % | Written |
| sg13g2_stdcell | typ_1p20V_25C | 32 | 16.86 % | 15.86 % | 17.63 % | 25 % | 0.69 % | Written |
| sg13g2_stdcell | slow_1p08V_125C | 32 | 15.28 % | 14.54 % | 15.28 % | 25 % | 0.53 % | Written |
| sg13g2_stdcell | fast_1p32V_m40C | 32 | 17.50 % | 16.72 % | 19.26 % | 25 % | 0.89 % | Written |

Against the audit with a 1 ps step and one stored state (commit 2512264), the medians moved by at most 0.08 % (sg13g2 fast_1p32V_m40C, 17.42 % before). Both stored states alone change the written values of the flip-flop data pins by at most 0.20 % (sky130 sdfxtp_1 SCE fall at ss_100C_1v60), and the medians by at most 0.03 %, taken from the same records with the states whose read toggles Q only.

The sky130 kit median misses its limit at the typical corner by 0.07 % and at the slow corner by 0.52 %, so both corners are left out of the written libraries and stand in `signoff/pending` (Section 2). C_delay sits 8 to 16 % below the shipped value on most sky130 falling edges at these two corners. Over the six combinational and three-state cells the typical median was 9.49 % over 34 pin edges. The independent check agrees with every measured pin edge of both kits at every corner within 1.94 %, so the misses lie between the delay-equivalent capacitance and the kit's shipped values rather than in the measurement. At ff_n40C_1v95 the rising edges of nor2_8 come out above the shipped values (A +5.2 %, B +13.6 %), and the Miller part of the B rise reaches 9.8 fF there against 7.4 fF at the typical corner.

The three-state output Z of ebufn_4 is measured as an input with its driver off. sky130 ebufn_4 Z ships `capacitance` alone (5.204 fF at the typical corner), against a measured C_delay of 10.03 fF rising (+92.8 %) and 10.36 fF falling (+99.0 %). The same pin lies +111.0 and +116.4 % off at ss_100C_1v60 and +79.1 and +83.3 % off at ff_n40C_1v95. sg13g2_ebufn_4 Z ships both edges and measures 8.36 fF rising and 10.04 fF falling. Every input of fa_1 switches SUM in every state, so its six Miller parts are not defined.

The flip-flops are measured with the sequence of Table 6, whose 1 ns from the pin edge to the clock fall covers clock-to-Q of sdfxtp_1 at ss_100C_1v60. At the typical corners sdfxtp_1 measures 10.5 to 11.2 % below its shipped values on CLK, D and SCD and 2.8 to 4.6 % below on SCE. sg13g2_sdfrbpq_1 measures 12.6 to 21.8 % below on CLK, D, SCD and the rising SCE, 5.2 % below on the falling SCE, and 27.1 and 31.0 % below on RESET_B. The CLK rise Miller part is 0.003 fF (sky130) and 0.004 fF (sg13g2), because toggling and held states draw the same charge within the edge. Only the RESET_B fall of sg13g2_sdfrbpq_1 and the CLK rise of both have a holding state beside a sensitizing one, and every other flip-flop edge takes the largest C_delay over its states with the Miller part not defined. At the slow and fast corners sdfxtp_1 lies 5.4 to 14.5 % below its shipped values and sg13g2_sdfrbpq_1 4.1 to 31.5 % below.

The delay shift of each pin edge is read from the driver's shipped table of its own corner. One point per kit is compared with ngspice, the driver loaded by the two linear capacitors (`DelayShiftNgspice` tests). At the typical corners the table shift of nor2_8 A fall lies within 3.1 % (sky130) and 8.9 % (sg13g2) of ngspice. At ss_100C_1v60 the sky130 table gives -11.54 ps against -9.13 ps in ngspice, because the shipped inv_1 cell_fall table is 26.4 % slower than the extracted inv_1 at the shipped load (134.7 ps against 106.5 ps). Scaled by that gap the two agree within 0.1 %, so `shift_ps` at that corner carries the table gap. The comparison in picoseconds stands in `signoff/pending` as `tact:test:delay_shift/sky130hd/ss_100C_1v60`.

## 7 Planted Faults

Each planted fault is a patch under `tests/faults/` with a `[[fault]]` entry in `signoff/sky130hd.toml`. signoff applies it to a copy of the project, which builds a fresh `tact` by relative path and measures nor2_8 and ebufn_4 at the typical corner. The three entries share this command line, so the clean copy runs it once. The build goes through ccache with its cache outside the copy, and a missing ccache fails the command. The faults are listed in Table 9.

Table 9. Planted faults

| Fault | Change | Caught by | Pin |
|---|---|---|---|
| `rise_fall_swapped` | The Liberty record writer exchanges the rise and fall values of the candidate library | Independent check from the written Liberty | nor2_8 B, whose edges differ most (18.07 fF rising, 14.62 fF falling) |
| `miller_dropped` | A sensitizing state is simulated at its holding levels | State verification | nor2_8 A |
| `three_state_enabled` | The side levels of a measured three-state output are inverted after the driver-off filter, so TE_B is held low | Driver-off verification (Z draws 243 µA held at 0 V) | ebufn_4 Z |

## 8 CI Sample and Benchmark

The CI sample is every audited cell at the typical corners and a fixed list of cells at the slow and fast corners, given in Table 10. `make sample` measures it and `.ci/run` runs it from an empty cache. `make audit` measures every cell at every corner, and Table 8 gives its figures.

Table 10. CI sample

| Kit | Typical corner | Slow and fast corners |
|---|---|---|
| sky130_fd_sc_hd | nor2_8, inv_1, a221oi_1, mux2i_2, fa_1, ebufn_4, sdfxtp_1 | nor2_8, inv_1, mux2i_2, fa_1, ebufn_4 |
| sg13g2_stdcell | sg13g2_nor2_2, sg13g2_inv_1, sg13g2_a221oi_1, sg13g2_ebufn_4, sg13g2_sdfrbpq_1 | sg13g2_nor2_2, sg13g2_inv_1, sg13g2_ebufn_4 |

The flip-flops and a221oi_1 are left out of the slow and fast corners in CI, because `.ci/run` with them would pass 45 minutes on 2 cores. A cold audit of the two flip-flops alone at the slow and fast corners took 2973 s of processor time (user time of `tact audit -j 6` on cores 2 to 7 while the benchmark ran on cores 0 and 1, 679 s for sdfxtp_1 and 2294 s for sg13g2_sdfrbpq_1). A flip-flop sequence runs 4.2 ns at a 1 ps maximum step against 1.5 ns for a combinational cell, and sg13g2_sdfrbpq_1 has 128 transients per corner. With the flip-flops left out, the benchmark of Table 12 still took 2724 s for `.ci/run` on 2 cores, so a221oi_1, whose 160 transients per corner were most of the remaining sample, left it too. `.ci/run` then took 2542 s on 2 cores (Table 12), 158 s inside the 45 minutes. The margin is thin, because the measurement of the typical corners alone took 783 s in the first `.ci/run` and 930 s in the second.

The kit median that CI judges at the slow and fast corners is taken over the sample, as Table 11 gives it, while the audit of every cell judges the kit median of Table 8. The sky130 sample lies below 10 % at ss_100C_1v60, but the corner stays left out, because its kit median over every cell is 10.54 %.

Table 11. Kit medians of the CI sample at the slow and fast corners

| Kit | Corner | Pin edges | Median | Library |
|---|---|---|---|---|
| sky130_fd_sc_hd | ss_100C_1v60 | 24 | 9.88 % | Left out |
| sky130_fd_sc_hd | ff_n40C_1v95 | 24 | 6.41 % | Written |
| sg13g2_stdcell | slow_1p08V_125C | 12 | 17.06 % | Written |
| sg13g2_stdcell | fast_1p32V_m40C | 12 | 17.23 % | Written |

The benchmark (`bash bench/run`, `bench/README.md`) runs on cores 0 and 1 with `-j 2`. It times the cold and warm audit of both kits at their typical corners, the same measurements as plain ngspice batch decks with one `ngspice -b -n` process each, and `.ci/run` from a fresh clone. Table 12 gives the figures of the run in `bench/report.txt` (`bash bench/run` on commit 01a02e5, which still held a221oi_1 in the sample), and the `.ci/run` figure after the cut from the same command line on commit 8a75361 (a fresh clone on cores 0 and 1 with an empty HOME). The cold and warm audits ran beside a CI run on cores 2 to 7, and the plain decks ran beside it and a flip-flop audit for part of their time. The first `.ci/run` figure shared its first 8 minutes with that flip-flop audit, and the second ran alone. Every change that adds cells, corners, sweeps or faults reruns the benchmark and replaces these figures.

Table 12. Benchmark on 2 cores

| Figure | sky130_fd_sc_hd | sg13g2_stdcell | Both kits | Budget |
|---|---|---|---|---|
| Cold audit at the typical corner, whole run | 274.4 s | 535.8 s | 810.2 s | 600 s |
| Cold measurement | 198.0 s | 477.0 s | 675.0 s | |
| Cold independent check | 72.8 s | 58.6 s | 131.4 s | |
| Warm measurement, every record cached | 1.1 s | 0.2 s | 1.3 s | 30 s |
| Warm independent check, which never reads the cache | 78.9 s | 50.3 s | 129.2 s | |
| Measurement model loads and transients | 10 and 310 | 9 and 310 | 19 and 620 | |
| Check model loads and transients | 11 and 160 | 10 and 124 | 21 and 284 | |
| Plain ngspice decks, 2 at a time | 1830.1 s | 709.7 s | 2539.8 s | |
| Plain decks over cold measurement | 9.24 | 1.49 | 3.76 | |
| Largest charge difference of a plain deck from its record | 0.076 % | 0.084 % | | |
| `.ci/run`, flip-flops left out of the slow and fast corners | | | 2724.4 s | 2700 s |
| `.ci/run`, flip-flops and a221oi_1 left out | | | 2542 s | 2700 s |

The cold audit of both kits at one corner misses its 10 minutes and stands in `signoff/pending` as `tact:bench:cold_audit`. sg13g2_sdfrbpq_1 takes most of it, because each of its 128 transients runs the 4.2 ns sequence at a 1 ps maximum step. In a trial at slow_1p08V_125C on three cores, a 5 ps maximum step measured and checked sg13g2_sdfrbpq_1 and sg13g2_nor2_2 in 195 s, while the 1 ps run was stopped unfinished after 12 minutes. The 5 ps step moved C_delay by up to 0.3 %, so it was not taken. The plain decks are slowest for sky130, where each process parses the kit's models again, so a deck takes about 12 s of processor time against 1.3 s per transient in the cold audit.

## 9 Open Items

Every part of the specification that is not built yet and every miss stands on `signoff/pending`, one row each with its reason. `tact pending` prints the list and fails if an accuracy gate (kit median, independent check, ring) stands on it. No release is cut while the list holds a row.

# Way 3, Attempt 1: In-Ring C_delay

## 1 Method

The capacitance of each ring pin (inv_1 A, a221oi_1 A1) was measured inside the running ring of way 1 in place of the harness. The way-1 deck of each ring and corner was filled from `decks/ring.sp` as `tact ring` fills it, and a 0 V source was placed in series with the ring input of the middle stage (stage 6 of inv_1, stage 4 of a221oi_1). Its current was integrated by the trapezoid rule from the pin's preceding extremum to its 50 % crossing and divided by the voltage step from that extremum to vdd/2. The value is the mean over the five edges between the 6th and 11th rising crossings of node 0. The source moved no period by more than 0.0012 %, and the deck without it gave the period of the ring report to the printed digit. Way 3 was then rerun in OpenSTA 3.1 with `sta/ring_chain.tcl` and the chain of the build, with the ring pins' loads replaced by these values. With the build's own loads the rerun gave the build's way 3 to 0.0001 ps.

## 2 Results

Table 1 gives the values, their difference from the reference capacitor of the independent check (`reports/KIT/CORNER/check.txt`) and way 3 with them. The runs were made on the build of `make sample` on 2026-12-22, with ngspice 45 in batch mode on one thread. The scripts that filled the decks are not kept in the repository.

Table 1. In-ring C_delay and way 3

| Kit | Corner | Ring | Rise (fF) | Fall (fF) | Rise vs check | Fall vs check | Way 3 | Way 3 error |
|---|---|---|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd | ff_n40C_1v95 | inv_1 | 2.219 | 1.961 | -0.46 % | -0.24 % | 438.3 ps | -31.76 % |
| sky130_fd_sc_hd | ff_n40C_1v95 | a221oi_1 | 2.329 | 2.022 | +1.84 % | +1.38 % | 1311.6 ps | -17.13 % |
| sg13g2_stdcell | typ_1p20V_25C | inv_1 | 2.561 | 2.507 | +0.41 % | +0.97 % | 519.1 ps | -10.67 % |
| sg13g2_stdcell | typ_1p20V_25C | a221oi_1 | 2.704 | 2.610 | +2.24 % | +4.89 % | 1357.5 ps | +0.61 % |
| sg13g2_stdcell | slow_1p08V_125C | inv_1 | 2.446 | 2.379 | +1.30 % | +1.69 % | 799.8 ps | -13.01 % |
| sg13g2_stdcell | slow_1p08V_125C | a221oi_1 | 2.578 | 2.464 | +2.09 % | +3.98 % | 2167.0 ps | +0.42 % |
| sg13g2_stdcell | fast_1p32V_m40C | inv_1 | 2.697 | 2.644 | -1.25 % | -1.03 % | 366.5 ps | -4.74 % |
| sg13g2_stdcell | fast_1p32V_m40C | a221oi_1 | 2.831 | 2.777 | +1.87 % | +4.65 % | 877.4 ps | -1.55 % |

## 3 Verdict

Unmet. The ring's own drive gives the harness value within -0.70 to +2.19 % on inv_1 and +1.96 to +5.10 % on a221oi_1, so no way-3 period moves by more than 0.9 %. Every value stays within 5 % of its reference capacitor, so it would keep the independent check, but four rings still miss 10 %.

# Way 3, Attempt 2: Greatest C_delay over the Drive Transition

## 1 Method

The harness was run as `tact decks` writes it, with the driver's input ramp set in turn to every input transition of the `cell_rise` index of the kit's inv_1 in the shipped Liberty of the corner, taken from 20 to 80 % and so ramped from rail to rail over the index value over 0.6. The greatest C_delay over those ramps was taken per pin edge, as the largest value that a driver of the kit's own index would see. The breakpoints followed the harness's rule for each ramp, and the stop was moved to 1.4 ns past the end of a long ramp. At the 50 ps ramp every deck gave the written C_delay within 0.005 %. Way 3 was then rerun in OpenSTA 3.1 as in attempt 1, with these values on the ring pins.

## 2 Results

C_delay rises with the ramp on every pin edge, so the greatest value is that of the slowest index point (2.5 ns for sky130_fd_sc_hd, 4.179 ns for sg13g2_stdcell). Table 1 gives it with its difference from the reference capacitor of the independent check and way 3 with it. The runs were made on the build of `make sample` on 2026-12-22, with ngspice 45 in batch mode on one thread, 160 transients in all. The scripts that filled the decks are not kept in the repository.

Table 1. Greatest C_delay over the drive transition and way 3

| Kit | Corner | Ring | Rise (fF) | Fall (fF) | Rise vs check | Fall vs check | Way 3 | Way 3 error |
|---|---|---|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd | ff_n40C_1v95 | inv_1 | 2.437 | 2.012 | +9.29 % | +2.37 % | 455.6 ps | -29.07 % |
| sky130_fd_sc_hd | ff_n40C_1v95 | a221oi_1 | 2.368 | 2.050 | +3.57 % | +2.77 % | 1317.9 ps | -16.73 % |
| sg13g2_stdcell | typ_1p20V_25C | inv_1 | 2.876 | 2.770 | +12.77 % | +11.56 % | 543.2 ps | -6.53 % |
| sg13g2_stdcell | typ_1p20V_25C | a221oi_1 | 2.789 | 2.736 | +5.44 % | +9.97 % | 1371.1 ps | +1.62 % |
| sg13g2_stdcell | slow_1p08V_125C | inv_1 | 2.690 | 2.573 | +11.42 % | +9.98 % | 832.6 ps | -9.43 % |
| sg13g2_stdcell | slow_1p08V_125C | a221oi_1 | 2.633 | 2.531 | +4.28 % | +6.82 % | 2180.0 ps | +1.02 % |
| sg13g2_stdcell | fast_1p32V_m40C | inv_1 | 3.101 | 3.020 | +13.56 % | +13.02 % | 385.1 ps | +0.11 % |
| sg13g2_stdcell | fast_1p32V_m40C | a221oi_1 | 2.961 | 3.065 | +6.54 % | +15.51 % | 893.2 ps | +0.22 % |

## 3 Verdict

Unmet. The sky130_fd_sc_hd rings stay at -29.07 and -16.73 %, because the shipped tables lie 16.5 to 20.0 % of way 1 from the extracted cells there. Every sg13g2_stdcell ring comes within 10 %, but 12 of the 16 values lie more than 5 % and 0.1 fF from their reference capacitors, so writing them would fail the independent check, which holds at every pin edge now.

## 4 In the Build

The timing library of the ring cells now writes these values as the greatest end of `rise_capacitance_range` and `fall_capacitance_range` on the ring pins, beside the written C_delay that the independent check holds (commit 82eb453), and way 3 loads each ring pin with them as OpenSTA's max analysis does (commit 5169e9a). Table 2 compares that build, from `make ring JOBS=8` on the sample build of 2026-12-23, with Table 1.

Table 2. Way 3 in the build against this attempt

| Kit | Corner | Ring | Way 3 in the build | Way 3 in Table 1 |
|---|---|---|---:|---:|
| sky130_fd_sc_hd | ff_n40C_1v95 | inv_1 | -29.07 % | -29.07 % |
| sky130_fd_sc_hd | ff_n40C_1v95 | a221oi_1 | -16.73 % | -16.73 % |
| sg13g2_stdcell | typ_1p20V_25C | inv_1 | -6.53 % | -6.53 % |
| sg13g2_stdcell | typ_1p20V_25C | a221oi_1 | +1.63 % | +1.62 % |
| sg13g2_stdcell | slow_1p08V_125C | inv_1 | -9.43 % | -9.43 % |
| sg13g2_stdcell | slow_1p08V_125C | a221oi_1 | +1.02 % | +1.02 % |
| sg13g2_stdcell | fast_1p32V_m40C | inv_1 | +0.11 % | +0.11 % |
| sg13g2_stdcell | fast_1p32V_m40C | a221oi_1 | +0.27 % | +0.22 % |

The a221oi_1 rows at typ_1p20V_25C and fast_1p32V_m40C differ by 0.01 and 0.05 points. The build's greatest values lie within 0.4 % of this attempt's (3.077 against 3.065 fF for A1 falling at fast_1p32V_m40C, the furthest), and the cause of that difference was not traced. Use case 3's acceptance holds at every sg13g2 corner in the build, and sky130 ff_n40C_1v95 stays out of reach.

# Way 3, Attempt 3: C_slew

## 1 Method

The ring pins were given C_slew, the charge between the slew thresholds over the voltage between them, which TACT measures beside C_delay in the same harness run and reports in the findings (`c_slew` of the written state in `build/report/KIT/CORNER/findings.json`). This is the specification's own window. No new transient was run. Way 3 was rerun in OpenSTA 3.1 as in attempt 1, with these values on the ring pins.

## 2 Results

Table 1 gives the values and way 3 with them, from the findings of `make sample` on 2026-12-22, which equal the committed reports.

Table 1. C_slew and way 3

| Kit | Corner | Ring | Rise (fF) | Fall (fF) | Way 3 | Way 3 error |
|---|---|---|---:|---:|---:|---:|
| sky130_fd_sc_hd | ff_n40C_1v95 | inv_1 | 2.442 | 2.128 | 460.4 ps | -28.32 % |
| sky130_fd_sc_hd | ff_n40C_1v95 | a221oi_1 | 2.192 | 2.191 | 1301.9 ps | -17.74 % |
| sg13g2_stdcell | typ_1p20V_25C | inv_1 | 2.865 | 2.697 | 540.1 ps | -7.08 % |
| sg13g2_stdcell | typ_1p20V_25C | a221oi_1 | 2.637 | 2.732 | 1357.4 ps | +0.61 % |
| sg13g2_stdcell | slow_1p08V_125C | inv_1 | 2.647 | 2.518 | 825.4 ps | -10.21 % |
| sg13g2_stdcell | slow_1p08V_125C | a221oi_1 | 2.480 | 2.556 | 2161.1 ps | +0.14 % |
| sg13g2_stdcell | fast_1p32V_m40C | inv_1 | 3.125 | 2.973 | 384.7 ps | -0.00 % |
| sg13g2_stdcell | fast_1p32V_m40C | a221oi_1 | 2.806 | 2.980 | 882.4 ps | -0.99 % |

## 3 Verdict

Unmet. The sky130_fd_sc_hd rings stay at -28.32 and -17.74 %, and sg13g2_stdcell inv_1 at slow_1p08V_125C at -10.21 %. C_slew of the inv_1 pin also lies over the reference capacitor of the independent check by 8.63 to 12.33 % at typ_1p20V_25C, 7.62 to 9.65 % at slow_1p08V_125C and 8.26 to 9.53 % at ff_n40C_1v95 (`reports/KIT/CORNER/check.txt`), so writing it would fail that check, which holds at every pin edge now.

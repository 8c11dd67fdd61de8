* ---------------------------------------------------------------------------
* tact_ebufn.spice
* Port-only three-state buffer for harness evaluation tests
* ---------------------------------------------------------------------------
* Never simulated, so the body is a placeholder resistor only.
.subckt tact_ebufn Z A TE_B VDD VSS
rleak Z VSS 1G
.ends tact_ebufn

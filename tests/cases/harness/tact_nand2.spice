* ---------------------------------------------------------------------------
* tact_nand2.spice
* Port-only NAND2 for harness evaluation tests
* ---------------------------------------------------------------------------
* Never simulated, so the body is a placeholder resistor only.
.subckt tact_nand2 A B Y VDD VSS
rleak Y VSS 1G
.ends tact_nand2

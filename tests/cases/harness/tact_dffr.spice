* ---------------------------------------------------------------------------
* tact_dffr.spice
* Port-only flip-flop for harness sequence tests
* ---------------------------------------------------------------------------
* Never simulated, so the body is a placeholder resistor only.
.subckt tact_dffr CLK D RESET_B Q VDD VSS
rleak Q VSS 1G
.ends tact_dffr

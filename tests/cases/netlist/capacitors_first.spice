* ---------------------------------------------------------------------------
* capacitors_first.spice
* Extracted cell with its capacitors in one order
* ---------------------------------------------------------------------------
.subckt test_inv A Y VPWR VGND
X0 Y A VGND VGND nshort w=0.65 l=0.15
X1 Y A VPWR VPWR pshort w=1 l=0.15
C0 A Y 0.21754f
C1 VPWR Y 0.10278f
C2 A VGND 0.01932f
+ m=1
C3 Y VGND 0
.ends

* ---------------------------------------------------------------------------
* capacitors_second.spice
* The same cell with its capacitors in another order
* ---------------------------------------------------------------------------
.subckt test_inv A Y VPWR VGND
X0 Y A VGND VGND nshort w=0.65 l=0.15
X1 Y A VPWR VPWR pshort w=1 l=0.15
C0 Y VGND 0
C1 A VGND 0.01932f
+ m=1
C2 Y VPWR 0.10278f
C3 A Y 0.21754f
.ends

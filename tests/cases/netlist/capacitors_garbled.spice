* ---------------------------------------------------------------------------
* capacitors_garbled.spice
* A capacitor card without its value on line 7
* ---------------------------------------------------------------------------
.subckt test_inv A Y VPWR VGND
X0 Y A VGND VGND nshort w=0.65 l=0.15
C0 A Y
.ends

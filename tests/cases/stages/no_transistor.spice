* resistor and capacitor only
.subckt stage_passive A VGND VPWR Y
R1 A Y 1k
C1 Y VGND 1f
.ends stage_passive

kit = "sky130"

[library.own1v8]
supply = "1v8"

[[cell]]
name = "ufc_nand2_svt_1"
library = "own1v8"
netlist = "cells/ufc_nand2_svt_1.spice"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
function = { Y = "!(A & B" }

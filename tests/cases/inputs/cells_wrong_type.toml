kit = "sky130"

[library.own1v8]
supply = "1v8"

[[cell]]
name = "ufc_inv_svt_1"
library = "own1v8"
netlist = "cells/ufc_inv_svt_1.spice"
ports = "A VGND VNB VPB VPWR Y"
function = { Y = "!A" }

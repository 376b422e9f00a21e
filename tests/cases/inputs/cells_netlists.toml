kit = "sky130"

[library.swapped]
supply = "1v8"

[library.absent]
supply = "1v8"

[library.twice]
supply = "1v8"

[library.foreign]
supply = "1v8"

[[cell]]
name = "ufc_inv_svt_1"
library = "swapped"
netlist = "ufc_inv_svt_1_swapped.spice"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
function = { Y = "!A" }

[[cell]]
name = "ufc_inv_svt_1"
library = "absent"
netlist = "ufc_inv_svt_1_absent.spice"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
function = { Y = "!A" }

[[cell]]
name = "ufc_inv_svt_1"
library = "twice"
netlist = "two_subcircuits.spice"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
function = { Y = "!A" }

[[cell]]
name = "ufc_inv_svt_1"
library = "foreign"
netlist = "ufc_inv_svt_1_foreign.spice"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
function = { Y = "!A" }

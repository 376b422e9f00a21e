# Hand-made cells of the kit comparison tests. Their per-cell libraries are under liberty/ beside this file
# and their kit groups in kit.lib.
kit = "sky130"

[library.hd-plain]
supply = "1v8"

[library.own1v8]
supply = "1v8"

[[cell]]
name = "case_known"
library = "hd-plain"
netlist = "kit"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
function = { Y = "!A" }

[[cell]]
name = "case_mirror"
library = "hd-plain"
netlist = "kit"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
function = { Y = "!A & !B" }

[[cell]]
name = "case_inside"
library = "hd-plain"
netlist = "kit"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
function = { Y = "!A" }

[[cell]]
name = "case_past"
library = "hd-plain"
netlist = "kit"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
function = { Y = "!A" }

[[cell]]
name = "case_states"
library = "hd-plain"
netlist = "kit"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
function = { Y = "(A & !B) | (!A & B)" }

[[cell]]
name = "case_missing"
library = "hd-plain"
netlist = "kit"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
function = { Y = "!A" }

[[cell]]
name = "case_garbled"
library = "hd-plain"
netlist = "kit"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
function = { Y = "!A" }

[[cell]]
name = "case_own"
library = "own1v8"
netlist = "cells/case_own.spice"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
function = { Y = "!A" }

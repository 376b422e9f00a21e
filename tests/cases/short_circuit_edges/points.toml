[[point]]
cell = "ufc_inv_svt_1"
library = "own1v8"
corner = "nominal-bench"
output = "Y"
related_pin = "A"
when = ""
slew_s = 1.5e-9
load_f = 1.758128222e-14
deck = "ufc_inv_svt_1.sp"

# At the four slowest slews of buf_8's grid, 2.58 ns to 5 ns, the edges lie at most 19% apart. This is
# the slowest slew whose edges lie 25% apart, 29% at the smallest load.
[[point]]
cell = "sky130_fd_sc_hd__buf_8"
library = "hd-plain"
corner = "nominal-bench"
output = "X"
related_pin = "A"
when = ""
slew_s = 1.77477e-9
load_f = 5e-16
deck = "sky130_fd_sc_hd__buf_8.sp"
netlist = "sky130_fd_sc_hd__buf_8.stages.spice"

# S to Y of mux2i_2 at both side states, at the slowest slew and the first, middle and last load of the
# written grid. Its edges lie closer than 25%, so these points are judged on 10% alone. At the largest
# load the output settles to within 0.1% of VDD later than 3 ns after the ramp, so the deck runs 6 ns.
[[point]]
cell = "sky130_fd_sc_hd__mux2i_2"
library = "hd-plain"
corner = "nominal-bench"
output = "Y"
related_pin = "S"
when = "A0&!A1"
slew_s = 1.5e-9
load_f = 5e-16
deck = "sky130_fd_sc_hd__mux2i_2.a0_high.sp"
netlist = "sky130_fd_sc_hd__mux2i_2.branches.spice"
guards_swap = false

[[point]]
cell = "sky130_fd_sc_hd__mux2i_2"
library = "hd-plain"
corner = "nominal-bench"
output = "Y"
related_pin = "S"
when = "A0&!A1"
slew_s = 1.5e-9
load_f = 7.3499e-15
deck = "sky130_fd_sc_hd__mux2i_2.a0_high.sp"
netlist = "sky130_fd_sc_hd__mux2i_2.branches.spice"
guards_swap = false

[[point]]
cell = "sky130_fd_sc_hd__mux2i_2"
library = "hd-plain"
corner = "nominal-bench"
output = "Y"
related_pin = "S"
when = "A0&!A1"
slew_s = 1.5e-9
load_f = 1.08042e-13
settle_s = 6e-9
deck = "sky130_fd_sc_hd__mux2i_2.a0_high.sp"
netlist = "sky130_fd_sc_hd__mux2i_2.branches.spice"
guards_swap = false

[[point]]
cell = "sky130_fd_sc_hd__mux2i_2"
library = "hd-plain"
corner = "nominal-bench"
output = "Y"
related_pin = "S"
when = "!A0&A1"
slew_s = 1.5e-9
load_f = 5e-16
deck = "sky130_fd_sc_hd__mux2i_2.a1_high.sp"
netlist = "sky130_fd_sc_hd__mux2i_2.branches.spice"
guards_swap = false

[[point]]
cell = "sky130_fd_sc_hd__mux2i_2"
library = "hd-plain"
corner = "nominal-bench"
output = "Y"
related_pin = "S"
when = "!A0&A1"
slew_s = 1.5e-9
load_f = 7.3499e-15
deck = "sky130_fd_sc_hd__mux2i_2.a1_high.sp"
netlist = "sky130_fd_sc_hd__mux2i_2.branches.spice"
guards_swap = false

[[point]]
cell = "sky130_fd_sc_hd__mux2i_2"
library = "hd-plain"
corner = "nominal-bench"
output = "Y"
related_pin = "S"
when = "!A0&A1"
slew_s = 1.5e-9
load_f = 1.08042e-13
settle_s = 6e-9
deck = "sky130_fd_sc_hd__mux2i_2.a1_high.sp"
netlist = "sky130_fd_sc_hd__mux2i_2.branches.spice"
guards_swap = false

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

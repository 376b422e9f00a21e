[[corner]]
name = "nominal-bench"
process = "tt"
temperature = 25.0
supply = { 1v8 = 1.80, 3v3 = 3.30 }
header = "sky130_fd_sc_hd__tt_025C_1v80"

[[corner]]
name = "flight-cold"
process = "ss"
temperature = -55.0
supply = { 1v8 = 1.60, 3v3 = 3.00 }

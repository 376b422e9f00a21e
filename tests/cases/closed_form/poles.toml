[[point]]
load_ff = 0.5
tau_ns = 3.504
edge = "fall"
segments = 32

[[point]]
load_ff = 1.3
tau_ns = 5.0
edge = "rise"
segments = 16

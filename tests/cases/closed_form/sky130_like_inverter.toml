vdd = 1.8
load_ff = 0.5

[nmos]
alpha = 1.25
ido_ma = 0.36
vdo_v = 0.62
vth_v = 0.45
cgs_ff = 0.30
cgd_ff = 0.12

[pmos]
alpha = 1.40
ido_ma = 0.22
vdo_v = 0.85
vth_v = 0.62
cgs_ff = 0.45
cgd_ff = 0.18

# The solver's energy where 96 equal segments of lines in time broke down, measured at 550fbeb
[[probe]]
tau_ns = 1.5
edge = "fall"
solver_fj = 24.467

[[probe]]
tau_ns = 5.0
edge = "rise"
solver_fj = 83.294

[[probe]]
tau_ns = 5.0
edge = "fall"
solver_fj = 83.635

* The kit's sky130_fd_sc_hd__buf_8, device for device, with each stage's VPWR and VGND terminals on
* ports of its own: VPWR_A and VGND_A for the input stage (A to a_27_47#), VPWR_X and VGND_X for the
* output stage (a_27_47# to X). The check refuses this copy when its transistors, with those ports read
* as VPWR and VGND, differ from the kit's.
.subckt sky130_fd_sc_hd__buf_8_stages A VGND_A VGND_X VNB VPB VPWR_A VPWR_X X
X0 X a_27_47# VGND_X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 X a_27_47# VGND_X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 X a_27_47# VPWR_X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VPWR_X a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 VPWR_X a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 VGND_X a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 VPWR_X a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 X a_27_47# VGND_X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X8 X a_27_47# VPWR_X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X9 X a_27_47# VPWR_X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X10 VGND_X a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X11 VGND_X a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X12 X a_27_47# VGND_X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X13 a_27_47# A VGND_A VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X14 VGND_A A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X15 a_27_47# A VPWR_A VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X16 a_27_47# A VGND_A VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X17 X a_27_47# VPWR_X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X18 a_27_47# A VPWR_A VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X19 VPWR_A A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X20 VGND_X a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X21 VPWR_X a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__buf_8_stages

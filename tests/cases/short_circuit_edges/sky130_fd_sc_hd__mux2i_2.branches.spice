* The kit's sky130_fd_sc_hd__mux2i_2, device for device, with the VPWR and VGND terminals of each branch
* on ports of its own: VPWR_SELECT and VGND_SELECT for the select inverter (S to a_27_47#), VPWR_S and
* VGND_S for the devices on S in the output stage (X10/X16 and X8/X9), VPWR_INNER and VGND_INNER for the
* devices on the inner select node a_27_47# (X14/X17 and X0/X3). The check refuses this copy when its
* transistors, with those ports read as VPWR and VGND, differ from the kit's.
.subckt sky130_fd_sc_hd__mux2i_2_branches A0 A1 S VGND_INNER VGND_S VGND_SELECT VNB VPB VPWR_INNER VPWR_S
+ VPWR_SELECT Y
X0 a_361_47# a_27_47# VGND_INNER VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_193_47# A1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y A0 a_361_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VGND_INNER a_27_47# a_361_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Y A1 a_361_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y A0 a_193_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 a_361_47# A0 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 a_361_297# A1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 a_193_47# S VGND_S VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X9 VGND_S S a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X10 a_193_297# S VPWR_S VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X11 a_193_297# A0 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X12 a_27_47# S VGND_SELECT VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X13 Y A1 a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X14 a_361_297# a_27_47# VPWR_INNER VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X15 a_27_47# S VPWR_SELECT VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X16 VPWR_S S a_193_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X17 VPWR_INNER a_27_47# a_361_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__mux2i_2_branches

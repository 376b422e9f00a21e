* a pull-up alone, a pull-down alone and a pass transistor that reaches neither rail
.subckt stage_halves A B C VGND VNB VPB VPWR P N Q
XPU P A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPD N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPASS Q C A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
RP P VGND 10k
RN N VPWR 10k
.ends stage_halves

* two inverters; each spells its rails and its output two ways
.subckt stage_case A B VGND VNB VPB VPWR Y1 Y2
XN1 Y1 A vgnd VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y1 A Vpwr VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN2 y2 B vgnd VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 Y2 B vpwr VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends stage_case

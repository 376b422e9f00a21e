* the input A0 is a channel net, tied towards VPWR through XP1 and passed to Y through XN1, beside a
* stage whose output Z the same side state holds
.subckt stage_input_on_channel A0 B C VGND VNB VPB VPWR Y Z
XP1 A0 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN1 A0 B Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 Z C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN3 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends stage_input_on_channel

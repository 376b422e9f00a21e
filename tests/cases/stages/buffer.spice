* rails, the inner net and the output are spelled in mixed case on purpose
.subckt stage_buffer A VGND VNB VPB VPWR X params: scale=1
.param wn={0.65*scale} wp='1.0*scale'
XN1 mid A vgnd VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP1 MID A Vpwr VPB sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XN2 X mid VGND VNB sky130_fd_pr__nfet_01v8
+ w='2*wn' l=0.15 mult=1
XP2 VPWR mid x VPB sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15
RX X out_node 10
CX out_node VGND 1f
CM mid vpwr 0.5f
.ends stage_buffer

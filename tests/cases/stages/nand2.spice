.subckt stage_nand2 A B VGND VNB VPB VPWR Y
XMN1 Y A net1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 net1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
C1 Y VGND 0.2f
.ends stage_nand2

.subckt stage_special A S VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPASS Y S A VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends stage_special

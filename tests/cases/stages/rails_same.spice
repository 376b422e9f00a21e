.subckt stage_rails_same A VGND VNB VPB VPWR Y
XDECAP VGND VPWR vgnd VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends stage_rails_same

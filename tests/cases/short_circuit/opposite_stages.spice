.subckt opposite_stages A B VGND VNB VPB VPWR X Y
XMN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* Held off through its gate, so that stage 0 reaches VPWR too without a crowbar path
XMP1 X VPWR VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* Held off in the same way for stage 1 and VGND
XMN2 Y VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends opposite_stages

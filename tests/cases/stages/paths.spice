* a dangling pull-down beside the inverter, two fingers in parallel, a device shorted on itself, and a
* fight between a held-on pull-up and a held-on pull-down on F
.subckt stage_paths A B E G VGND VNB VPB VPWR Y F
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XD1 Y B dead VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XD2 dead B dead VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XFP F E VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XFN F G VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XG1 VPWR F out VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XG2 out F VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends stage_paths

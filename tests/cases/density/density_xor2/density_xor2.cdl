* Exclusive OR, X is high while exactly one of A and B is high; a NOR into an AND-OR-invert
.SUBCKT density_xor2 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B X:O
MNR1 NOR A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNR2 NOR B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPR1 PR A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPR2 NOR B PR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MNA NS A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNB X B NS VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNN X NOR VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPA PX A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPB PX B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPN X NOR PX VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS density_xor2

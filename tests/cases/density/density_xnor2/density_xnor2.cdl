* Exclusive NOR, Y is high while A and B are equal; a NAND into an OR-AND-invert
.SUBCKT density_xnor2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
MNDA NS A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNDB NAND B NS VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPDA NAND A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPDB NAND B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MNA NY A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNB NY B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNN Y NAND NY VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPA PS A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPB Y B PS VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPN Y NAND VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS density_xnor2

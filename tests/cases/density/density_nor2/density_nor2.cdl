* Two-input NOR, Y is high while A and B are both low
.SUBCKT density_nor2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
MNA Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNB Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPA PS A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPB Y B PS VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS density_nor2

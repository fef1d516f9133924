* Two-input NAND, Y is low while A and B are both high
.SUBCKT density_nand2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
MNA Y A NS VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNB NS B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS density_nand2

* Two-input NAND, Y is low while A and B are both high
* fingers: one each (layout intent nand2.toml)
.SUBCKT nand2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
MNA Y A MID VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNB MID B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS nand2

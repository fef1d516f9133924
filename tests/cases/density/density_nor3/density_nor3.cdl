* Three-input NOR, Y is high while A, B and C are all low; three p devices in series
.SUBCKT density_nor3 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B Y:O
MNA Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNB Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNC Y C VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPA PS1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPB PS2 B PS1 VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPC Y C PS2 VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS density_nor3

* Inverter, Y is the complement of A
.SUBCKT density_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS density_inv

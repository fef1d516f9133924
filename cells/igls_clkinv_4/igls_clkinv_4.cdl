* Clock inverter X4
* fingers: MP 6 x 0.81, MN 4 x 0.50 (layout intent igls_clkinv_4.toml)
.SUBCKT igls_clkinv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=2.0 L=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=4.86 L=0.15
.ENDS igls_clkinv_4

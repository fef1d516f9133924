* Clock inverter X2
* fingers: MP 3 x 0.92, MN 2 x 0.50 (layout intent igls_clkinv_2.toml)
.SUBCKT igls_clkinv_2 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=2.76 L=0.15
.ENDS igls_clkinv_2

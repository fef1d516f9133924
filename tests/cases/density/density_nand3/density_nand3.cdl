* Three-input NAND, Y is low while A, B and C are all high; three n devices in series
.SUBCKT density_nand3 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B Y:O
MNA Y A NS1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNB NS1 B NS2 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNC NS2 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS density_nand3

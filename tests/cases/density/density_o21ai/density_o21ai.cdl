* OR-AND-invert, Y is the complement of (A1 or A2) and B1
.SUBCKT density_o21ai A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:B VNB:B VPB:B VPWR:B Y:O
MNA1 NA A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNA2 NA A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNB1 Y B1 NA VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPA1 PS A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPA2 Y A2 PS VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPB1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.70 L=0.15
.ENDS density_o21ai

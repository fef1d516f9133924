* AND-OR-invert, Y is the complement of (A1 and A2) or B1
.SUBCKT density_a21oi A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:B VNB:B VPB:B VPWR:B Y:O
MNA1 Y A1 NS VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNA2 NS A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPA1 PA A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPA2 PA A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPB1 Y B1 PA VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS density_a21oi

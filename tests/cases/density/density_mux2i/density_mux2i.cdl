* Inverting two-input multiplexer, Y is the complement of A0 while S is low and of A1 while S is high
.SUBCKT density_mux2i A0 A1 S VGND VNB VPB VPWR Y
*.PININFO A0:I A1:I S:I VGND:B VNB:B VPB:B VPWR:B Y:O
MNS S_B S VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPS S_B S VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MN0 Y A0 N0 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN0S N0 S_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN1 Y A1 N1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN1S N1 S VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP0S P0 S VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MP0 Y A0 P0 VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MP1S P1 S_B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MP1 Y A1 P1 VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS density_mux2i

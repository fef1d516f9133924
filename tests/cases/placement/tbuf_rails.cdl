* Read driver X1 as first drawn, with the data devices at the rails (placement test case)
.SUBCKT igls_tbuf_1 A TE VGND VNB VPB VPWR Z
*.PININFO A:I TE:I VGND:B VNB:B VPB:B VPWR:B Z:O
* A_B
MNA A_B A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPA A_B A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
* TE_B
MNT TE_B TE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPT TE_B TE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* TRI-STATE STACK
MPZA ZP A_B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MPZE Z TE_B ZP VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MNZE Z TE ZN VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNZA ZN A_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ENDS igls_tbuf_1

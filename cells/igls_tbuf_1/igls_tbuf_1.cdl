* Tri-state read driver X1, Z follows A while TE is high and floats while TE is low
.SUBCKT igls_tbuf_1 A TE VGND VNB VPB VPWR Z
*.PININFO A:I TE:I VGND:B VNB:B VPB:B VPWR:B Z:O
* A_B
MNA A_B A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA A_B A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
* TE_B
MNT TE_B TE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPT TE_B TE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* TRI-STATE STACK, ENABLE DEVICES AT THE RAILS
MPZA Z A_B ZP VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
MPZE ZP TE_B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MNZE ZN TE VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNZA Z A_B ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS igls_tbuf_1

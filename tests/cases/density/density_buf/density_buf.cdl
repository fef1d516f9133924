* Buffer, X follows A through two inverters
.SUBCKT density_buf A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
MNI A_B A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MPI A_B A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.79 L=0.15
MNO X A_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MPO X A_B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.79 L=0.15
.ENDS density_buf

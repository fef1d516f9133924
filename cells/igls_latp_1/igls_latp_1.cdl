* Positive D latch X1, Q follows D while GATE is high
* The input and feedback stacks are ordered so that both rows chain with one routed node (FN)
.SUBCKT igls_latp_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:B VNB:B VPB:B VPWR:B Q:O
* GATE_B
MNG GATE_B GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPG GATE_B GATE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.72 L=0.15
* INPUT CLOCKED INVERTER, ON WHILE GATE IS HIGH
MPDG DP GATE_B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPD STORE D DP VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MND STORE D DN VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNDG DN GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* STORAGE INVERTER
MNS STORE_B STORE VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPS STORE_B STORE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.90 L=0.15
* FEEDBACK CLOCKED INVERTER, ON WHILE GATE IS LOW
MPFG STORE GATE FP VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPF FP STORE_B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNFG STORE GATE_B FN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNF FN STORE_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* OUTPUT INVERTER
MNQ Q STORE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPQ Q STORE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.80 L=0.15
.ENDS igls_latp_1

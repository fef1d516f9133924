* Integrated clock gate X2, GCLK follows CLK while GATE or SCE, latched while CLK is low, is high
.SUBCKT igls_icg_2 CLK GATE SCE VGND VNB VPB VPWR GCLK
*.PININFO CLK:I GATE:I SCE:I VGND:B VNB:B VPB:B VPWR:B GCLK:O
* ENABLE NOR
MPE1 EP GATE VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
MPE2 EN_B SCE EP VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
MNE1 EN_B GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNE2 EN_B SCE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* CLK_B
MNC CLK_B CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPC CLK_B CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* INPUT CLOCKED INVERTER, ON WHILE CLK IS LOW
MPI IP EN_B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MPIC M CLK IP VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
MNIC M CLK_B IN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNI IN EN_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* STORAGE INVERTER
MNM M_B M VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPM M_B M VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* FEEDBACK CLOCKED INVERTER, ON WHILE CLK IS HIGH
MPFC M CLK_B FP VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPF FP M_B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNFC M CLK FN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNF FN M_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* NAND OF THE LATCHED ENABLE AND CLK
MPA GCLK_B M VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPB GCLK_B CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
MNA GCLK_B M X VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB X CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* OUTPUT INVERTER
MNO GCLK GCLK_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.88 L=0.15
MPO GCLK GCLK_B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
.ENDS igls_icg_2

# Kit counterpart of each density case. Every case draws the function of its
# counterpart with the device widths of the kit's netlist of that _1 cell.
[cases]
density_inv = "sky130_fd_sc_hd__inv_1"
density_buf = "sky130_fd_sc_hd__buf_1"
density_nand2 = "sky130_fd_sc_hd__nand2_1"
density_nor2 = "sky130_fd_sc_hd__nor2_1"
density_nand3 = "sky130_fd_sc_hd__nand3_1"
density_nor3 = "sky130_fd_sc_hd__nor3_1"
density_a21oi = "sky130_fd_sc_hd__a21oi_1"
density_o21ai = "sky130_fd_sc_hd__o21ai_1"
density_a22oi = "sky130_fd_sc_hd__a22oi_1"
density_xor2 = "sky130_fd_sc_hd__xor2_1"
density_xnor2 = "sky130_fd_sc_hd__xnor2_1"
density_mux2i = "sky130_fd_sc_hd__mux2i_1"

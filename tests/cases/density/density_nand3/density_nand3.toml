cell = "density_nand3"

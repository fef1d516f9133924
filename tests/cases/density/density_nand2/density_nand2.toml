cell = "density_nand2"

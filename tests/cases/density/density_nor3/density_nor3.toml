cell = "density_nor3"

cell = "density_nor2"

cell = "density_inv"

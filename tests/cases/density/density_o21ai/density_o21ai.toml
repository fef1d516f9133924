cell = "density_o21ai"

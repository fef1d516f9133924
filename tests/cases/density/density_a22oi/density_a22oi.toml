cell = "density_a22oi"

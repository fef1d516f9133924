cell = "density_a21oi"

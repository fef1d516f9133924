cell = "density_xor2"

cell = "density_xnor2"

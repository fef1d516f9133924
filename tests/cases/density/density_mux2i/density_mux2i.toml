cell = "density_mux2i"

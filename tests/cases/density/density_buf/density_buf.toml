cell = "density_buf"

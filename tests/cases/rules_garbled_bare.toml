poly_space = 0.18

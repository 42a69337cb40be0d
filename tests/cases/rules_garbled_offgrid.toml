poly_space = { value = 0.183, rule = "Gat.b" }

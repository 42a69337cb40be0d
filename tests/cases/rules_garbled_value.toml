poly_space = { value = "0.18", rule = "Gat.b" }

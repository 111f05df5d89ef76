library.cells = ["g12x1", "g13x1"]

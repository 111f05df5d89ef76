[library]
cells = ["g22x1", "g33x1", "g22x1"]

[library]
cells = ["g22x1", 3]

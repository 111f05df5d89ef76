[library]
cells = ["g22x1"] g33x1

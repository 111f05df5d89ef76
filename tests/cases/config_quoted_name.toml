[library]
cells = ["'g22x1'"]

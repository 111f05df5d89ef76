[library]
cells = ["g22x1"]

[library]
cells = ["g33x1"]

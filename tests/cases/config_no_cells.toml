[library]
layout = "mag/{cell}.mag"

[other]
cells = ["g22x1"]

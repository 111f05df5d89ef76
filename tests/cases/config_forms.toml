# Cell list over several lines, with comments, single quotes and a final comma
title = "forms" # after a value
limits = [0.5, 1.5e-3, -2]
nested = [
  [1, 2],
  [[3]],
]

[[corner]]
name = 'tt'
lib  = ["lib/a.lib", "lib/b.lib",]

[library]
cells = [   # the list
    "g22x1",  # first
    'g33x1',
    "tap"     # last, without a comma
]   # closed
layout = """mag/
{cell}.mag"""
extra = { name = "x", values = [1, 2] }

[[corner]]
name = "ss"

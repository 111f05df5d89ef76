# ==============================================================================
# blif_library.toml   cell list with two drives of g22
# ==============================================================================

[library]
cells = ["g12x1", "g13x1", "g22x1", "g22x2"]

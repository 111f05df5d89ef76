# ==============================================================================
# blif_library_reversed.toml   the two drives of g22 in the other order
# ==============================================================================

[library]
cells = ["g22x2", "g22x1", "g13x1", "g12x1"]

# -----------------------------------------------------------------------------
# corners.toml      two corners for the header tests
# -----------------------------------------------------------------------------

[[corner]]
name    = "typical"
process = "tt"
vdd     = 1.20
temp    = 27
res     = "typ"
cap     = "typ"

[[corner]]
name    = "cold"
process = "ss"
vdd     = 1.14
temp    = -40
res     = "bcs"
cap     = "bcs"

# -----------------------------------------------------------------------------
# garbled_corners.toml      corner file whose last value is missing
# -----------------------------------------------------------------------------

[[corner]]
name    = "typical"
process = "tt"
vdd     = 

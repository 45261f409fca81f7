[[corner]]
name    = "typical"
process = "tt"
vdd     = 

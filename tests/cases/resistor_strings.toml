# -----------------------------------------------------------------------------
# resistor_strings.toml      sizes at which the tests draw rppd strings
# -----------------------------------------------------------------------------

[[string]]
w         = 2.0
segment_l = 0.5
segments  = 1

[[string]]
w         = 2.0
segment_l = 31.975
segments  = 12

[[string]]
w         = 2.005
segment_l = 3.215
segments  = 4

[[string]]
w          = 3.0
segment_l  = 5.0
segments   = 3
connection = "parallel"

[[string]]
w          = 2.0
segment_l  = 1.0
segments   = 5
connection = "parallel"
ends       = ["p", "n"]
dummy_net  = "dn"

[[string]]
w         = 2.0
segment_l = 2.0
segments  = 3
ends      = ["vss", "out"]

# -----------------------------------------------------------------------------
# primitives.toml      sizes at which the tests draw each primitive
# -----------------------------------------------------------------------------

[[mos_row]]
device     = "nmos"
w          = 0.30
l          = 0.13
gates      = ["g"]
diffusions = ["d", "s"]

[[mos_row]]
device     = "pmos"
w          = 0.15
l          = 0.13
gates      = ["g"]
diffusions = ["d", "s"]

[[mos_row]]
device     = "nmos"
w          = 0.155
l          = 0.135
gates      = ["g", "h"]
diffusions = ["a", "b", "c"]

[[mos_row]]
device     = "nmos"
w          = 1.60
l          = 0.40
gates      = ["g", "g", "g", "g"]
diffusions = ["s", "d", "s", "d", "s"]
dummies    = 2

[[mos_row]]
device     = "pmos"
w          = 1.25
l          = 0.20
gates      = ["g", "g", "g", "g", "g", "g", "g", "g"]
diffusions = ["s", "d", "s", "d", "s", "d", "s", "d", "s"]

[[mos_row]]
device     = "pmos"
w          = 0.50
l          = 0.35
gates      = ["a", "b"]
diffusions = ["x", "y", "z"]
outer      = "off"
bulk       = "well"

[[current_mirror]]
device = "pmos"
w      = 0.30
l      = 0.13
ratio  = [2, 10]

[[current_mirror]]
device           = "nmos"
w                = 0.30
l                = 0.13
ratio            = [1, 1]
fingers_per_unit = 2

[[current_mirror]]
device           = "pmos"
w                = 0.50
l                = 0.30
ratio            = [1, 5]
fingers_per_unit = 2
rows             = 2

[[current_mirror]]
device           = "pmos"
w                = 0.25
l                = 0.30
ratio            = [1, 1]
fingers_per_unit = 2
input            = "cs"
output           = "cmfb"

[[current_mirror]]
device           = "nmos"
w                = 1.00
l                = 0.50
ratio            = [3, 1]
fingers_per_unit = 2
input            = "ref"
output           = "sink"

[[differential_pair]]
device  = "nmos"
w       = 1.50
l       = 0.25
fingers = 4
style   = "ABBA"

[[differential_pair]]
device  = "nmos"
w       = 0.15
l       = 0.13
fingers = 2
style   = "cross"

[[differential_pair]]
device  = "pmos"
w       = 1.00
l       = 0.30
fingers = 6
style   = "cross"
dummies = 2

# -----------------------------------------------------------------------------
# capacitor_arrays.toml      unit sizes and groups of the test arrays
# -----------------------------------------------------------------------------

[[array]]
w      = 2.08
l      = 2.08
groups = {c0 = 12, p1 = 1, p2 = 2, p4 = 4}

[[array]]
w      = 1.14
l      = 1.145
groups = {c0 = 1}

[[array]]
w      = 2.08
l      = 3.5
groups = {a = 6, b = 6}

[[array]]
w         = 1.5
l         = 1.2
groups    = {a = 4, b = 1}
common    = "plus"
dummy_net = "gnd"

[[array]]
w      = 4.0
l      = 4.0
groups = {a = 2}

[[array]]
w      = 1.6
l      = 1.6
groups = {a = 8, b = 4, c = 2, d = 2}

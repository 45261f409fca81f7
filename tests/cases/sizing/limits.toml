# -----------------------------------------------------------------------------
# limits.toml      small specification for the cost tests
# -----------------------------------------------------------------------------

kind = "analog"

[[spec]]
name   = "dc_gain"
figure = "ac.gain_db"
min    = 40

[[spec]]
name   = "unity_gain"
figure = "ac.ugf_mhz"
min    = 500

[[spec]]
name   = "phase_margin"
figure = "ac.pm_deg"
min    = 45

[[spec]]
name   = "output_swing"
figure = "swing.swing_v"
min    = 0.15

[[spec]]
name   = "tail_headroom"
figure = "op.tail_v"
min    = 0.1

[[spec]]
name   = "cm_phase_margin"
figure = "cmloop.cm_pm_deg"
min    = 45

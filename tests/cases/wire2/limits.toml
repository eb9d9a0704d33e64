# A made-up limits file for tests/test_wire2.py (docs/wire2.py): two corners, a row of each kind.
[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name = "vco_f_max"
figure = "vco.f_max_ghz"
min = 4.0
unit = "GHz"

[[spec]]
name = "dtc_inl"
figure = "dtc.inl_ps"
max = 1.2
unit = "ps"

[[spec]]
name = "loop_bandwidth"
figure = "model.bandwidth_mhz"
min = 2
max = 6
unit = "MHz"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 4
unit = "ps"
stretch = true

[[spec]]
name = "lock_phase"
figure = "loop.phase_error_ps"
max = 25
unit = "ps"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]

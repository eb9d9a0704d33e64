# A made-up locked file for tests/test_datasheet.py: two corners and a few rows.
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 105

[[spec]]
name = "f_max"
figure = "vco.f_max_ghz"
min = 4.0
unit = "GHz"
about = "highest frequency, transistors"

[[spec]]
name = "inl"
figure = "dtc.inl_ps"
max = 1.2
unit = "ps"
about = "worst INL, transistors"

[[spec]]
name = "bw"
figure = "model.bandwidth_mhz"
min = 2
max = 6
unit = "MHz"
about = "bandwidth, two output frequencies, model"

[[spec]]
name = "pw"
figure = "power.total_mw"
max = 30
unit = "mW"
corners = ["tt"]
about = "power, transistors"

[[spec]]
name = "pw_stretch"
figure = "power.total_mw"
max = 0.5
unit = "mW"
corners = ["tt"]
stretch = true
about = "stretch power"

[[spec]]
name = "lock"
figure = "loop.phase_error_ps"
max = 25
unit = "ps"
about = "closed loop on transistors"

[[spec]]
name = "setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "setup slack of the routed logic"

# A made-up project configuration for tests/test_datasheet.py: one project row.
include = "limits.toml"

[[spec]]
name = "blk_x"
figure = "blocks.x_pct"
max = 5
unit = "%"
about = "the project's own block check"

[[spec]]
name = "x_bw"
figure = "loopgain.bandwidth_mhz"
min = 2
max = 6
unit = "MHz"
at = { temp = [-20, 105], vdd = [0.665, 0.735] }
about = "the project's own row: bw's figure and limits at the crossings"

# A made-up project configuration for tests/test_datasheet.py: one project row.
include = "limits.toml"

[[spec]]
name = "blk_x"
figure = "blocks.x_pct"
max = 5
unit = "%"
about = "the project's own block check"

# test input for tests/test_datasheet_table.py: two rows of a made-up configuration
[[spec]]
name = "offset"
figure = "offset.offset_abs_uv"
max = 100
unit = "uV"

[[spec]]
name = "cmfb_stability"
figure = "cmfb.phase_margin_deg"
min = 60
unit = "deg"

# test input for tests/test_datasheet_table.py
include = "tests/cases/datasheet/table/limits.toml"

[[bench]]
name = "offset"

[[bench]]
name = "cmfb"

[[bench]]
name = "sequencer"
no_corners = "logic"

[[spec]]
name = "sequencer_bench"
figure = "sequencer.failures"
max = 0
unit = "count"
stretch = true

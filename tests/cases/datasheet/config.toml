# ==============================================================================
# config.toml -- test configuration for doc/datasheet_tables.py
# ==============================================================================
include = "tests/cases/datasheet/limits.toml"
name = "datasheet_case"

[[spec]]
name = "ready_vref"
figure = "tran.vref_ready_err_pct"
min = -0.5
max = 0.5
unit = "%"
about = "VREF against its final value at READY"

[[spec]]
name = "line_reg"
figure = "line.line_pct"
max = 0.3
unit = "%"
corners = ["tt", "ff_hot"]
reason = "two corners, for the order test"
about = "Line regulation"

kind = "models"
kit = "sky130"

[[corner]]
name = "tt_1v80_25c"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_1v62_m40c"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "function"
figure = "macro.bit_errors"
max = 0
unit = "bits"

[[spec]]
name = "read_access"
figure = "macro.read_access_ns"
max = 6.0
unit = "ns"

[[spec]]
name = "critical_column_mismatch"
figure = "critical_column.bit_errors"
max = 0
corners = ["tt_1v80_25c"]
unit = "bits"

[[spec]]
name = "hold_margin"
figure = "hold.hold_margin_mv"
min = 100
corners = ["ss_1v62_m40c"]
unit = "mV"

[[spec]]
name = "retention_stretch"
figure = "retention.bit_errors"
max = 0
corners = ["tt_1v80_25c"]
stretch = true
unit = "bits"

[[spec]]
name = "read_energy"
figure = "macro.read_energy_pj"
max = 4.0
corners = ["tt_1v80_25c"]
unit = "pJ"

[[spec]]
name = "standby_leakage"
figure = "leakage.array_leakage_na"
max = 500
corners = ["tt_1v80_25c"]
unit = "nA"

[[spec]]
name = "vaxs_stability"
figure = "generator.phase_margin_deg"
min = 45
unit = "deg"

[[spec]]
name = "model_read_access"
figure = "model.read_access_error_pct"
max = 15
corners = ["tt_1v80_25c"]
unit = "%"

[[spec]]
name = "flow_slack_slow"
figure = "flow.slack_slow_ns"
min = 0
corners = ["tt_1v80_25c"]
unit = "ns"

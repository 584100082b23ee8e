kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "range_low"
figure = "bank.f_low_ghz"
max = 3.90
unit = "GHz"
about = "lowest frequency reached"

[[spec]]
name = "band_overlap"
figure = "bank.overlap_min"
min = 0.30

[[spec]]
name = "iq_error"
figure = "qvco.iq_error_deg"
min = -3
max = 3
unit = "deg"
samples = 4

[[spec]]
name = "relock"
figure = "model.relock_ns"
max = 1000
unit = "ns"
at = { temp = 125 }

[[spec]]
name = "supply_jitter"
figure = "model.supply_jitter_pp_ps"
max = 3
unit = "ps"
stretch = true

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]

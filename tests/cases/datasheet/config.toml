include = "limits.toml"

[library]
cells = ["qvco_core", "bank", "bias", "window"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "qvco_core"
extracted = "merged/qvco_core.spice"

[[cell]]
name = "bank"
extracted = "merged/bank.spice"

[[bench]]
name = "model"
command = "tools/loop_bench --mode model"
cell = ["qvco_core", "bank", "bias"]

[[bench]]
name = "bank"
deck = "bench/bank.sp"

[[bench]]
name = "qvco"
deck = "bench/bank.sp"

[[bench]]
name = "leak"
deck = "bench/leak.sp"

[[bench]]
name = "window"
deck = "bench/window.sp"

[[bench]]
name = "logic"
command = "bench/logic/run_logic.sh"
no_corners = "RTL alone"

[[spec]]
name = "standby_leak"
figure = "leak.leak_worst_na"
max = 5
unit = "nA"
at = { temp = 125 }

[[spec]]
name = "window_high_error"
figure = "window.high_error_mv"
min = -20
max = 20
unit = "mV"

[[spec]]
name = "iq_sigma"
figure = "qvco.iq_error_deg"
max = 1
unit = "deg"
samples = 4
statistic = "sigma"
corners = ["tt"]

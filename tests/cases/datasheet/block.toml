include = "block_limits.toml"

[library]
cells = ["qvco_core"]
layout = "layout/{cell}.gds"
schematic = "ip/{cell}.spice"

[[bench]]
name = "core_start"
deck = "bench/core_start.sp"

# Case notes with a line that is not TOML.
range_low = "read at the bank's lowest code

# Case notes on rows: one after the row's own words, one on a row without them.
range_low = "read at the bank's lowest code | both ends"
iq_error = "read at the tanks"

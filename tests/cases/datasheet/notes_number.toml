# Case notes where a note is a number, not words.
range_low = 3.9

# Case notes on a row that no [[spec]] of the case names.
spur_worst_lock = "read at three lock voltages"

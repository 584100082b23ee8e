# QVCO grid runs read low with the buffers' input as kit capacitors

The f(code, vctrl) grid runs load the taps with kit capacitors in place of the two output buffers, because the real buffers make each run about twice as long. At tt, code 32 and vctrl 0.85 V, a 12 ns run with the capacitors read 3.9972 GHz against 4.0024 GHz with the real buffers (same start, same windows, schematic). The 5.2 MHz gap is more than the 2 MHz that the model can take.

The capacitors model only the coupling capacitors and the attenuator. The CML pair's gate, the first inverters and their Miller capacitance are missing.

Fix: every corner runs the real buffers once (qvco_buffers.sp, code 32 at vmid) and shifts every grid point by the same change of 1/f^2, which is how a fixed extra capacitance moves an LC tank. The shift is printed as a `note:` line by `tools/model_params.py`.

#!/usr/bin/env python3
"""Writes the synthetic waveform tables of tests/cases/params used by test_model_params.py."""
import math
from pathlib import Path

CASES = Path(__file__).resolve().parent.parent / "cases" / "params"


def main():
    rows = [" time            tap             tap_q           tank"]
    step = 5e-12
    for k in range(601):
        t = k * step
        phase = 2 * math.pi * 4e9 * t
        rows.append(f" {t:.8e} {0.9 * math.sin(phase): .8e} {0.9 * math.sin(phase - math.pi / 2): .8e} "
                    f"{1.1 * math.sin(phase): .8e}")
    (CASES / "sine.table").write_text("\n".join(rows) + "\n")
    garbled = rows[:40] + [" 9.75000000e-11  3.0e-01 oops  1.0e-01"] + rows[41:60]
    (CASES / "garbled_wave.table").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()

"""Largest code step of the drawn bank against its mean step, from bench/bank_steps.sp's table."""

import os
import sys

CODES = 64


def fail(message):
    print(f"bank_dnl: {message}", file=sys.stderr)
    sys.exit(1)


def read_table(path):
    # ngspice's print: a title block, a line starting with "Index", a rule, then "index value" rows.
    if not os.path.isfile(path):
        fail(f"no {path}")
    with open(path) as table:
        lines = [line.strip() for line in table if line.strip()]
    try:
        start = next(number for number, line in enumerate(lines) if line.startswith("Index")) + 2
    except StopIteration:
        fail(f"{path} has no Index header")
    rows = lines[start:]
    if len(rows) != CODES:
        fail(f"{path} has {len(rows)} codes, not {CODES}")

    caps = []
    for expected, row in enumerate(rows):
        fields = row.split()
        if len(fields) != 2 or fields[0] != str(expected):
            fail(f"{path}: unreadable row {row!r}")
        try:
            caps.append(float(fields[1]))
        except ValueError:
            fail(f"{path}: unreadable value in {row!r}")
    return caps


def dnl(caps):
    # Code 0 is the highest band, so the capacitance must rise with the code.
    steps = [high - low for low, high in zip(caps, caps[1:])]
    mean = (caps[-1] - caps[0]) / len(steps)
    if not mean > 0:
        fail(f"capacitance falls from code 0 to code {len(caps) - 1} ({caps[0]} to {caps[-1]} fF)")
    errors = [(step - mean) / mean for step in steps]
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return abs(errors[worst]), worst, mean


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "bank_steps.txt")
    value, worst, mean = dnl(read_table(path))
    print(f"dnl_lsb = {value:.4f}")
    print(f"worst_step = {worst + 1}")
    print(f"step_mean_ff = {mean:.4f}")


if __name__ == "__main__":
    main()

#!/usr/bin/python3
# Debian's python3-matplotlib serves /usr/bin/python3, not the python3 on PATH.
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FOOTER = "made by tools/plots.py from {source}"
SUPPLY_LIMIT_PS = 3.0


def table(path, columns):
    """Rows of numbers under a header line, as ngspice's wrdata and print write them."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            continue
        if len(values) == columns:
            rows.append(values)
    if not rows:
        sys.exit(f"plots: no rows of {columns} numbers in {path}")
    return np.array(rows)


def finish(figure, out, source):
    figure.text(0.99, 0.01, FOOTER.format(source=source), ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out}")


# TUNING CURVES
def tuning(runs, out, label):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, folder in runs:
        bands = table(Path(folder) / "bands.txt", 3)
        codes = bands[:, 0]
        line, = axes.plot(codes, bands[:, 1], label=f"{corner}, vctrl 0.40 V")
        axes.plot(codes, bands[:, 2], color=line.get_color(), linestyle="--", label=f"{corner}, vctrl 1.30 V")
    axes.axhspan(3.90, 4.10, color="green", alpha=0.1, label="3.90 to 4.10 GHz")
    axes.set_xlabel("bank code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"QVCO bands, bank bench, extracted QVCO and bank\n{label}", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    finish(figure, out, "the bank bench's bands.txt")


# LOCK TRANSIENT
def crossings(time, wave, level):
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


def lock(path, vdd, out, label):
    data = table(path, 4)
    time, ref, out_i, vctrl = data.T
    edges = crossings(time, ref, vdd / 2)
    outputs = crossings(time, out_i, vdd / 2)
    delays = []
    for edge in edges:
        later = outputs[outputs > edge]
        if later.size:
            delays.append((edge, later[0] - edge))
    if len(delays) < 12:
        sys.exit(f"plots: only {len(delays)} reference edges with an output crossing in {path}")
    edge_times, delay = np.array(delays).T
    settled = np.mean(delay[-10:])
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    # The next I edge can be one VCO period away, so the error is taken modulo the period.
    period = 1 / 4e9
    error = (delay - settled + period / 2) % period - period / 2
    upper.plot(edge_times * 1e9, error * 1e12, marker=".")
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"Settling run of the loop bench, tt\n{label}", fontsize=10)
    upper.grid(alpha=0.3)
    lower.plot(time * 1e9, vctrl)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("vctrl (V)")
    lower.grid(alpha=0.3)
    finish(figure, out, "the loop bench's settling run (behavioural QVCO and dividers, the rest transistors)")


# PHASE NOISE BY SOURCE
def noise(path, out, run):
    lines = Path(path).read_text().splitlines()
    header = next((line for line in lines if line.startswith("# offset_hz")), None)
    if header is None:
        sys.exit(f"plots: {path} has no column header")
    names = header[1:].split()
    data = table(path, len(names))
    figure, axes = plt.subplots(figsize=(6, 4))
    for column, name in enumerate(names[1:], start=1):
        axes.semilogx(data[:, 0], data[:, column], label=name, linewidth=2.0 if name == "total" else 1.0)
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, model estimate, tt\n{run}", fontsize=10)
    axes.set_ylim(-180, -80)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    finish(figure, out, "the model's noise table, an estimate from simulated sensitivities and device noise")


# SUPPLY-INDUCED JITTER
def supply(runs, out, label):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, path in runs:
        lines = Path(path).read_text().splitlines()
        where = next((line[2:] for line in lines if line.startswith("# code ")), None)
        if where is None:
            sys.exit(f"plots: {path} does not say which band it is")
        data = table(path, 2)
        worst = data[:, 1].max()
        axes.semilogx(data[:, 0], data[:, 1], label=f"{corner}, worst {worst:.2f} ps, {where.split(',')[0]}")
    axes.axhline(SUPPLY_LIMIT_PS, color="red", linestyle="--", linewidth=1, label=f"{SUPPLY_LIMIT_PS:g} ps (stretch)")
    axes.set_xlabel("ripple frequency (Hz)")
    axes.set_ylabel("jitter, peak to peak (ps)")
    axes.set_title(f"Supply-induced jitter from 10 mV of ripple, model\n{label}", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    finish(figure, out, "the model's supply table, from the QVCO's measured supply pushing")


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="plot", required=True)
    one = sub.add_parser("tuning")
    one.add_argument("--run", nargs=2, action="append", metavar=("CORNER", "FOLDER"), required=True)
    one.add_argument("--label", required=True, help="the run that made the folders, printed in the title")
    one.add_argument("--out", required=True)
    one = sub.add_parser("lock")
    one.add_argument("--table", required=True)
    one.add_argument("--vdd", type=float, default=1.8)
    one.add_argument("--label", required=True, help="the run that made the table, printed in the title")
    one.add_argument("--out", required=True)
    one = sub.add_parser("supply")
    one.add_argument("--run", nargs=2, action="append", metavar=("CORNER", "TABLE"), required=True)
    one.add_argument("--label", required=True, help="the run whose parameter files made the tables")
    one.add_argument("--out", required=True)
    one = sub.add_parser("noise")
    one.add_argument("--table", required=True)
    one.add_argument("--run", required=True, help="the run whose parameter file made the table, printed in the title")
    one.add_argument("--out", required=True)
    args = parser.parse_args()
    if args.plot == "tuning":
        tuning(args.run, args.out, args.label)
    elif args.plot == "lock":
        lock(args.table, args.vdd, args.out, args.label)
    elif args.plot == "supply":
        supply(args.run, args.out, args.label)
    else:
        noise(args.table, args.out, args.run)


if __name__ == "__main__":
    main()

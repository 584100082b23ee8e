#!/usr/bin/env python3
"""Merge the fingers of each drawn MOS device in a flat extracted netlist into one instance with nf.

Magic extracts every gate stripe of a multi-finger device as a device of its own, so the core's
32- and 48-finger pairs become hundreds of kit instances and every whole-top-level run several
times slower. Fingers in parallel (same model, gate, body and length, the same two channel nets in
either order) are written as one instance with the summed width, nf, and the junction areas and
perimeters summed on the net they sit on, which is how the schematic writes them. Every other
line, the parasitic capacitors included, is kept as it is.
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    fields = line.split()
    models = [index for index, field in enumerate(fields) if MOS.match(field)]
    if len(models) != 1 or models[0] != 5:
        raise NetlistError(f"not a four-terminal MOS instance: {line}")
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"a MOS parameter without a value: {line}")
        key, value = field.split("=", 1)
        key = key.lower()
        if key in params:
            raise NetlistError(f"parameter {key} given twice: {line}")
        try:
            params[key] = float(value)
        except ValueError:
            raise NetlistError(f"a MOS parameter that is not a number: {line}") from None
    if "m" in params or "mult" in params:
        raise NetlistError(f"a multiplied instance can't be merged by finger: {line}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"a MOS instance without {key}: {line}")
    drain, gate, source, body = fields[1:5]
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source, "body": body,
            "model": fields[5], "params": params}


def number(value):
    return f"{value:.6g}"


def merge(text):
    lines = logical_lines(text)
    groups = {}
    order = []
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or not fields[0][:1].lower() == "x" or not any(MOS.match(field) for field in fields):
            order.append(("line", line))
            continue
        device = parse_device(line)
        key = (device["model"], device["gate"], device["body"],
               frozenset((device["drain"], device["source"])), device["params"]["l"],
               tuple(sorted(k for k in device["params"] if k not in SUMMED + ("l", "nf"))))
        if key not in groups:
            groups[key] = []
            order.append(("group", key))
        groups[key].append(device)
    if not groups:
        raise NetlistError("no MOS instance found")

    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        devices = groups[item]
        first = devices[0]
        drain, source = first["drain"], first["source"]
        total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        fingers = 0
        for device in devices:
            params = device["params"]
            flipped = device["drain"] != drain
            total["w"] += params["w"]
            fingers += int(round(params.get("nf", 1)))
            total["ad"] += params.get("as" if flipped else "ad", 0.0)
            total["as"] += params.get("ad" if flipped else "as", 0.0)
            total["pd"] += params.get("ps" if flipped else "pd", 0.0)
            total["ps"] += params.get("pd" if flipped else "ps", 0.0)
        others = [f"{k}={number(v)}" for k, v in first["params"].items() if k not in SUMMED + ("l", "nf")]
        fields = [first["name"], drain, first["gate"], source, first["body"], first["model"],
                  f"w={number(total['w'])}", f"l={number(first['params']['l'])}", f"nf={fingers}",
                  f"ad={number(total['ad'])}", f"as={number(total['as'])}",
                  f"pd={number(total['pd'])}", f"ps={number(total['ps'])}"] + others
        out.append(" ".join(fields))
    return "\n".join(out) + "\n", sum(len(d) for d in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = source.read_text()
        if ".subckt" not in text.lower() or ".ends" not in text.lower():
            raise NetlistError("no .subckt ... .ends in the netlist")
        merged, before, after = merge(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {target.name}: written by tools/merge_fingers.py from {source}, {before} MOS fingers as {after} instances\n"
    target.write_text(header + merged)
    print(f"merge_fingers: {source} -> {target}: {before} MOS fingers as {after} instances")


if __name__ == "__main__":
    main(sys.argv)

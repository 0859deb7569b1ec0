"""Parallel fingers of an extracted netlist merged"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

AREAS = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale letter (0.935p, 6.18u, 4.08e-13)."""
    m = NUMBER.match(text.strip())
    if not m:
        raise MergeError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def device(tokens):
    """(name, drain, gate, source, bulk, model, params) of a kit MOS line, or None for any other line."""
    if len(tokens) < 6 or not tokens[0][:1].upper() == "X" or not tokens[5].startswith("sg13_"):
        return None
    if not tokens[5].endswith(("nmos", "pmos")):
        return None
    params = OrderedDict()
    for item in tokens[6:]:
        if "=" not in item:
            raise MergeError(f"{tokens[0]}: parameter without a value: {item!r}")
        key, val = item.split("=", 1)
        params[key] = val
    missing = [k for k in AREAS + ("w", "l") if k not in params]
    if missing:
        raise MergeError(f"{tokens[0]}: no {', '.join(missing)}")
    if "m" in params or "ng" in params:
        raise MergeError(f"{tokens[0]}: already has m or ng; the netlist is not Magic's flat extraction")
    return tokens[0], tokens[1], tokens[2], tokens[3], tokens[4], tokens[5], params


def merge(text):
    """The netlist with every group of kit MOS fingers of one model, size and parameters between the
    same gate, bulk and pair of channel nets written as one device with m, and every group of
    capacitors between the same two nets as one. A finger's drain and source may be either way
    round: the areas and perimeters go to the net they touch, averaged over the group, since m
    multiplies them back. Returns the text and (fingers, devices, capacitors before, after)."""
    lines = text.splitlines()
    head = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    tail = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(head) != 1 or len(tail) != 1 or tail[0] < head[0]:
        raise MergeError("need exactly one .subckt ... .ends")

    groups = OrderedDict()
    caps = OrderedDict()
    kept = []
    fingers = caps_before = 0
    for line in lines[head[0] + 1:tail[0]]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            kept.append(line)
            continue
        if tokens[0][:1].upper() == "C":
            if len(tokens) != 4:
                raise MergeError(f"capacitor line not of the form C A B VALUE: {line!r}")
            pair = tuple(sorted(tokens[1:3]))
            caps[pair] = caps.get(pair, 0.0) + value(tokens[3])
            caps_before += 1
            continue
        mos = device(tokens)
        if mos is None:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, params = mos
        fingers += 1
        rest = tuple((k, v) for k, v in params.items() if k not in AREAS)
        low, high = sorted((drain, source))
        key = (model, gate, low, high, bulk, rest)
        group = groups.setdefault(key, {"name": name, "count": 0, low: [0.0, 0.0], high: [0.0, 0.0]})
        group["count"] += 1
        # a finger between one net on both sides (a shorted dummy) keeps both sides on that net
        group[drain][0] += value(params["ad"])
        group[drain][1] += value(params["pd"])
        group[source][0] += value(params["as"])
        group[source][1] += value(params["ps"])

    out = lines[:head[0] + 1]
    for (model, gate, low, high, bulk, rest), group in groups.items():
        n = group["count"]
        if low == high:
            area, perimeter = group[low][0] / (2 * n), group[low][1] / (2 * n)
            sizes = f"ad={area:.6g} pd={perimeter:.6g} as={area:.6g} ps={perimeter:.6g}"
        else:
            sizes = (f"ad={group[low][0] / n:.6g} pd={group[low][1] / n:.6g} "
                     f"as={group[high][0] / n:.6g} ps={group[high][1] / n:.6g}")
        others = " ".join(f"{k}={v}" for k, v in rest)
        out.append(f"{group['name']} {low} {gate} {high} {bulk} {model} {sizes} {others} m={n}")
    out += kept
    out += [f"C{i} {a} {b} {c:.6g}" for i, ((a, b), c) in enumerate(caps.items())]
    out += lines[tail[0]:]
    return "\n".join(out) + "\n", (fingers, len(groups), caps_before, len(caps))


def main(argv):
    ap = argparse.ArgumentParser(description="merge the parallel fingers and capacitors of a flat extraction")
    ap.add_argument("source", help="Magic's flat extraction (build/extracted/dl_line.spice)")
    ap.add_argument("target", help="the merged netlist")
    args = ap.parse_args(argv)
    try:
        source = Path(args.source)
        if not source.is_file():
            raise MergeError(f"no {source}: run signoff extract first")
        text, (fingers, devices, before, after) = merge(source.read_text())
        header = (f"* generated by tools/merge_fingers.py from {source.name}: parallel fingers as one "
                  f"device with m, parallel capacitors as one\n")
        Path(args.target).write_text(header + text)
        print(f"merge_fingers: {fingers} fingers as {devices} devices, {before} capacitors as {after}, "
              f"in {args.target}")
    except (MergeError, OSError) as err:
        print(f"merge_fingers: FAILED: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

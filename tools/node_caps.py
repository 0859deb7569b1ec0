"""Node capacitance of the extracted line"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
# quiet nets: supplies and buses, which hold still while a node switches
QUIET = {"vss", "vdd", "vbp", "vctrl", "b0", "b1", "b2", "b3", "b4", "b5"}
STAGES = ["xpa"] + [f"x{k}" for k in range(10)]
OUTER = ["np"] + [f"n{k}" for k in range(10)]
# the floorplan's estimates of the part inside dl_line, fF (design description, "Wire estimates")
ESTIMATE = {**{n: 4.5 for n in OUTER}, **{f"{s}_m": 4.5 for s in STAGES},
            **{f"tap{k}": 3.55 for k in range(10)}, "itap0": 3.74, "itap8": 3.74,
            "sp0": 0.17, "sp0b": 0.17, "sp8": 0.17, "sp8b": 0.17}


class NetlistError(Exception):
    pass


def farads(text):
    m = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not m:
        raise NetlistError(f"capacitance {text!r} is not a number")
    unit = m.group(2).lower()
    prefix = unit[:1]
    if unit.startswith("meg") or prefix not in SCALE:
        raise NetlistError(f"capacitance {text!r} has an unknown unit")
    return float(m.group(1)) * SCALE[prefix]


def couplings(lines):
    """Capacitance between each pair of nets, both ways, in F."""
    pair = defaultdict(float)
    for n, line in enumerate(lines, 1):
        if line[:1] not in "Cc":
            continue
        words = line.split()
        if len(words) < 4:
            raise NetlistError(f"line {n}: a capacitor needs two nets and a value: {line.strip()!r}")
        a, b = words[1].lower(), words[2].lower()
        c = farads(words[3])
        pair[(a, b)] += c
        pair[(b, a)] += c
    if not pair:
        raise NetlistError("the netlist holds no capacitor")
    return pair


def node_kind(net):
    if net in QUIET:
        return "quiet"
    if net in OUTER or re.fullmatch(r"x(pa|[0-9])_m", net):
        return "node"
    if re.fullmatch(r"x(pa|[0-9])_k[12][0-5]", net):
        return "plate"
    return "other"


def breakdown(pair, net):
    """Total, quiet, to other line nodes, to bank plates and the rest, in fF."""
    parts = defaultdict(float)
    for (a, b), c in pair.items():
        if a == net:
            parts[node_kind(b)] += c * 1e15
    if not parts:
        raise NetlistError(f"net {net} has no capacitance in the netlist")
    total = sum(parts.values())
    return {"total": total, **{k: parts.get(k, 0.0) for k in ("quiet", "node", "plate", "other")}}


# the nodes that the stages between TAP0 and TAP8 drive, which set the tap spacing
SPACED = [n for k in range(1, 9) for n in (f"x{k}_m", f"n{k}")]


def table(pair):
    rows = {net: breakdown(pair, net) for net in ESTIMATE}
    totals = [rows[n]["total"] for n in SPACED]
    spread = (max(totals) - min(totals)) / (sum(totals) / len(totals)) * 100
    return rows, SPACED, spread


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="extracted dl_line (signoff extract or the pex netlist)")
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise NetlistError(f"no netlist {args.netlist}")
        print(f"node_caps: reading {args.netlist}", file=sys.stderr)
        rows, nodes, spread = table(couplings(args.netlist.read_text().splitlines()))
    except NetlistError as err:
        print(f"node_caps: FAILED: {err}", file=sys.stderr)
        return 1
    print("| net | estimate (fF) | extracted (fF) | to quiet nets | to line nodes | to bank plates | other |")
    print("|---|---|---|---|---|---|---|")
    for net, r in rows.items():
        print(f"| {net.upper()} | {ESTIMATE[net]:.2f} | {r['total']:.2f} | {r['quiet']:.2f} | {r['node']:.2f} "
              f"| {r['plate']:.2f} | {r['other']:.2f} |")
    low = min(nodes, key=lambda n: rows[n]["total"])
    high = max(nodes, key=lambda n: rows[n]["total"])
    print(f"\nspread of the nodes from X1's M to N8: {spread:.1f} % of their mean "
          f"({low.upper()} {rows[low]['total']:.2f} fF to {high.upper()} {rows[high]['total']:.2f} fF)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

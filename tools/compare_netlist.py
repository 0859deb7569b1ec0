#!/usr/bin/env python3
"""Compare one subcircuit of a reference SPICE file with an xschem netlist of it.

Usage: compare_netlist.py REF.sp NAME OTHER.spice

Checks the port order and the multiset of devices, each taken as
(model, terminal nets in order, parameters), with instance names ignored,
numbers normalised (2u == 2e-6 == 2.0e-06) and ng=1, m=1 dropped.
Prints each difference; exit 0 when they match, 1 when they differ,
2 when a file cannot be read or a line inside the subcircuit is not understood.
"""
import re
import sys
from collections import Counter

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
DEFAULTS = {"ng": "1", "m": "1"}


class ParseError(Exception):
    pass


def norm_value(text):
    """A SPICE number as a canonical string; anything else upper-cased."""
    m = NUM.match(text.strip())
    if not m:
        return text.strip().upper()
    value = float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)
    return "%.9g" % value


def logical_lines(path):
    """Lines with '+' continuations joined and comments dropped."""
    try:
        with open(path) as fh:
            raw = fh.read().splitlines()
    except OSError as err:
        raise ParseError("cannot read %s: %s" % (path, err))
    lines = []
    for line in raw:
        line = line.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ParseError("%s: continuation with nothing before it" % path)
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse_device(line, where):
    tokens = line.split()
    positional, params = [], {}
    for tok in tokens[1:]:
        if "=" in tok:
            key, _, val = tok.partition("=")
            if not key or not val:
                raise ParseError("%s: cannot parse '%s' in: %s" % (where, tok, line))
            params[key.lower()] = norm_value(val)
        elif params:
            raise ParseError("%s: node after a parameter in: %s" % (where, line))
        else:
            positional.append(tok.upper())
    if len(positional) < 2:
        raise ParseError("%s: too few fields in: %s" % (where, line))
    for key, default in DEFAULTS.items():
        if params.get(key) == norm_value(default):
            del params[key]
    model, nets = positional[-1], tuple(positional[:-1])
    return (model, nets, tuple(sorted(params.items()))), tokens[0]


def read_subckt(path, name):
    ports, devices, names = None, Counter(), {}
    for line in logical_lines(path):
        low = line.lower()
        if ports is None:
            fields = line.split()
            if low.startswith(".subckt") and len(fields) > 1 and fields[1].lower() == name.lower():
                ports = [p.upper() for p in fields[2:] if "=" not in p]
            continue
        if low.startswith(".ends"):
            return ports, devices, names
        if line[0].isalpha():
            key, inst = parse_device(line, "%s (%s)" % (path, name))
            devices[key] += 1
            names.setdefault(key, []).append(inst)
            continue
        raise ParseError("%s: line not understood inside %s: %s" % (path, name, line))
    if ports is None:
        raise ParseError("%s: no .subckt %s" % (path, name))
    raise ParseError("%s: .subckt %s has no .ends" % (path, name))


def show(key):
    model, nets, params = key
    return "%s %s %s" % (model, " ".join(nets), " ".join("%s=%s" % kv for kv in params))


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    ref_path, name, other_path = argv[1:]
    try:
        ref_ports, ref_dev, ref_names = read_subckt(ref_path, name)
        oth_ports, oth_dev, oth_names = read_subckt(other_path, name)
    except ParseError as err:
        print("compare_netlist: %s" % err, file=sys.stderr)
        return 2
    problems = []
    if ref_ports != oth_ports:
        problems.append("ports differ:\n  ref:   %s\n  other: %s"
                        % (" ".join(ref_ports), " ".join(oth_ports)))
    for key in sorted(set(ref_dev) | set(oth_dev)):
        a, b = ref_dev.get(key, 0), oth_dev.get(key, 0)
        if a != b:
            who = ",".join(ref_names.get(key, []) + oth_names.get(key, []))
            problems.append("device x%d in ref, x%d in other (%s): %s" % (a, b, who, show(key)))
    if not ref_dev:
        problems.append("reference %s has no devices" % name)
    for p in problems:
        print("%s: %s" % (name, p))
    if problems:
        return 1
    print("%s: match (%d ports, %d devices)" % (name, len(ref_ports), sum(ref_dev.values())))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

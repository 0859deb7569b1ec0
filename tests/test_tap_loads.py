"""Tap loads: every tap of the line carries the same clock pins and wire in moltap and in every bench.
The wire is the part outside dl_line; the drawn line's extraction holds the part inside."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

FLOP = "sg13g2_dfrbp_1"
# an inv_1 input stands in for a flip-flop's clock pin: the pin is an inverter of inv_1's sizes
PIN = "sg13g2_inv_1"
AMP = "pd_amp"
MOLTAP_DECKS = ["line.sp", "loop.sp", "wrong_sign.sp", "split.sp", "standby.sp", "line_en.sp", "probe_settled.sp"]


def lockdet_clocks():
    """Flip-flop clock pins that lockdet puts on its CK port, read from the schematic."""
    text = (ROOT / "cells" / "lockdet.sch").read_text()
    flops = len(re.findall(r"sg13g2_dfrbp_1\.sym", text))
    clocks = len(re.findall(r"name=lF\dc lab=CK\}", text))
    assert flops == clocks == 4
    return clocks


def loads(text):
    """{net: [clock pins, D pins, wire in fF, amplifier inputs]} from the instance and capacitor lines of a
    deck."""
    out = {}

    def add(net, k, value):
        out.setdefault(net.upper(), [0, 0, 0.0, 0])[k] += value

    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[-1] == FLOP:
            add(words[3], 0, 1)
            add(words[4], 1, 1)
        elif words[-1] == PIN and not words[2].upper().startswith("EN"):
            add(words[2], 0, 1)
        elif words[-1] == AMP:
            add(words[1], 3, 1)
        elif words[-1] == "lockdet":
            add(words[1], 0, lockdet_clocks())
            for net in words[2:6]:
                add(net, 1, 1)
        elif words[0].upper().startswith("CW_"):
            m = re.fullmatch(r"([\d.]+)f", words[3])
            assert m, line
            add(words[1], 2, float(m.group(1)))
    return out


def deck_text(name):
    """A bench deck with its project includes ($ROOT/benches/...) read in place, nested ones too."""
    text = (ROOT / "benches" / name).read_text()
    return re.sub(r"^\.include \$ROOT/benches/(\S+)$", lambda m: deck_text(m.group(1)), text, flags=re.M)


# a tap's wire outside dl_line
TAP_WIRE = 2.42


def moltap_loads():
    """moltap's loads on its nets, with the parts of their wires outside dl_line."""
    text = (ROOT / "spice" / "moltap.spice").read_text() + (ROOT / "spice" / "wires_moltap.spice").read_text()
    return loads(text)


def line_ports():
    """dl_line's ports, and the nets of moltap's XDL on them."""
    ports = re.search(r"^\.subckt dl_line (.*)$", (ROOT / "spice" / "dl_line.spice").read_text(), re.M).group(1)
    xdl = re.search(r"^XDL (.*) dl_line$", (ROOT / "spice" / "moltap.spice").read_text(), re.M).group(1)
    return dict(zip(ports.split(), xdl.split()))


def copy_nets(text, name):
    """{dl_line port: net} of instance NAME of dl_line in a deck, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text.replace(".include band_ports.inc\n", "+ B0 B1 B2 B3 B4 B5\n"))
    m = re.search(rf"^{name} (.*) dl_line$", text, re.M)
    assert m, f"no dl_line instance {name}"
    return dict(zip(line_ports(), m.group(1).split()))


def test_loads_reads_pins_and_wire():
    text = ("XA QA QNA T1 D1 R VDD 0 sg13g2_dfrbp_1\nXB QB QNB T1 0 R VDD 0 sg13g2_dfrbp_1\n"
            "XLD T0 D4 D7 D8 D9 R Q4 Q7 Q8 Q9 VDD 0 lockdet\nCW_T1 T1 0 6f\nCW_D8 D8 0 2.5f\n")
    got = loads(text)
    assert got["T1"] == [2, 0, 6.0, 0]
    assert got["T0"] == [4, 0, 0.0, 0]
    assert got["D8"] == [0, 1, 2.5, 0]
    assert loads("XA S0B VDD PH_A AEN_N IAMP RA VDD 0 pd_amp\n")["S0B"] == [0, 0, 0.0, 1]
    with pytest.raises(AssertionError):
        loads("CW_T1 T1 0 6p\n")


def test_moltap_taps_carry_four_clock_pins_and_the_same_wire():
    got = moltap_loads()
    assert got["TAP0"] == [4, 0, TAP_WIRE, 0]
    assert got["TAP9"] == [4, 0, TAP_WIRE, 0]
    for i in range(1, 9):
        assert got[f"TAP{i}"][2] == got["TAP0"][2], f"TAP{i}"


def test_moltap_split_taps_carry_the_same_load():
    got = moltap_loads()
    assert got["ITAP0"] == got["ITAP8"]
    assert got["ITAP0"][:2] == [0, 1] and got["ITAP0"][2] > 0


@pytest.mark.parametrize("deck", MOLTAP_DECKS)
def test_benches_load_each_controller_tap_like_tap0(deck):
    got = loads(deck_text(deck))
    top = moltap_loads()
    for i in range(1, 9):
        pins = got[f"TAP{i}"][0] + top[f"TAP{i}"][0]
        assert [pins, top[f"TAP{i}"][2]] == [4, TAP_WIRE], f"{deck}: TAP{i}"


@pytest.mark.parametrize("deck", MOLTAP_DECKS + ["sampler.sp", "band.sp"])
def test_controller_loads_stay_off_the_ip_supply(deck):
    rows = [line.split() for line in deck_text(deck).splitlines()
            if re.match(r"^XL\d[A-D] ", line)]
    assert rows
    assert all(row[-1] == PIN and row[3] == "VDDL" for row in rows), deck


def test_line_alone_bench_loads_both_ends_like_moltap():
    got = loads(deck_text("band.sp"))
    assert got["TAP0"][:3] == [4, 0, TAP_WIRE]
    assert got["TAP0"] == got["TAP8"]


def test_sampler_bench_loads_both_paths_alike():
    got = loads(deck_text("sampler.sp"))
    top = moltap_loads()
    assert got["TAP0"] == got["TAP8"] == [4, 0, top["TAP8"][2], 0]
    assert got["ITAP0"] == got["ITAP8"] == [0, 1, top["ITAP8"][2], 0]


@pytest.mark.parametrize("copy", ["XHOLD", "XDATA"])
def test_sampler_bench_loads_every_output_of_each_line_as_moltap_does(copy):
    """Clock pins, D pins, outside wire and amplifier inputs on every output of the copy, as moltap (with
    the controller's clock pins of the deck's tap_loads.inc on TAP1..TAP8) has them."""
    got = loads(deck_text("sampler.sp"))
    top = moltap_loads()
    controller = loads((ROOT / "benches" / "tap_loads.inc").read_text())
    for port, net in copy_nets(deck_text("sampler.sp"), copy).items():
        if port in ("VDD", "VSS", "VCTRL", "VBP") or re.fullmatch(r"B\d", port):
            continue
        want = list(top[line_ports()[port]])
        want[0] += controller.get(line_ports()[port], [0])[0]
        assert got[net.upper()] == want, f"{copy} {port} ({net})"

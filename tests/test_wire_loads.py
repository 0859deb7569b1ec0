"""Wire loads: the floorplan's equal runs in dl_line and moltap"""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

LINE_NODES = ["NP"] + [f"N{i}" for i in range(10)]
SAMPLER_INPUTS = ["SP0", "SP0B", "SP8", "SP8B"]
BUSES = ["VCTRL", "VBP"] + [f"B{i}" for i in range(6)]
# the outer-node wire that dl_stage's third dummy inverter balances on the inner node M
STAND_IN_FF = 2.0
PAIRS = [("RA", "RB"), ("VA", "VB"), ("TRK_A", "TRK_B"), ("SHR_A", "SHR_B"), ("PH_A", "PH_B"),
         ("Q", "QB"), ("ITAP0", "ITAP8")]


def wires(text):
    """{net: fF} from the CW_ lines of a wire file; any other line that is not a comment fails."""
    out = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        m = re.fullmatch(r"([\d.]+)f", words[3]) if len(words) == 4 and words[0].startswith("CW_") else None
        assert m and words[2] == "VSS", f"unparsed wire line: {line}"
        assert words[1] not in out, f"second capacitor on {words[1]}"
        out[words[1]] = float(m.group(1))
    return out


def read(name):
    return wires((ROOT / "spice" / name).read_text())


def test_wires_reads_values_and_rejects_garbled_lines():
    assert wires("* title\n\nCW_N0 N0 VSS 3.5f\nCW_TAP1 TAP1 VSS 6f\n") == {"N0": 3.5, "TAP1": 6.0}
    for bad in ["CW_N0 N0 VSS 3.5p\n", "CW_N0 N0 0 3.5f\n", "CN0 N0 VSS 3.5f\n",
                "CW_N0 N0 VSS 1f\nCW_N0B N0 VSS 1f\n"]:
        with pytest.raises(AssertionError):
            wires(bad)


def test_every_line_node_carries_the_same_wire():
    got = read("wires_dl_line.spice")
    print("line nodes:", {net: got[net] for net in LINE_NODES})
    assert len({got[net] for net in LINE_NODES}) == 1


def stages():
    """Instance names of dl_stage in dl_line, in file order."""
    text = (ROOT / "spice" / "dl_line.spice").read_text()
    return [line.split()[0] for line in text.splitlines() if line.split() and line.split()[-1] == "dl_stage"]


def test_every_inner_node_is_named_and_carries_the_outer_nodes_wire():
    got = read("wires_dl_line.spice")
    names = stages()
    assert len(names) == 11
    assert re.search(r"\{name=lP1d lab=M\}", (ROOT / "cells" / "dl_stage.sch").read_text())
    inner = {name: got.get(f"{name}.M") for name in names}
    print("inner nodes:", inner)
    assert all(value is not None for value in inner.values()), "a stage's inner node has no wire"
    assert {value + STAND_IN_FF for value in inner.values()} == {got["N0"]}
    assert not [net for net in got if net.endswith(".M") and net[:-2] not in names], "inner wire on no stage"


def test_the_four_sampler_inputs_carry_the_same_wire():
    got = read("wires_dl_line.spice")
    assert len({got[net] for net in SAMPLER_INPUTS}) == 1


def test_the_line_buses_carry_the_same_wire():
    got = read("wires_dl_line.spice")
    assert len({got[net] for net in BUSES}) == 1


@pytest.mark.parametrize("first,second", PAIRS)
def test_each_phase_pair_carries_the_same_wire(first, second):
    got = read("wires_moltap.spice")
    assert got[first] == got[second] > 0


def test_every_tap_carries_the_same_wire():
    got = read("wires_moltap.spice")
    assert len({got[f"TAP{i}"] for i in range(10)}) == 1


def test_the_sampler_deck_carries_the_floorplans_wire_on_the_nets_it_shares():
    line, top = read("wires_dl_line.spice"), read("wires_moltap.spice")
    deck = {}
    for text in (ROOT / "benches" / "sampler.sp").read_text().splitlines():
        words = text.split()
        if words and words[0].startswith("CW_"):
            deck[words[1]] = float(words[3].rstrip("f"))
    # the deck's stages XPA, XP0, XP1, XP7, XP8, XP9 stand for dl_line's XPA, X0, X1, X7, X8, X9
    want = {}
    for net in deck:
        if net.endswith(".M"):
            want[net] = line[net.replace("XP", "X", 1) if net != "XPA.M" else net]
        else:
            want[net] = line.get(net, top.get(net))
    print("sampler deck wires:", deck)
    assert None not in want.values(), [net for net, value in want.items() if value is None]
    assert deck == want
    assert {"ITAP0", "ITAP8", "SP0", "SP8B", "N8", "XP8.M", "TRK_A", "PH_B"} <= set(deck)

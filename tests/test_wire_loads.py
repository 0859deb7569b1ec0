"""Wire loads: the floorplan's runs, split at dl_line's edge, and the bank's bottom plates"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import wire_files  # noqa: E402

LINE_NODES = ["NP"] + [f"N{i}" for i in range(10)]
SAMPLER_INPUTS = ["SP0", "SP0B", "SP8", "SP8B"]
BUSES = ["VCTRL", "VBP"] + [f"B{i}" for i in range(6)]
PAIRS = [("RA", "RB"), ("VA", "VB"), ("TRK_A", "TRK_B"), ("SHR_A", "SHR_B"), ("PH_A", "PH_B"),
         ("Q", "QB"), ("ITAP0", "ITAP8")]

# the floorplan's whole run of each net that crosses dl_line's edge (doc/design.md, "Wire estimates")
RUNS = {**{f"TAP{i}": (36, "Metal4") for i in range(10)}, "ITAP0": (55, "Metal4"), "ITAP8": (55, "Metal4"),
        "ITAP4": (110, "Metal4"), "ITAP7": (57, "Metal4"), "ITAP9": (23, "Metal4"),
        **{net: (12, "Metal2") for net in SAMPLER_INPUTS}, "LAUNCH": (6, "Metal2")}
PER_UM = {"Metal2": 0.169, "Metal4": 0.166}


def wires(text):
    """{net: fF} from the CW_ lines of a wire file; any other line that is not a comment fails."""
    out = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        m = re.fullmatch(r"([\d.]+)f", words[3]) if len(words) == 4 and words[0].startswith("CW_") else None
        assert m and words[2] in ("VSS", "0"), f"unparsed wire line: {line}"
        assert words[1] not in out, f"second capacitor on {words[1]}"
        out[words[1]] = float(m.group(1))
    return out


def read(name):
    return wires((ROOT / name).read_text())


def stages():
    """Instance names of dl_stage in dl_line, in file order."""
    text = (ROOT / "spice" / "dl_line.spice").read_text()
    return [line.split()[0] for line in text.splitlines() if line.split() and line.split()[-1] == "dl_stage"]


def test_wires_reads_values_and_rejects_garbled_lines():
    assert wires("* title\n\nCW_N0 N0 VSS 3.5f\nCW_TAP1 TAP1 0 6f\n") == {"N0": 3.5, "TAP1": 6.0}
    for bad in ["CW_N0 N0 VSS 3.5p\n", "CW_N0 N0 VDD 3.5f\n", "CN0 N0 VSS 3.5f\n",
                "CW_N0 N0 VSS 1f\nCW_N0B N0 VSS 1f\n"]:
        with pytest.raises(AssertionError):
            wires(bad)


def test_the_files_are_as_the_generator_writes_them():
    got = subprocess.run([sys.executable, "tools/wire_files.py", "--check"], cwd=ROOT, capture_output=True, text=True)
    print(got.stdout, got.stderr)
    assert got.returncode == 0


def test_plate_estimate_of_a_known_plate():
    # a 1 um square of Metal5 over field: 7.136 aF of area and 4 x 27.527 aF of edge
    saved = dict(wire_files.BITS)
    try:
        wire_files.BITS[9] = (1.0 - 2 * wire_files.M5_ENCLOSURE, {"field": 1.0}, {"field": 1.0})
        assert wire_files.plate_ff(9) == pytest.approx(0.117244, rel=1e-4)
        wire_files.BITS[9] = (1.0 - 2 * wire_files.M5_ENCLOSURE, {"Metal4": 1.0}, {"field": 1.0})
        assert wire_files.plate_ff(9) == pytest.approx(0.177333, rel=1e-4)
    finally:
        wire_files.BITS.clear()
        wire_files.BITS.update(saved)


def test_every_line_node_and_inner_node_carries_the_same_wire():
    got = read("spice/wires_dl_line.spice")
    names = stages()
    assert len(names) == 11
    assert re.search(r"\{name=lP1d lab=M\}", (ROOT / "cells" / "dl_stage.sch").read_text())
    values = {got[net] for net in LINE_NODES} | {got.get(f"{name}.M") for name in names}
    print("line and inner nodes:", values)
    assert values == {got["N0"]}
    assert not [net for net in got if "." in net and net.split(".")[0] not in names], "wire on no stage"


def test_dl_stage_has_no_dummy_standing_in_for_wire():
    text = (ROOT / "cells" / "dl_stage.sch").read_text()
    gates_on_m = re.findall(r"name=l(\w+)g lab=M\}", text)
    print("gates on M:", gates_on_m)
    assert sorted(gates_on_m) == ["N3", "ND1", "ND2", "P3", "PD1", "PD2"]


def test_every_stage_carries_each_bits_bottom_plate_in_both_banks():
    got = read("spice/wires_dl_line.spice")
    plates = {}
    for name in stages():
        for bank in (1, 2):
            for bit in range(6):
                plates.setdefault(bit, set()).add(got.get(f"{name}.K{bank}{bit}"))
    print("plates by bit:", plates)
    assert all(len(values) == 1 and None not in values for values in plates.values())
    sizes = [plates[bit].pop() for bit in range(6)]
    assert sizes == sorted(sizes) and 0.2 < sizes[0] and sizes[-1] < 2.0
    assert re.search(r"\{name=lC15m lab=K15\}", (ROOT / "cells" / "dl_stage.sch").read_text())
    assert re.search(r"\{name=lC20m lab=K20\}", (ROOT / "cells" / "dl_stage.sch").read_text())


@pytest.mark.parametrize("net", sorted(RUNS))
def test_each_crossing_net_adds_up_to_the_floorplans_run(net):
    line, top = read("spice/wires_dl_line.spice"), read("spice/wires_moltap.spice")
    inside = line[wire_files.PORT.get(net, net)]
    um, layer = RUNS[net]
    print(f"{net}: inside {inside} fF, outside {top[net]} fF, run {um} um {layer}")
    assert inside > 0 and top[net] > 0
    assert inside + top[net] == pytest.approx(um * PER_UM[layer], abs=0.015)


def test_taps_and_split_taps_run_alike_inside_the_line():
    line = read("spice/wires_dl_line.spice")
    assert len({line[f"TAP{i}"] for i in range(10)}) == 1
    assert line["ITAP0"] == line["ITAP8"]
    assert len({line[net] for net in SAMPLER_INPUTS}) == 1


def test_the_line_buses_carry_the_same_wire():
    got = read("spice/wires_dl_line.spice")
    assert len({got[net] for net in BUSES}) == 1


@pytest.mark.parametrize("first,second", PAIRS)
def test_each_phase_pair_carries_the_same_wire(first, second):
    got = read("spice/wires_moltap.spice")
    assert got[first] == got[second] > 0


def test_every_tap_carries_the_same_wire_outside():
    got = read("spice/wires_moltap.spice")
    assert len({got[f"TAP{i}"] for i in range(10)}) == 1


def test_the_sampler_deck_carries_the_floorplans_wire_on_the_nets_it_shares():
    line, top = read("spice/wires_dl_line.spice"), read("spice/wires_moltap.spice")
    assert ".include $ROOT/benches/sampler_wires.inc" in (ROOT / "benches" / "sampler.sp").read_text()
    deck = read("benches/sampler_wires.inc")
    want = {}
    for net in deck:
        if "." in net:
            stage, node = net.split(".")
            want[net] = line[f"{wire_files.SAMPLER_STAGES[stage]}.{node}"]
        else:
            want[net] = round(line.get(wire_files.PORT.get(net, net), 0.0) + top.get(net, 0.0), 2)
    print("sampler deck wires:", deck)
    assert deck == pytest.approx(want, abs=0.011)
    assert {"ITAP0", "ITAP8", "SP0", "SP8B", "N8", "XP8.M", "XP8.K25", "TRK_A", "PH_B"} <= set(deck)


def test_the_band_deck_carries_the_outside_part_of_tap0_and_tap8():
    top = read("spice/wires_moltap.spice")
    deck = {}
    for text in (ROOT / "benches" / "band.sp").read_text().splitlines():
        words = text.split()
        if words and words[0].startswith("CW_"):
            deck[words[1]] = float(words[3].rstrip("f"))
    assert deck == {"TAP0": top["TAP0"], "TAP8": top["TAP8"]}

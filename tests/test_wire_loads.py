"""Wire loads: the floorplan's runs outside dl_line (the drawn line's extraction holds the parts inside)"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import wire_files  # noqa: E402

SAMPLER_INPUTS = ["SP0", "SP0B", "SP8", "SP8B"]
BUSES = ["VCTRL", "VBP"] + [f"B{i}" for i in range(6)]
PAIRS = [("RA", "RB"), ("VA", "VB"), ("TRK_A", "TRK_B"), ("SHR_A", "SHR_B"), ("PH_A", "PH_B"),
         ("Q", "QB"), ("ITAP0", "ITAP8")]

# the floorplan's run outside dl_line of each net that crosses its edge (doc/design.md, "Wire estimates")
RUNS = {**{f"TAP{i}": (14.6, "Metal4") for i in range(10)}, "ITAP0": (32.5, "Metal4"), "ITAP8": (32.5, "Metal4"),
        "ITAP4": (14.8, "Metal4"), "ITAP7": (16.3, "Metal4"), "ITAP9": (20.7, "Metal4"),
        **{net: (11, "Metal2") for net in SAMPLER_INPUTS}, "LAUNCH": (3, "Metal2")}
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


def ports(text, name):
    """The ports of .subckt NAME in a netlist's text, continuation lines joined."""
    m = re.search(rf"^\.subckt {name} (.*)$", re.sub(r"\n\+", " ", text), re.M | re.I)
    assert m, f"no .subckt {name}"
    return m.group(1).split()


def instance(text, name):
    """The nets of instance NAME in a deck's text, continuation lines and band_ports.inc joined."""
    text = text.replace(".include band_ports.inc\n", "+ B0 B1 B2 B3 B4 B5\n")
    m = re.search(rf"^{name} (.*)$", re.sub(r"\n\+", " ", text), re.M)
    assert m, f"no instance {name}"
    return m.group(1).split()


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


def test_no_file_holds_a_wire_inside_dl_line():
    for name in ("spice/wires_dl_line.spice", "benches/noise_wires.inc"):
        assert not (ROOT / name).exists(), name
    assert ".include" not in (ROOT / "spice" / "dl_line.spice").read_text()
    for name in ("spice/wires_moltap.spice", "benches/sampler_wires.inc"):
        assert not [net for net in read(name) if "." in net], f"{name}: a wire on an inner net"


def test_every_net_that_leaves_dl_line_carries_its_outside_wire_in_moltap():
    top = read("spice/wires_moltap.spice")
    line = ports((ROOT / "spice" / "dl_line.spice").read_text(), "dl_line")
    xdl = instance((ROOT / "spice" / "moltap.spice").read_text(), "XDL")[:-1]
    assert len(xdl) == len(line)
    crossing = {net for port, net in zip(line, xdl) if port not in BUSES + ["VDD", "VSS"]}
    assert crossing == set(RUNS) and crossing <= set(top)


@pytest.mark.parametrize("net", sorted(RUNS))
def test_each_crossing_net_carries_the_floorplans_run_outside_the_line(net):
    top = read("spice/wires_moltap.spice")
    um, layer = RUNS[net]
    print(f"{net}: outside {top[net]} fF, run {um} um {layer}")
    assert top[net] == pytest.approx(um * PER_UM[layer], abs=0.005)


@pytest.mark.parametrize("first,second", PAIRS)
def test_each_phase_pair_carries_the_same_wire(first, second):
    got = read("spice/wires_moltap.spice")
    assert got[first] == got[second] > 0


def test_every_tap_carries_the_same_wire_outside():
    got = read("spice/wires_moltap.spice")
    assert len({got[f"TAP{i}"] for i in range(10)}) == 1


def test_the_sampler_deck_carries_moltaps_outside_wire_on_both_copies_of_the_line():
    top = read("spice/wires_moltap.spice")
    text = (ROOT / "benches" / "sampler.sp").read_text()
    assert ".include $ROOT/benches/sampler_wires.inc" in text
    deck = read("benches/sampler_wires.inc")
    line = ports((ROOT / "spice" / "dl_line.spice").read_text(), "dl_line")
    xdl = dict(zip(line, instance((ROOT / "spice" / "moltap.spice").read_text(), "XDL")))
    want = {}
    for copy in wire_files.SAMPLER_COPIES:
        nets = instance(text, copy)
        assert nets[-1] == "dl_line" and len(nets) == len(line) + 1, copy
        for port, net in zip(line, nets):
            if port in BUSES:
                assert net == port, f"{copy}: {port} on {net}"
            elif port not in ("VDD", "VSS"):
                assert net not in want, f"{net} on two ports"
                want[net] = top[xdl[port]]
    moltap_only = {net for _, nets in wire_files.MOLTAP_ONLY for net, _ in nets}
    want.update({net: ff for net, ff in top.items() if net not in RUNS and net not in moltap_only})
    print("sampler deck wires:", deck)
    assert deck == want
    assert {"TAP0", "TAP8", "ITAP0", "ITAP8", "SP0", "SP8B", "DLAUNCH", "HTAP8", "DTAP0", "TRK_A"} <= set(deck)


def test_the_band_deck_carries_the_outside_part_of_tap0_and_tap8():
    top = read("spice/wires_moltap.spice")
    deck = {}
    for text in (ROOT / "benches" / "band.sp").read_text().splitlines():
        words = text.split()
        if words and words[0].startswith("CW_"):
            deck[words[1]] = float(words[3].rstrip("f"))
    assert deck == {"TAP0": top["TAP0"], "TAP8": top["TAP8"]}

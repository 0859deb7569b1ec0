"""Tests of the window decks against the cells they stand beside"""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def schematic_devices(name):
    """{instance: {parameter: value}} of a schematic's devices, from their attribute blocks."""
    text = (ROOT / "cells" / f"{name}.sch").read_text()
    devices = {}
    for attrs in re.findall(r"^C \{sg13g2_pr/\S+\.sym\} \S+ \S+ \S+ \S+ \{(.*?)\}$", text, re.M):
        pairs = dict(re.findall(r"(\w+)=(\S+)", attrs))
        devices[pairs["name"]] = pairs
    return devices


def deck_devices(name):
    """{instance: {parameter: value}} of a deck's kit-device lines."""
    devices = {}
    for line in (ROOT / "benches" / name).read_text().splitlines():
        m = re.match(r"^(X\S+) (.*) (rppd|sg13_lv_nmos) (.*)$", line)
        if m:
            devices[m.group(1)] = dict(re.findall(r"(\w+)=(\S+)", m.group(4)))
    return devices


def length_um(text):
    return float(text.replace("u", "e-6")) * 1e6


def test_nominal_ladder_matches_the_bias_ladder():
    print("vwin deck: the nominal ladder has the bias ladder's resistors and foot switch, mismatch off")
    bias = schematic_devices("bias")
    deck = deck_devices("vwin.sp")
    for cell, copy in (("R1", "XRN1"), ("R2A", "XRN2A"), ("R2B", "XRN2B"), ("R3", "XRN3"), ("R4", "XRN4"),
                       ("NEL", "XNEN")):
        for key in ("w", "l"):
            assert length_um(deck[copy][key]) == length_um(bias[cell][key]), (cell, key)
        assert deck[copy]["mm_ok"] == "0", copy


def test_share_bench_presets_the_filter_of_vwin():
    print("share deck: the filter node and its capacitor's plate start at v0 with VCTRL")
    vwin = schematic_devices("vwin")
    assert "RF" in vwin and "CF" in vwin
    sch = (ROOT / "cells" / "vwin.sch").read_text()
    assert "lab=VF}" in sch
    share = re.sub(r"\n\+", " ", (ROOT / "benches" / "share.sp").read_text())
    ic = [line for line in share.splitlines() if line.startswith(".ic ")]
    assert len(ic) == 1
    assert "v(xw.vf)={v0}" in ic[0] and "v(xw.xcf.1)={v0}" in ic[0]
    assert re.search(r"^XW VCTRL VREFH VREFL HI LO VDD 0 vwin$", share, re.M)

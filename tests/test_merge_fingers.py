"""Finger merging of an extracted netlist"""

import pytest

from tools.merge_fingers import MergeError, main, merge, value

# two fingers of one pmos, the second turned round (drain and source swapped), beside a lone nmos
# and two capacitors between the same nets
NETLIST = """* test
.subckt cell A B VDD VSS
X0 VDD G P VDD sg13_lv_pmos ad=2.2p pd=14u as=1.2p ps=7u w=6.67u l=0.5u pre_layout=0
X1 P G VDD VDD sg13_lv_pmos ad=1.0p pd=6u as=0.6p ps=3u w=6.67u l=0.5u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X3 A B cap_cmim l=2u w=2u
C0 A B 1f
C1 B A 0.5f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(tokens):
    return dict(item.split("=", 1) for item in tokens[6:])


def test_value_scales():
    assert value("0.935p") == pytest.approx(0.935e-12)
    assert value("6.18u") == pytest.approx(6.18e-6)
    assert value("4.08e-13") == pytest.approx(4.08e-13)
    with pytest.raises(MergeError):
        value("fast")


def test_fingers_merge_with_areas_on_their_nets():
    text, counts = merge(NETLIST)
    assert counts == (3, 2, 2, 1)
    pmos = [d for d in devices(text) if d[5] == "sg13_lv_pmos"]
    assert len(pmos) == 1
    d = pmos[0]
    p = params(d)
    assert p["m"] == "2" and p["w"] == "6.67u" and p["pre_layout"] == "0"
    # P holds 1.2p + 1.0p, VDD 2.2p + 0.6p; each is given per finger
    area = {d[1]: (float(p["ad"]), float(p["pd"])), d[3]: (float(p["as"]), float(p["ps"]))}
    assert area["P"][0] == pytest.approx(1.1e-12)
    assert area["VDD"][0] == pytest.approx(1.4e-12)
    assert area["P"][1] == pytest.approx(6.5e-6)
    assert area["VDD"][1] == pytest.approx(8.5e-6)


def test_lone_device_and_mim_kept():
    text, _ = merge(NETLIST)
    nmos = [d for d in devices(text) if d[5] == "sg13_lv_nmos"]
    assert len(nmos) == 1 and params(nmos[0])["m"] == "1"
    assert any(d[3] == "cap_cmim" for d in devices(text))


def test_parallel_capacitors_summed():
    text, _ = merge(NETLIST)
    caps = [line.split() for line in text.splitlines() if line.startswith("C")]
    assert len(caps) == 1
    assert value(caps[0][3]) == pytest.approx(1.5e-15)


def test_different_sizes_stay_apart():
    text, counts = merge(NETLIST.replace("w=6.67u l=0.5u pre_layout=0\nX2", "w=6.6u l=0.5u pre_layout=0\nX2"))
    assert counts[1] == 3


def test_garbled_input_fails():
    with pytest.raises(MergeError):
        merge(NETLIST.replace(" ad=2.2p", ""))
    with pytest.raises(MergeError):
        merge(NETLIST.replace(".ends cell\n", ""))
    with pytest.raises(MergeError):
        merge(NETLIST.replace("C1 B A 0.5f", "C1 B A"))
    with pytest.raises(MergeError):
        merge(NETLIST.replace("pre_layout=0\nX1", "pre_layout=0 m=2\nX1"))


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1

"""node_caps: capacitance by net class on a small netlist"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import node_caps  # noqa: E402


def test_breakdown_sorts_each_neighbour_into_its_class():
    pair = node_caps.couplings([
        "* test",
        "C1 n2 VSS 1.5f",
        "C2 n2 x3_m 0.5f",
        "C3 x3_m n2 0.25f",
        "C4 n2 x2_k25 2e-15",
        "C5 n2 x2_p3 300a",
        "X1 n2 a b c sg13_lv_nmos w=1u",
    ])
    parts = node_caps.breakdown(pair, "n2")
    assert parts["quiet"] == pytest.approx(1.5)
    assert parts["node"] == pytest.approx(0.75)
    assert parts["plate"] == pytest.approx(2.0)
    assert parts["other"] == pytest.approx(0.3)
    assert parts["total"] == pytest.approx(4.55)
    assert node_caps.breakdown(pair, "x3_m")["node"] == pytest.approx(0.75)


def test_spread_takes_the_extremes_whichever_comes_first():
    for high, low in (("n3", "x6_m"), ("x6_m", "n3")):
        value = {net: 10.0 for net in node_caps.ESTIMATE}
        value[high], value[low] = 11.0, 9.0
        lines = [f"C{i} {net} VSS {v}f" for i, (net, v) in enumerate(value.items())]
        _, _, spread = node_caps.table(node_caps.couplings(lines))
        assert spread == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("line", ["C1 n2 VSS", "C1 n2 VSS 1.5q", "C1 n2 VSS 2meg", "C1 n2 VSS abc"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(node_caps.NetlistError):
        node_caps.couplings(["* test", line])


def test_missing_net_and_missing_file_fail(tmp_path):
    pair = node_caps.couplings(["C1 n2 VSS 1f"])
    with pytest.raises(node_caps.NetlistError):
        node_caps.breakdown(pair, "n5")
    assert node_caps.main([str(tmp_path / "none.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* no capacitors\n")
    assert node_caps.main([str(empty)]) == 1

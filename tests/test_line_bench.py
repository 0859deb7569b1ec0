"""Tests of the line bench's deck parameters and band bits"""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import spicerun  # noqa: E402
from model.measure import MeasureError  # noqa: E402

_spec = importlib.util.spec_from_file_location("line_bench", ROOT / "benches" / "line_bench.py")
line_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(line_bench)

DECK = "* title\n.param tp={1e-6/fref_mhz} vc=0.65 bcode=0\nRVC VCS VC 100\n.param tmax={tp/50}\n"


def test_set_params_replaces_each_value_once():
    out = spicerun.set_params(DECK, vc="0.712300", bcode=13)
    assert ".param tp={1e-6/fref_mhz} vc=0.712300 bcode=13" in out
    assert "RVC VCS VC 100" in out
    out = spicerun.set_params(DECK, tmax="1e-11")
    assert ".param tmax=1e-11" in out


def test_set_params_refuses_unknown_or_repeated_names():
    with pytest.raises(MeasureError):
        spicerun.set_params(DECK, vdd=1.2)
    with pytest.raises(MeasureError):
        spicerun.set_params(DECK + ".param vc=0.7\n", vc=0.6)


def test_band_bits(tmp_path):
    top = tmp_path / "moltap.spice"
    top.write_text(".subckt moltap CLK_IN RST_N B0 B1 B2 B3 B4 B5 TAP1 VDD VSS\n.ends\n")
    assert spicerun.band_bits(top) == 6
    top.write_text(".subckt moltap CLK_IN B0 B2 B1 VDD VSS\n.ends\n")
    with pytest.raises(MeasureError):
        spicerun.band_bits(top)
    top.write_text(".subckt other CLK_IN B0 B1\n.ends\n")
    with pytest.raises(MeasureError):
        spicerun.band_bits(top)
    assert spicerun.band_bits() in (4, 6)


def test_check_log_and_end():
    spicerun.check_log("Circuit: x\nNo. of Data Rows : 12\n")
    for bad in ("Warning: timestep too small; time = 1e-9", "simulation aborted", "Warning: IC on non-existent node x"):
        with pytest.raises(MeasureError):
            spicerun.check_log("Circuit: x\n" + bad + "\n")
    spicerun.check_end([0.0, 1e-9, 2e-9], 2e-9)
    with pytest.raises(MeasureError):
        spicerun.check_end([0.0, 1e-9, 1.5e-9], 2e-9)
    with pytest.raises(MeasureError):
        spicerun.check_end([], 2e-9)


def test_grab():
    out = "vrefl 0.597\nvstar 0.661\nvstar 0.662\n"
    assert spicerun.grab(out, "vrefl", 1) == [0.597]
    with pytest.raises(MeasureError):
        spicerun.grab(out, "vstar", 1)
    with pytest.raises(MeasureError):
        spicerun.grab("vrefl x0.5\n", "vrefl")


CIRCUIT = """* title
.param tp={1e-6/fref_mhz} vc=0.65 bcode=0
VLA LAS 0 PULSE(0 {vdd} 0.2n 60p 60p {tp-60p} {2*tp})
VVC VCS 0 {vc}
VB0 B0S 0 {vdd*(1-(bcode-2*floor(bcode/2)))}
VB1 B1S 0 {vdd*(1-floor(bcode/2))}
"""


def pwl_points(deck, source):
    """The (time, value) pairs of a PWL source in a deck."""
    import re
    m = re.search(rf"^{source} \S+ \S+ PWL\(([^)]*)\)", deck, re.M)
    assert m, f"no PWL on {source}"
    vals = [float(x) for x in m.group(1).replace("\n+", " ").split()]
    return list(zip(vals[0::2], vals[1::2]))


def test_stepped_deck_sources_follow_the_plan():
    plan = [(0.5e-9, [1.2e-9, 3.7e-9, 6.2e-9]), (8e-9, [8.7e-9, 11.2e-9, 13.7e-9]),
            (16e-9, [16.7e-9, 19.2e-9, 21.7e-9]), (24e-9, [24.7e-9, 27.2e-9, 29.7e-9])]
    deck = line_bench.stepped_deck(CIRCUIT, plan, 2, 1.2, 0.7, 32e-9, 5e-11, "band_x")
    assert ".param tp={1e-6/fref_mhz} vc=0.700000 bcode=0" in deck
    # the bit sources carry the inverse of the code (an inverter follows each)
    b0, b1 = pwl_points(deck, "VB0"), pwl_points(deck, "VB1")
    assert b0[0] == (0.0, 1.2) and b1[0] == (0.0, 1.2)
    assert [v for _, v in b0] == [1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0]
    assert b0[1][0] == pytest.approx(8e-9) and b0[3][0] == pytest.approx(16e-9)
    assert [v for _, v in b1] == [1.2, 1.2, 0.0]
    assert b1[1][0] == pytest.approx(16e-9)
    # the launch flips at every planned edge, 60 ps wide
    la = pwl_points(deck, "VLA")
    edges = [te for _, launch in plan for te in launch]
    assert [t for t, _ in la[1::2]] == pytest.approx(edges)
    assert [t - s for (s, _), (t, _) in zip(la[1::2], la[2::2])] == pytest.approx([60e-12] * len(edges))
    assert [v for _, v in la[2::2]] == [1.2, 0.0] * 6
    assert "tran 10p 3.200000e-08 0 5.000000e-11" in deck and "wrdata band_x.txt" in deck


def test_stepped_deck_refuses_missing_or_extra_sources():
    plan = [(0.5e-9, [1.2e-9, 3.7e-9, 6.2e-9])]
    with pytest.raises(MeasureError):
        line_bench.stepped_deck(CIRCUIT, plan, 3, 1.2, 0.7, 8e-9, 5e-11, "band_x")
    with pytest.raises(MeasureError):
        line_bench.stepped_deck(CIRCUIT.replace("VLA LAS", "VLX LAS"), plan, 2, 1.2, 0.7, 8e-9, 5e-11, "band_x")
    with pytest.raises(MeasureError):
        line_bench.stepped_deck(CIRCUIT + "VB0 B0T 0 0\n", plan, 2, 1.2, 0.7, 8e-9, 5e-11, "band_x")


def test_stepped_deck_holds_one_band_when_given_codes():
    plan = [(0.5e-9, [1.2e-9, 9e-9, 11.5e-9, 14e-9])]
    deck = line_bench.stepped_deck(CIRCUIT, plan, 2, 1.2, 0.7, 20e-9, 5e-11, "alone_1", codes=[2])
    assert pwl_points(deck, "VB0") == [(0.0, 1.2)]
    assert pwl_points(deck, "VB1") == [(0.0, 0.0)]
    assert [t for t, _ in pwl_points(deck, "VLA")[1::2]] == pytest.approx(plan[0][1])
    for bad in ([4], [0, 1], [-1]):
        with pytest.raises(MeasureError):
            line_bench.stepped_deck(CIRCUIT, plan, 2, 1.2, 0.7, 20e-9, 5e-11, "alone_1", codes=bad)


def table_delay(corner):
    """delay(band, preset) from the project's 64-band line table of a corner (log-linear in VCTRL)."""
    from model import linetable
    lt = linetable.load(ROOT / "tests" / "cases" / f"line_table_{corner}.csv")
    volts = {"VREFL": lt.vrefl, "VSTAR": lt.vstar, "VQH": lt.vqh, "VREFH": lt.vrefh}
    return (lambda k, p: lt.delay(k, volts[p])), lt.bands - 1


@pytest.mark.parametrize("tp, status", [(1.0e-9, "OOR_SHORT"), (60e-9, "OOR_LONG")])
def test_rule_out_of_range_fails_the_run(tp, status, capsys):
    delay, top = table_delay("tt")
    with pytest.raises(MeasureError, match=status):
        line_bench.pick_band(tp, delay, top)


def test_rule_in_range_gives_the_rule_band():
    from model import bandrule
    delay, top = table_delay("ss")
    band, reads = line_bench.pick_band(2.5e-9, delay, top)
    rule = bandrule.choose_band(lambda k, p: delay(k, p) >= 2.5e-9, top)
    assert band == rule.band and len(reads.real) <= len(rule.reads)


def test_bracket_takes_the_nearest_points_on_each_side():
    pts = [(0.60, 2.9e-9), (0.65, 2.6e-9), (0.70, 2.45e-9), (0.75, 2.2e-9)]
    for order in (pts, pts[::-1]):
        assert line_bench.bracket(order, 2.5e-9) == ((0.65, 2.6e-9), (0.70, 2.45e-9))
    assert line_bench.bracket(pts[:2], 2.5e-9) is None


def test_windows_leave_vctrl_time_to_settle_before_each_launch():
    for tp in (2.5e-9, 5.0e-9):
        for j in range(line_bench.WINDOWS - 1):
            first, pause = line_bench.window_times(tp, j)
            nxt, _ = line_bench.window_times(tp, j + 1)
            # the window's two launches follow its first and second clock edges and cross the line
            # in about a period; VCTRL moves at the pause, and the next window launches after nxt
            assert pause > first + tp + 1.3 * tp
            assert nxt - pause >= 0.4 * tp - 1e-15
            assert nxt - first == pytest.approx(3 * tp)


def test_search_control_holds_the_run_settings():
    class C:
        tp, vdd = 2.5e-9, 1.2
    text = line_bench.search_control(C, 0.671, -3.2e-9, "line_1")
    assert "let v = 0.671000" in text and "let slope = -3.200000e-09" in text
    assert f"while n < {line_bench.WINDOWS}" in text and "wrdata line_1.txt" in text
    assert "v(xdut.tap0)=0.6000 rise=1" in text and text.rstrip().endswith(".end")


def alone_with_reads(seen):
    from types import SimpleNamespace
    alone = line_bench.LineAlone(SimpleNamespace(tp=2.5e-9, vdd=1.2), 6)
    alone.seen.update(seen)
    return alone


def test_bound_from_a_higher_band_at_a_lower_vctrl():
    alone = alone_with_reads({(9, 0.6): 2.9e-9, (9, 0.66): 2.57e-9, (5, 0.6): 2.5e-9, (3, 0.7): 2.0e-9})
    assert alone._bound(9, 0.66) == pytest.approx(2.57e-9)
    assert alone._bound(9, 0.7) == pytest.approx(2.57e-9)
    assert alone._bound(5, 0.66) == pytest.approx(2.5e-9)
    assert alone._bound(4, 0.7) == pytest.approx(2.5e-9)
    assert alone._bound(9, 0.59) is None
    # no bound: the nearest band below at the same VCTRL, grown by 1.5 x 5/63 of its delay a band
    assert alone._bound(10, 0.66) == pytest.approx(2.57e-9 * (1 + 7.5 / 63))
    assert alone._bound(12, 0.6) == pytest.approx(2.9e-9 * (1 + 3 * 7.5 / 63))
    assert alone._bound(10, 0.61) is None


def fake_reads(alone, answers):
    """Replace the transient by answers[i] = (delays or None, last TAP8 crossing) for the i-th run;
    returns the stop times asked for."""
    stops = []

    def read(k, v, plan, tstop):
        stops.append(tstop)
        return answers[len(stops) - 1]
    alone._read = read
    return stops


def test_early_stop_kept_only_with_the_last_edge_well_inside():
    delays = [3.8e-9, 2.50e-9, 2.52e-9, 2.50e-9]

    # a bound: one short run whose last crossing lies well before its stop
    alone = alone_with_reads({(9, 0.6): 2.6e-9})
    stops = fake_reads(alone, [(delays, 0.0)])
    assert alone.delay(9, 0.66, guess=5e-9) == pytest.approx(2.51e-9)
    assert len(stops) == 1 and alone.short_misses == 0

    # the last crossing within three steps of the short stop: the full run is read instead
    alone = alone_with_reads({(9, 0.6): 2.6e-9})
    stops = fake_reads(alone, [(delays, 1.0), ([1.0e-9, 2.4e-9, 2.4e-9, 2.6e-9], 0.0)])
    assert alone.delay(9, 0.66, guess=5e-9) == pytest.approx(2.5e-9)
    assert len(stops) == 2 and stops[0] < stops[1] and alone.short_misses == 1

    # no pairing in the short run: the full run; no bound: the full run alone
    alone = alone_with_reads({(9, 0.6): 2.6e-9})
    stops = fake_reads(alone, [(None, 0.0), (delays, 0.0)])
    assert alone.delay(9, 0.66, guess=5e-9) == pytest.approx(2.51e-9) and len(stops) == 2
    alone = alone_with_reads({})
    stops = fake_reads(alone, [(delays, 0.0)])
    assert alone.delay(9, 0.66, guess=5e-9) == pytest.approx(2.51e-9) and len(stops) == 1


def test_no_pairing_in_any_run_fails():
    alone = alone_with_reads({(9, 0.6): 2.6e-9})
    fake_reads(alone, [(None, 0.0)] * 3)
    with pytest.raises(MeasureError):
        alone.delay(9, 0.66, guess=5e-9)


def test_defines_subckt_either_case_whole_name():
    assert spicerun.defines_subckt("* x\n.subckt dl_line IN OUT\n.ends\n", "dl_line")
    assert spicerun.defines_subckt("* x\n  .SUBCKT DL_LINE IN OUT\n.ENDS\n", "dl_line")
    assert spicerun.defines_subckt(".subckt dl_line\n", "dl_line")
    for text in ("", ".subckt dl_stage IN OUT\n", ".subckt dl_line_x IN\n", "X1 a b dl_line\n",
                 "* .subckt dl_line IN\n", ".include dl_line.spice\n"):
        assert not spicerun.defines_subckt(text, "dl_line"), text


# decks that instantiate dl_line, and those that instantiate moltap, which holds it
LINE_DECKS = {"band.sp": "dl_line", "share.sp": "dl_line", "sampler.sp": "dl_line", "noise.sp": "dl_line",
              "split.sp": "moltap", "loop.sp": "moltap", "line_en.sp": "moltap", "line.sp": "moltap",
              "standby.sp": "moltap", "wrong_sign.sp": "moltap"}


@pytest.mark.parametrize("deck", sorted(LINE_DECKS))
def test_the_decks_take_dl_line_from_the_netlist(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert "dl_line.spice" not in text
    assert any(line.split()[-1] == LINE_DECKS[deck] for line in text.splitlines()
               if line.split() and not line.startswith("*")), deck


def test_line_alone_keeps_the_band_deck_circuit():
    from types import SimpleNamespace
    c = SimpleNamespace(tp=2.5e-9, vdd=1.2)
    alone = line_bench.LineAlone(c, 6)
    assert "dl_line.spice" not in alone.circuit and " dl_line\n" in alone.circuit
    assert ".control" not in alone.circuit and "$ROOT" not in alone.circuit


def test_corner_refuses_a_netlist_without_the_cell(tmp_path):
    from types import SimpleNamespace
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dl_stage IN OUT\n.ends\n")
    c = SimpleNamespace(netlist=netlist)
    with pytest.raises(MeasureError, match="does not define dl_line"):
        spicerun.Corner.need(c, "dl_line")
    netlist.write_text(".SUBCKT DL_LINE IN TAP0\n.ENDS\n")
    spicerun.Corner.need(c, "dl_line")


def test_dl_line_bench_refuses_a_netlist_without_dl_line(tmp_path, monkeypatch, capsys):
    spec = importlib.util.spec_from_file_location("dl_line_bench", ROOT / "benches" / "dl_line_bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text(".subckt dl_stage IN OUT\n.ends\n")
    for key, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                       "SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                       "SIGNOFF_FREF_MHZ": "400", "PDK_ROOT": tmp_path}.items():
        monkeypatch.setenv(key, str(value))
    assert bench.main() == 1
    assert "does not define dl_line" in capsys.readouterr().err

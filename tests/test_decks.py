"""Tests of the block decks in benches/ and the files that the model and loop benches write for them"""
import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import spicerun  # noqa: E402
from model.measure import MeasureError  # noqa: E402

_spec = importlib.util.spec_from_file_location("moltap_bench", ROOT / "benches" / "moltap_bench.py")
moltap_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(moltap_bench)

# the .param lines and per-run files that the command sets in each deck
DECKS = {
    "window.sp": ({}, []),
    "sampler.sp": ({"bcode": 4, "vc": 0.7, "tstop": "2.5e-08"}, ["sampler_edges.inc", "sampler.txt"]),
    "share.sp": ({"bcode": 4, "v0": 0.7, "vheld": 0.8}, []),
    "noise.sp": ({"bcode": 4, "vc": 0.7}, []),
    "loop.sp": ({"bcode": 4, "psel": 3, "trel": "1e-08", "tstop": "1e-07", "tkick": "8e-08"}, []),
    "standby.sp": ({"bcode": 4, "psel": 1, "trel": "1e-08", "tstby": "6e-08", "tq": "8e-08", "tstop": "1.01e-05"}, []),
}


def bit_values(text, code, vdd=1.2):
    """Evaluate band_bits.inc's sources at one code: {bit: volts}."""
    values = {}
    for m in re.finditer(r"^VB(\d+) B\d+S 0 \{(.*)\}$", text, re.M):
        expr = m.group(2).replace("floor", "math.floor")
        values[int(m.group(1))] = eval(expr, {"math": __import__("math"), "vdd": vdd, "bcode": code})
    return values


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_each_deck_takes_its_parameters_and_files(deck):
    params, files = DECKS[deck]
    text = spicerun.deck_text(ROOT / "benches" / deck)
    assert text.startswith("* moltap ")
    out = spicerun.set_params(text, **params)
    for name, value in params.items():
        assert re.search(rf"^\.param .*\b{name}={re.escape(str(value))}(\s|$)", out, re.M)
    renamed = spicerun.rename_files(out, {f: f"run_{f}" for f in files})
    for f in files:
        assert f"run_{f}" in renamed
    assert ".end" in text.splitlines()


def test_decks_take_the_band_from_the_band_files():
    for deck in ("sampler.sp", "share.sp", "noise.sp", "loop.sp", "standby.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert ".include band_bits.inc" in text and ".include band_ports.inc" in text
        assert not re.search(r"\bB0 B1\b", text), deck


@pytest.mark.parametrize("nb, code, bits", [(4, 13, [1, 0, 1, 1]), (4, 2, [0, 1, 0, 0]),
                                            (6, 37, [1, 0, 1, 0, 0, 1]), (6, 62, [0, 1, 1, 1, 1, 1])])
def test_band_files_known_codes(tmp_path, nb, code, bits):
    spicerun.write_band_files(tmp_path, nb)
    values = bit_values((tmp_path / "band_bits.inc").read_text(), code)
    assert values == {k: 1.2 * b for k, b in enumerate(bits)}
    assert (tmp_path / "band_ports.inc").read_text() == "+ " + " ".join(f"B{k}" for k in range(nb)) + "\n"
    assert (tmp_path / "band_bits.inc").read_text().count("1k\n") == nb


def test_pwl_lines():
    assert spicerun.pwl_lines("0 0 1e-9 1.2\n2e-9 0") == "+ 0 0\n+ 1e-9 1.2\n+ 2e-9 0\n"
    for bad in ("", "0 0 1e-9", "0 0 1e-9 x"):
        with pytest.raises(MeasureError):
            spicerun.pwl_lines(bad)


def test_rename_files_leaves_comments_and_refuses_missing_or_repeated_names():
    text = "* title: writes sampler.txt\n.include sampler_edges.inc\nwrdata sampler.txt v(a)\n"
    out = spicerun.rename_files(text, {"sampler.txt": "sampler_cal.txt"})
    assert out == "* title: writes sampler.txt\n.include sampler_edges.inc\nwrdata sampler_cal.txt v(a)\n"
    with pytest.raises(MeasureError):
        spicerun.rename_files(text, {"loop.txt": "x.txt"})
    with pytest.raises(MeasureError):
        spicerun.rename_files(text + "wrdata sampler.txt v(b)\n", {"sampler.txt": "x.txt"})


def test_band_bits_reads_a_continued_subckt_line(tmp_path):
    top = tmp_path / "moltap.spice"
    top.write_text(".subckt moltap CLK_IN B0 B1 B2\n+ B3 B4 B5 VDD VSS\n.ends\n")
    assert spicerun.band_bits(top) == 6



@pytest.mark.parametrize("code, bits", [(0, (0, 0)), (1, (1, 0)), (2, (0, 1)), (3, (1, 1))])
def test_loop_deck_drives_the_preset_select_from_psel(code, bits):
    text = (ROOT / "benches" / "loop.sp").read_text()
    volts = {}
    for m in re.finditer(r"^VPS(\d) PS\dS 0 \{(.*)\}$", text, re.M):
        expr = m.group(2).replace("floor", "math.floor")
        volts[int(m.group(1))] = eval(expr, {"math": __import__("math"), "vdd": 1.2, "psel": code})
    assert volts == {0: pytest.approx(1.2 * bits[0]), 1: pytest.approx(1.2 * bits[1])}
    assert re.search(r"^XDUT CLK_IN RST_N EN STBY LINE_EN SHARE_EN PRE PRESEL0 PRESEL1$", text, re.M)


def test_loop_starts_late_from_vrefl_and_early_from_vrefh():
    assert moltap_bench.start_preset(True) == "VREFL" and moltap_bench.PRESEL["VREFL"] == 0
    assert moltap_bench.start_preset(False) == "VREFH" and moltap_bench.PRESEL["VREFH"] == 3
    assert sorted(moltap_bench.PRESEL.values()) == [0, 1, 2, 3]


def test_every_instance_of_moltap_and_bias_carries_the_preset_select():
    top = (ROOT / "spice" / "moltap.spice").read_text()
    assert re.search(r"^\.subckt moltap CLK_IN RST_N EN STBY LINE_EN SHARE_EN PRE PRESEL0 PRESEL1 B0 ", top, re.M)
    assert re.search(r"^XBIAS EN PRESEL0 PRESEL1 B2 B3 B4 B5 VBP ", top, re.M)
    decks = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches").glob("*.py"))
    for deck in decks:
        text = deck.read_text()
        for line in text.splitlines():
            if re.match(r"^X\S+ .* bias$", line):
                m = re.match(r"^X\S+ \S+ PRESEL0 PRESEL1 (\S+ \S+ \S+ \S+) VBP ", line)
                assert m, f"{deck.name}: {line}"
                # the band bits where the deck has them, else one tied code for a deck without amplifiers
                if "band_bits.inc" in text:
                    assert m.group(1) == "B2 B3 B4 B5", f"{deck.name}: {line}"
                else:
                    assert m.group(1) == "BC BC BC BC" and "pd_amp" not in text, f"{deck.name}: {line}"
            if line.startswith("XDUT ") and ("moltap" in line or deck.name == "loop.sp"):
                assert " PRE PRESEL0 PRESEL1" in line, f"{deck.name}: {line}"


def test_amplifier_current_divider_follows_the_band_code():
    print("bias: the pmos diode's units are 15.5 + 4 B2 + 8 B3 + 16 B4 + 32 B5, the output 23.5, each switch as wide as its device")
    from test_vwin_deck import schematic_devices
    dev = schematic_devices("bias")
    width = {name: float(d["w"].rstrip("u")) for name, d in dev.items()}
    unit = width["PR0"] / 15.5
    assert unit == pytest.approx(0.5)
    for bit, units in ((2, 4), (3, 8), (4, 16), (5, 32)):
        assert width[f"PR{bit}"] == pytest.approx(units * unit)
        assert width[f"PW{bit}"] == pytest.approx(width[f"PR{bit}"])
    assert width["PM"] == pytest.approx(23.5 * unit) and width["PWM"] == width["PM"] and width["PW0"] == width["PR0"]
    assert {dev[n]["l"] for n in ("PR0", "PR2", "PR3", "PR4", "PR5", "PM")} == {"0.5u"}
    # the divider's ratio at codes 9 (2.5 ns at tt) and 31 (5 ns at tt): about half, as the delay doubles
    def ratio(code):
        on = 15.5 + sum(units for bit, units in ((2, 4), (3, 8), (4, 16), (5, 32)) if code >> bit & 1)
        return 23.5 / on
    assert ratio(9) == pytest.approx(1.0) and ratio(31) == pytest.approx(23.5 / 43.5)
    assert ratio(0) > ratio(9) > ratio(31) > ratio(63)


FLAT_LINE = """.subckt dl_line IN TAP0 VCTRL VDD VSS
X7 xpa_p1 IN xpa_m VDD sg13_lv_pmos w=2u l=0.13u
X16 np xpa_m xpa_n3 VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""
SCHEMATIC_LINE = """.subckt dl_line IN TAP0 VCTRL VDD VSS
XPA IN NP VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS dl_stage
.ends dl_line
.subckt dl_stage IN OUT VCTRL VBP B0 B1 B2 B3 B4 B5 VDD VSS
XP1 M IN P1 VDD sg13_lv_pmos w=4u l=0.13u
.ends
"""


def test_noise_probe_follows_the_netlist():
    assert moltap_bench.line_inner_node(FLAT_LINE) == "xdl.xpa_m"
    assert moltap_bench.line_inner_node(FLAT_LINE.upper()) == "xdl.xpa_m"
    assert moltap_bench.line_inner_node(SCHEMATIC_LINE) == "xdl.xpa.m"
    # no dl_line; a longer name; xpa_m outside dl_line and XPA of another cell; XPA with no dl_stage
    other = ".subckt other A\nX1 xpa_m A nch\n.ends\n"
    for bad in ("", FLAT_LINE.replace("xpa_m", "xpa_mx"),
                other + SCHEMATIC_LINE.replace("dl_stage\n.ends dl_line", "tap_buf\n.ends dl_line"),
                SCHEMATIC_LINE.split(".subckt dl_stage")[0]):
        with pytest.raises(MeasureError):
            moltap_bench.line_inner_node(bad)


def test_noise_deck_probes_xpa_in_its_measure_and_its_noise_line():
    text = (ROOT / "benches" / "noise.sp").read_text()
    body = [ln for ln in text.splitlines() if not ln.startswith("*")]
    probe = f"v({moltap_bench.NOISE_PROBE})"
    assert [ln.split()[0] for ln in body if probe in ln] == ["meas", "noise"]
    assert re.search(r"^XDL IN ", text, re.M) and "VIN IN 0 dc" in text


def test_sampler_deck_drives_one_line_from_launch_and_one_from_the_data_edges():
    text = (ROOT / "benches" / "sampler.sp").read_text().replace(".include band_ports.inc\n", "+ B\n")
    text = re.sub(r"\n\+", " ", text)
    lines = {m.group(1): m.group(2).split() for m in re.finditer(r"^(X\S+) (.*) dl_line$", text, re.M)}
    assert sorted(lines) == ["XDATA", "XHOLD"]
    hold, data = lines["XHOLD"], lines["XDATA"]
    assert hold[0] == "LAUNCH" and hold[1] == "TAP0" and hold[16:18] == ["SP0", "SP0B"]
    assert data[0] == "DLAUNCH" and data[9] == "TAP8" and data[18:20] == ["SP8", "SP8B"]
    assert hold[20:] == data[20:] == ["VCTRL", "VBP", "B", "VDD", "0"]
    assert re.search(r"^XRA SP0B VDD PH_A ", text, re.M) and re.search(r"^XAA SP8 TRK_A PH_A ", text, re.M)


SPLIT_NETLIST = """* top
.subckt top A Y VDD VSS
XA A M VDD VSS inv
XB M Y VDD VSS inv
XT VDD M VDD VSS tie
.include wires.spice
.ends top
"""


def test_split_supply_gives_each_instance_its_own_probe():
    text, names = spicerun.split_supply(SPLIT_NETLIST, "top", include_dir="/lib")
    assert names == ["XA", "XB", "XT"]
    lines = text.splitlines()
    assert "VP_XA VDD VDD_XA 0" in lines and "XA A M VDD_XA VSS inv" in lines
    assert "XB M Y VDD_XB VSS inv" in lines
    # a VDD that is a signal tie stays on the supply; only the supply pin moves
    assert "XT VDD M VDD_XT VSS tie" in lines
    assert ".include /lib/wires.spice" in lines


def test_split_supply_refuses_an_instance_without_its_supply_pin():
    with pytest.raises(MeasureError):
        spicerun.split_supply(SPLIT_NETLIST.replace("XB M Y VDD VSS inv", "XB M Y VSS VDD inv"), "top")
    with pytest.raises(MeasureError):
        spicerun.split_supply(SPLIT_NETLIST, "other")
    with pytest.raises(MeasureError):
        spicerun.split_supply(SPLIT_NETLIST.replace(".ends top\n", ""), "top")


def test_power_split_deck_probes_the_pin_and_every_block():
    sys.path.insert(0, str(ROOT / "tools"))
    import power_split
    _, blocks = spicerun.split_supply((ROOT / "spice" / "moltap.spice").read_text(), "moltap")
    assert all(b in power_split.GROUPS for b in blocks)
    text = power_split.deck(blocks, {"vc": "0.67", "bcode": 9, "rvc": "100"})
    assert ".include moltap_blocks.spice" in text and "VIP VDD VDD_IP 0" in text
    assert "VCTRL VDD_IP 0 moltap" in text
    probes = re.findall(r"i\(v\.xdut\.vp_(\w+)\)", text)
    assert probes == [b.lower() for b in blocks]

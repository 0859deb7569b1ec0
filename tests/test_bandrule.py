"""Band rule: search at the slow edge, then centring on VSTAR."""
import numpy as np
import pytest

from model.bandrule import choose_band, table_reader

# a 64-band line: 4 % a band, the window spanning 0.90 .. 1.12 of the band's delay at VSTAR
BANDS = 64
BASE = 2.0e-9 * 1.04 ** np.arange(BANDS)
TABLE = {"VREFH": BASE * 0.90, "VSTAR": BASE, "VREFL": BASE * 1.12}


def lock_voltage_share(k, tp):
    """Where the lock lies in band k on a straight line from VREFH (0) to VREFL (1)."""
    return (tp - TABLE["VREFH"][k]) / (TABLE["VREFL"][k] - TABLE["VREFH"][k])


@pytest.mark.parametrize("tp", [2.05e-9, 2.5e-9, 3.3e-9, 4.1e-9, 5.0e-9, 7.7e-9])
def test_band_lands_near_vstar(tp):
    got = choose_band(table_reader(TABLE, tp), BANDS - 1)
    assert got.status == "ok"
    # VSTAR sits at 0.10 / 0.22 = 0.45 of the way; the lock must lie within a quarter window of it
    share = lock_voltage_share(got.band, tp)
    assert abs(share - 0.4545) <= 0.25, (got.band, share)
    assert TABLE["VREFL"][got.band] >= tp >= TABLE["VREFH"][got.band]


def test_known_band():
    # Tp equal to band 10's delay at VSTAR: band 10 is late there, band 9 early
    tp = float(BASE[10])
    got = choose_band(table_reader(TABLE, tp), BANDS - 1)
    assert got.band == 10


def test_out_of_range_short_and_long():
    assert choose_band(table_reader(TABLE, 1.5e-9), BANDS - 1).status == "oor_short"
    assert choose_band(table_reader(TABLE, 40e-9), BANDS - 1).status == "oor_long"


def test_probes_never_pass_twice_an_early_band():
    tp = 4.0e-9
    got = choose_band(table_reader(TABLE, tp), BANDS - 1)
    search = [k for k, where, late in got.reads if where == "VREFL"]
    early = [k for k, where, late in got.reads if where == "VREFL" and not late]
    for k in search:
        assert k <= max(1, 2 * max([e for e in early if e < k], default=0)) or k == 1


def test_bad_input_fails():
    with pytest.raises(ValueError):
        choose_band(table_reader(TABLE, 3e-9), 0)
    with pytest.raises(ValueError):
        table_reader(TABLE, -1.0)
    with pytest.raises(KeyError):
        choose_band(table_reader({"VREFH": BASE}, 3e-9), BANDS - 1)


# ---- the bench's search: the same band with fewer simulated readings ---------------------------

from pathlib import Path  # noqa: E402

from model import bandrule, linetable  # noqa: E402

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"


def table_of(corner):
    """Delays of the project's 64-band line table at the four presets (log-linear in VCTRL)."""
    lt = linetable.load(CASES / f"line_table_{corner}.csv")
    volts = {"VREFL": lt.vrefl, "VSTAR": lt.vstar, "VQH": lt.vqh, "VREFH": lt.vrefh}
    return {p: np.array([lt.delay(k, v) for k in range(lt.bands)]) for p, v in volts.items()}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_find_band_matches_the_rule_over_the_range(corner):
    table = table_of(corner)
    saved = []
    for tp in np.linspace(1.0e-9, 20e-9, 153):
        rule = bandrule.choose_band(bandrule.table_reader(table, tp), BANDS - 1)
        got, reads = bandrule.find_band(lambda k, p: table[p][k], tp, BANDS - 1)
        assert (got.band, got.status, got.reads) == (rule.band, rule.status, rule.reads), tp
        saved.append(len(rule.reads) - len(reads.real))
    # the rule's own count is the worst case; the search saves several readings on average
    assert min(saved) >= -1 and np.mean(saved) >= 3


def test_find_band_on_a_steep_and_a_flat_line():
    for table in ({**TABLE, "VQH": BASE * 0.95}, {p: 2.0e-9 + 0.02e-9 * np.arange(BANDS) * f for p, f in
                          (("VREFL", 1.12), ("VSTAR", 1.0), ("VQH", 0.95), ("VREFH", 0.9))}):
        for tp in (1.9e-9, 2.0e-9, 2.41e-9, 2.9e-9, 3.3e-9):
            rule = bandrule.choose_band(bandrule.table_reader(table, tp), BANDS - 1)
            got, _ = bandrule.find_band(lambda k, p: table[p][k], tp, BANDS - 1)
            assert (got.band, got.status) == (rule.band, rule.status), tp


def test_monotone_reads_infer_in_both_directions():
    table = {"VREFL": [3.0, 4.0, 5.0], "VSTAR": [2.5, 3.5, 4.5], "VQH": [2.2, 3.2, 4.2], "VREFH": [2.0, 3.0, 4.0]}
    calls = []
    reads = bandrule.MonotoneReads(lambda k, p: calls.append((k, p)) or table[p][k], 3.4)
    assert reads.late(1, "VSTAR") and calls == [(1, "VSTAR")]
    # late at VSTAR settles the slower preset and every higher band
    assert reads.late(2, "VREFL") and reads.late(1, "VREFL") and len(calls) == 1
    assert not reads.late(0, "VSTAR") and calls[-1] == (0, "VSTAR")
    # early at VSTAR settles the faster presets and every lower band
    assert not reads.late(0, "VREFH") and not reads.late(0, "VQH") and len(calls) == 2


def test_find_band_bad_input_fails():
    with pytest.raises(ValueError):
        bandrule.find_band(lambda k, p: 1e-9, 2e-9, 0)
    with pytest.raises(ValueError):
        bandrule.find_band(lambda k, p: float("nan"), 2e-9, 63)
    with pytest.raises(ValueError):
        bandrule.MonotoneReads(lambda k, p: 1e-9, 0.0)
    with pytest.raises(ValueError):
        bandrule.MonotoneReads(lambda k, p: 1e-9, 1e-9).read(0, "VMID")


def test_range_check_simulated_only_where_band_0_is_late_at_vrefl():
    table = table_of("tt")
    delay = lambda k, p: table[p][k]  # noqa: E731

    # inside the range band 0 is early at VREFL, which settles VREFH
    tp = 2.5e-9
    got, reads = bandrule.find_band(delay, tp, BANDS - 1)
    assert got.status == "ok" and got.reads[0] == (0, "VREFH", False)
    assert (0, "VREFH") not in reads.real and (0, "VREFL") in reads.real

    # shorter than band 0 at VREFL: VREFH is read, early above its delay and late below
    for tp, status in ((0.5 * (table["VREFL"][0] + table["VREFH"][0]), "ok"), (0.9 * table["VREFH"][0], "oor_short")):
        got, reads = bandrule.find_band(delay, tp, BANDS - 1)
        rule = bandrule.choose_band(bandrule.table_reader(table, tp), BANDS - 1)
        assert (got.band, got.status) == (rule.band, status) and (0, "VREFH") in reads.real

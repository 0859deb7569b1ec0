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

"""Measure an open_loop.sp run (ol.txt): per launched edge the line delay T (TAP0 to TAP8, same
edge), the last-tap error e = t(TAP8 edge n) - t(TAP0 edge n+1) and the level the sampling
amplifier holds (VA for phase A, VB for phase B, just before its share pulse); then the mean edge
delays along the tap, split and hold paths over the edges after 8 ns.

usage: python3 open_loop.py RUNDIR    (uses the repository's model/measure.py)
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import numpy as np  # noqa: E402
from model import measure as m  # noqa: E402

NAMES = ("clk_in clk q launch tap0 tap8 sp0 sp0b sp8 sp8b va vb ra rb trka trkb shra shrb "
         "n0 n1 itap0 itap8 vctrl qb vbp iamp").split()
t, d = m.read_wrdata(Path(sys.argv[1]) / "ol.txt", NAMES)


def cr(name, edge="both", level=0.6):
    return m.crossings(t, d[name], level, edge, hyst=0.05)


t0, d0 = cr("tap0")
t8, d8 = cr("tap8")
print("edge ph   T/ps     e/ps  VCTRL/V  held/V")
for i in range(len(t0) - 1):
    j = [k for k in range(len(t8)) if d8[k] == d0[i] and t8[k] > t0[i] + 0.5e-9]
    if not j:
        continue
    amp, shr = ("va", "shra") if d0[i] > 0 else ("vb", "shrb")
    ts = cr(shr, "rise")
    ts = ts[ts > t0[i + 1]]
    if not ts.size:
        continue
    held = np.interp(ts[0] - 20e-12, t, d[amp])
    print(f"{i:3d}   {'A' if d0[i] > 0 else 'B'}  {(t8[j[0]] - t0[i]) * 1e12:7.1f}  "
          f"{(t8[j[0]] - t0[i + 1]) * 1e12:7.1f}  {np.interp(t0[i], t, d['vctrl']):.3f}  {held:.3f}")


def delay(a, ea, b, eb):
    ta, tb = cr(a, ea), cr(b, eb)
    ta, out = ta[ta > 8e-9], []
    for x in ta:
        y = tb[(tb > x - 0.1e-9) & (tb < x + 0.4e-9)]
        if y.size:
            out.append(y[0] - x)
    if not out:
        raise m.MeasureError(f"no {b} {eb} edge after {a} {ea}")
    return np.mean(out) * 1e12


flip = {"rise": "fall", "fall": "rise"}
for e in ("rise", "fall"):
    print(f"TAP0 {e}: TAP0->ITAP0 {delay('tap0', e, 'itap0', e):.1f} ps, "
          f"TAP8->ITAP8 {delay('tap8', e, 'itap8', e):.1f} ps, "
          f"ITAP->SP {delay('itap0', e, 'sp0', e):.1f} ps, "
          f"ITAP->SPB {delay('itap0', e, 'sp0b', flip[e]):.1f} ps")
print(f"CLK_IN->CLK {delay('clk_in', 'rise', 'clk', 'rise'):.1f} ps, "
      f"CLK->LAUNCH rise {delay('clk', 'rise', 'launch', 'rise'):.1f} / fall "
      f"{delay('clk', 'rise', 'launch', 'fall'):.1f} ps, "
      f"SP0B->TRK_A fall {delay('sp0b', 'rise', 'trka', 'fall'):.1f} ps")

"""moltap line bench"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import bandrule, linefig, measure, spicerun  # noqa: E402
from model.measure import MeasureError  # noqa: E402

BAND_DECK = ROOT / "benches" / "band.sp"
LINE_DECK = ROOT / "benches" / "line.sp"
WAVES = ["clk_in", "launch", "tap0", "tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "tap7",
         "tap8", "sp8", "sp8b", "vctrl"]
TOL = 5e-4              # |T - Tp| / Tp of the final run
FULL_RUNS = 4           # whole-moltap runs allowed to reach TOL
ALONE_RUNS = 6          # line-alone runs allowed for the first VCTRL
PRESET_TOL_V = 2e-3
SETTLE_S = 0.7e-9        # band code to the first launch
EDGE_S = 60e-12         # source edges
WINDOWS = 4             # windows of edges in one whole run, each at its own VCTRL
CLOCK_FIRST = 0.33e-9   # middle of CLK_IN's first rising edge in benches/line.sp
TOP_GUESS = 6.0         # top band over band 0, for the top band's first read (1.3 times that is tried first)
# stepped table against single reads of the end bands. VBP sags by about 6 mV under a steady
# launch train and recovers in a band's pause, so the stepped top band reads 0.4 % (ff) to
# 0.8 % (ss) slower than a single read.
CHECK_TOL = 1e-2
# a single read's early stop: the last TAP8 crossing must lie this many time steps before the stop,
# where the time points are still the full run's
TAIL_STEPS = 3


def window(c):
    """VREFL, VSTAR, VQH, VREFH of the bias block, and whether the run is nominal (a matched pair that
    differs only by mismatch carries equal currents)."""
    text = f"""* moltap line bench: window and mismatch check
VDD VDD 0 {{vdd}}
VEN ENS 0 {{vdd}}
REN ENS EN 1k
VZ ZS 0 0
RPS0 ENS PRESEL0 1k
RPS1 ZS PRESEL1 1k
* the amplifiers' code divider at code 0: the window does not depend on it
RBC ZS BC 1k
XB EN PRESEL0 PRESEL1 BC BC BC BC VBP IAMP VH VL VS PV VDD 0 bias
RIA IAMP 0 1meg
XMA VDD VDD MA 0 sg13_lv_nmos w=1u l=1u
XMB VDD VDD MB 0 sg13_lv_nmos w=1u l=1u
VMA MA 0 0
VMB MB 0 0
.control
op
echo "vrefl $&v(vl)"
echo "vstar $&v(vs)"
echo "vqh $&v(xb.vqh)"
echo "vrefh $&v(vh)"
let dmis = abs(i(vma)-i(vmb))/abs(i(vma))
echo "mismatch $&dmis"
.endc
.end
"""
    out = spicerun.run_deck(c, "window", text)
    vl, vs, vq, vh = (spicerun.grab(out, k, 1)[0] for k in ("vrefl", "vstar", "vqh", "vrefh"))
    if not vl < vs < vq < vh:
        raise MeasureError(f"window out of order: {vl} {vs} {vq} {vh}")
    return vl, vs, vq, vh, spicerun.grab(out, "mismatch", 1)[0] < 1e-9


def spacing(c, delay):
    """Launch edge spacing for a line of this delay: Tp, or a quarter of the delay where that is
    longer. At ss and VREFL the top bands (about 16 ns) swallow a Tp-wide pulse in the first
    stages; these bands lie far above every period in the range."""
    return max(c.tp, delay / 4)


class LineAlone:
    """Delay readings of the line alone (the circuit of benches/band.sp, with dl_line from the
    corner's netlist), kept once read."""

    def __init__(self, c, nb):
        text = BAND_DECK.read_text()
        cut = text.lower().find("\n.control")
        if cut < 0:
            raise MeasureError(f"{BAND_DECK.name} has no .control section")
        self.circuit = text[:cut].replace("$ROOT", str(ROOT))
        self.c, self.nb, self.top, self.seen, self.runs = c, nb, 2 ** nb - 1, {}, 0
        self.short_misses = 0

    def delay(self, k, v, guess=None):
        key = (k, round(v, 6))
        if key not in self.seen:
            self.seen[key] = self._run(k, v, guess)
        return self.seen[key]

    def _guess(self, k, v):
        """A delay that band k at v is unlikely to exceed, from the bands read at v."""
        at_v = sorted((kk, d) for (kk, vv), d in self.seen.items() if vv == round(v, 6))
        above = [d for kk, d in at_v if kk >= k]
        if above:
            return min(above)
        below = [(kk, d) for kk, d in at_v if kk < k]
        if len(below) >= 2:
            (k1, d1), (k2, d2) = below[-2:]
            return d2 + (k - k2) * max(d2 - d1, 0.0) / (k2 - k1) * 1.2
        if below:
            kk, d = below[-1]
            return d * (k + 1) / (kk + 1)
        return 2 * self.c.tp

    def _run(self, k, v, guess=None):
        """One band at one VCTRL from the operating point. The first edge is let through the whole
        line before the next is launched: after the operating point every bank plate of a high
        node is pulled below VSS on its first fall, and at ss and VREFL that edge is slow enough
        to swallow a pulse one Tp wide. Three more edges follow one spacing apart, and the last
        two are averaged, as in the band table."""
        c = self.c
        guess = guess or self._guess(k, v)
        bound = self._bound(k, v)
        gap = spacing(c, guess)
        reach = guess * 10 / 8 + 0.2e-9
        for stretch in (1.3, 3.0):
            first = 0.5e-9 + SETTLE_S
            second = first + stretch * reach + gap
            edges = [first, second, second + gap, second + 2 * gap]
            plan = [(0.5e-9, edges)]
            tstop = float(f"{edges[-1] + stretch * reach + 0.3e-9:.6e}")

            # stop first where the bound, in place of the guess, puts the last edge through TAP8. The
            # stop time does not move the time points before it, so the delay is the full run's. At
            # 200 MHz launch to TAP8 took 1.5 delays, so the stretch stays in.
            stops = [tstop]
            if bound is not None and stretch == 1.3:
                short = float(f"{edges[-1] + stretch * (bound * 10 / 8 + 0.2e-9) + 0.3e-9:.6e}")
                if short < tstop:
                    stops.insert(0, short)
            for stop in stops:
                seg, last = self._read(k, v, plan, stop)
                if seg is not None and (stop == tstop or last < stop - TAIL_STEPS * c.tp / 50):
                    return float(np.mean(seg[2:]))
                if stop != tstop:
                    self.short_misses += 1
        raise MeasureError(f"line alone, band {k} at {v:.4f} V: no delay within the longest run")

    def _bound(self, k, v):
        """A delay that band k at v should not exceed, from the readings so far, or None. A band no
        lower at a VCTRL no higher is no faster; else the nearest band below at this VCTRL, grown by
        half again the slope of TOP_GUESS, stands in (a miss only costs the full run)."""
        above = [d for (kk, vv), d in self.seen.items() if kk >= k and vv <= round(v, 6)]
        if above:
            return min(above)
        below = [(kk, d) for (kk, vv), d in self.seen.items() if kk < k and vv == round(v, 6)]
        if below:
            kk, d = max(below)
            return d * (1 + 1.5 * (TOP_GUESS - 1) * (k - kk) / self.top)
        return None

    def _read(self, k, v, plan, tstop):
        """One transient of the plan to tstop: the segment's delays (None where its edges do not
        pair) and the time of TAP8's last crossing."""
        c = self.c
        self.runs += 1
        name = f"alone_{self.runs}"
        text = stepped_deck(self.circuit, plan, self.nb, c.vdd, v, tstop, c.tp / 50, name, codes=[k])
        spicerun.run_deck(c, name, text)
        t, w = measure.read_wrdata(c.dir / f"{name}.txt", ["tap0", "tap8", "vc"] + [f"b{j}" for j in range(self.nb)])
        spicerun.check_end(t, tstop)
        check_presets(c, name, t, w, plan, [k], v, self.nb)
        seg = linefig.segment_delays(t, w["tap0"], w["tap8"], c.vdd / 2, plan, tstop)[0]
        cross = measure.crossings(t, w["tap8"], c.vdd / 2, "both")[0]
        return seg, float(cross[-1]) if cross.size else tstop


def check_presets(c, name, t, w, plan, codes, v, nb):
    """VCTRL and the band code at t = 0, and every bit at its level when its band launches."""
    if t[0] != 0.0 or abs(w["vc"][0] - v) > PRESET_TOL_V:
        raise MeasureError(f"{name}: VCTRL {w['vc'][0]:.4f} V at t = 0 misses its preset {v:.4f} V")
    for (_, edges), code in zip(plan, codes):
        at = np.searchsorted(t, edges[0])
        for j in range(nb):
            want = c.vdd * ((code >> j) & 1)
            if abs(w[f"b{j}"][at] - want) > 0.05 * c.vdd:
                raise MeasureError(f"{name}: B{j} at {w[f'b{j}'][at]:.3f} V, not {want:.2f} V, "
                                   f"when band {code} launches")


def stepped_deck(circuit, plan, nb, vdd, v, tstop, tmax, name, codes=None):
    """The band-table circuit with the launch and the band code as PWL sources that follow plan
    (segment k sets band codes[k], by default band k)."""
    codes = list(range(len(plan))) if codes is None else list(codes)
    if len(codes) != len(plan) or any(not 0 <= code < 2 ** nb for code in codes):
        raise MeasureError(f"stepped_deck: {len(codes)} band codes for {len(plan)} segments of {nb} bits")
    launch, level = [(0.0, 0.0)], 0.0
    bits = {k: [(0.0, vdd * (1 - ((codes[0] >> k) & 1)))] for k in range(nb)}
    for code, (t_change, edges) in zip(codes, plan):
        for k in range(nb):
            want = vdd * (1 - ((code >> k) & 1))
            if want != bits[k][-1][1]:
                bits[k] += [(t_change, bits[k][-1][1]), (t_change + EDGE_S, want)]
        for te in edges:
            launch += [(te, level), (te + EDGE_S, vdd - level)]
            level = vdd - level

    def pwl(points):
        pairs = [f"{a:.6e} {b:.6g}" for a, b in points]
        return "PWL(" + "\n+ ".join(" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)) + ")"

    lines, done = [], set()
    for line in spicerun.set_params(circuit, vc=f"{v:.6f}").splitlines():
        m = re.match(r"(VLA|VB(\d+))\s+(\S+)\s+(\S+)\s", line + " ")
        if m:
            src = m.group(1)
            points = launch if src == "VLA" else bits.get(int(m.group(2)))
            if points is None or src in done:
                raise MeasureError(f"{BAND_DECK.name}: unexpected source {src}")
            done.add(src)
            line = f"{src} {m.group(3)} {m.group(4)} {pwl(points)}"
        lines.append(line)
    need = {"VLA"} | {f"VB{k}" for k in range(nb)}
    if done != need:
        raise MeasureError(f"{BAND_DECK.name}: sources {sorted(need - done)} missing")
    probes = " ".join(["v(tap0) v(tap8) v(vc)"] + [f"v(b{k})" for k in range(nb)])
    return "\n".join(lines) + f"""
.control
set num_threads=1
set numdgt=12
tran 10p {tstop:.6e} 0 {tmax:.6e}
wrdata {name}.txt {probes}
.endc
.end
"""


def band_table(c, vrefl, vrefh, nb, alone):
    """The band table of the nominal run: the line alone at every band, one stepped transient a
    window edge, bands in rising order. Each band is set, left to settle, then launched three
    edges one Tp apart; the first is left out and the next fall and rise are averaged, as in a
    single read. The first edge after a pause is slower (at ss by 0.2 ns where the step releases
    three bits from VSS, by 1.4 ns after the operating point at band 0, and by about 0.1 ns in
    the top bands even where no bit turns off). A band whose edges do not pair inside its
    segment is read alone."""
    top = 2 ** nb - 1
    names = ["tap0", "tap8", "vc"] + [f"b{k}" for k in range(nb)]
    bands, first_dev, redo = {}, [], 0
    for col, v, edge in ((0, vrefh, "VREFH"), (1, vrefl, "VREFL")):
        low = alone.delay(0, v)
        high = alone.delay(top, v, guess=TOP_GUESS * low)
        est = [low + (high - low) * k / top for k in range(top + 1)]
        # launch to TAP8 holds the two pre-stages and the launch inverters as well
        reach = [d * 10 / 8 + 0.2e-9 for d in est]
        # band 0 follows the operating point and bands 16, 32 and 48 release four bits or more
        # from VSS: their first edge is let through before the next
        plan, tstop = linefig.band_plan(reach, [spacing(c, d) for d in est], [3] * (top + 1),
                                        settle=SETTLE_S, through=range(0, top + 1, 16))
        name = f"band_{edge.lower()}"
        text = stepped_deck(alone.circuit, plan, nb, c.vdd, v, float(f"{tstop:.6e}"), c.tp / 50, name)
        spicerun.run_deck(c, name, text)
        t, w = measure.read_wrdata(c.dir / f"{name}.txt", names)
        spicerun.check_end(t, float(f"{tstop:.6e}"))
        check_presets(c, name, t, w, plan, list(range(top + 1)), v, nb)
        segs = linefig.segment_delays(t, w["tap0"], w["tap8"], c.vdd / 2, plan, float(f"{tstop:.6e}"))
        for k, seg in enumerate(segs):
            if seg is None:
                redo += 1
                d = alone.delay(k, v, guess=est[k])
            else:
                d = float(np.mean(seg[1:]))
                first_dev.append(abs(seg[0] - seg[2]))
            bands.setdefault(k, [None, None])[col] = d
        for k, ref in ((0, low), (top, high)):
            dev = bands[k][col] - ref
            print(f"band check: band {k} at {edge} stepped {bands[k][col]:.6e} alone {ref:.6e} "
                  f"({dev * 1e12:+.2f} ps)")
            if abs(dev) > CHECK_TOL * ref:
                raise MeasureError(f"band {k} at {edge}: the stepped run and the single read differ "
                                   f"by {dev * 1e12:.1f} ps")
    print(f"band table: {redo} bands read alone; first edge against the third, worst "
          f"{max(first_dev) * 1e12:.2f} ps")
    return {k: tuple(d) for k, d in bands.items()}


def window_times(tp, j):
    """Window j of the whole run: the CLK_IN rising edge after which its two launches are read
    (the sixth, then every third), and the time the run pauses once both are through the line."""
    first = CLOCK_FIRST + (5 + 3 * j) * tp
    return first, first + 2.6 * tp


def search_control(c, v, slope, name):
    """The whole run's .control section: after each window of two launches (a rise and a fall) the
    run pauses, reads the TAP0 -> TAP8 delay, and unless it lies within TOL of Tp moves VCTRL by the
    secant (the line alone's slope until two windows are known) and resumes for the next window. The
    VCTRL moves 0.6 of a period after the window's last launch, about a period before the next
    window's first. The run ends on a window within TOL, but never on the first: spacing and skew
    still drift by a ps or two over the first ten edges (tt, mismatch sample), so every figure is
    read from the second window or a later one."""
    level = c.vdd / 2
    t_read, t_pause = window_times(c.tp, 0)
    probes = ("v(clk_in) v(xdut.launch) v(xdut.tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) "
              "v(tap7) v(tap8) v(xdut.sp8) v(xdut.sp8b) v(vctrl)")
    return f""".control
set num_threads=1
set numdgt=12
let tp = {c.tp:.6e}
let v = {v:.6f}
let slope = {slope:.6e}
let n = 0
let moved = 0
let tread = {t_read:.6e}
let tpause = {t_pause:.6e}
stop when time > {t_pause:.6e}
run
while n < {WINDOWS}
  meas tran t0r when v(xdut.tap0)={level:.4f} rise=1 td=$&tread
  meas tran t0f when v(xdut.tap0)={level:.4f} fall=1 td=$&tread
  meas tran t8r when v(tap8)={level:.4f} rise=1 td=$&t0r
  meas tran t8f when v(tap8)={level:.4f} fall=1 td=$&t0f
  let d = ((t8r - t0r) + (t8f - t0f)) / 2
  echo "window $&n vctrl $&v delay $&d"
  if abs(d - tp) < {TOL} * tp
    if n > 0
      break
    end
  else
    if n = {WINDOWS - 1}
      break
    end
    if moved > 0
      let slope = (d - dlast) / (v - vlast)
    end
    let vlast = v
    let dlast = d
    let v = v + (tp - d) / slope
    let moved = 1
    alter vvc dc = $&v
  end
  let n = n + 1
  let tread = tread + 3 * tp
  let tpause = tpause + 3 * tp
  delete all
  stop when time > $&tpause
  resume
end
echo "final window $&n"
wrdata {name}.txt {probes}
.endc
.end
"""


def full_run(c, band, v, slope, n):
    """One whole-moltap run at band from VCTRL v, searching VCTRL in the run (search_control).
    Returns the VCTRL and TAP0 -> TAP8 delay of its last window, the waveforms and the time the
    window's edges are read from; the delay is measured again here, and VCTRL checked at t = 0 and
    at the window's first launch."""
    tstop = float(f"{window_times(c.tp, WINDOWS - 1)[1]:.6e}")
    name = f"line_{n}"
    text = spicerun.deck_text(LINE_DECK, {"vc": f"{v:.6f}", "bcode": band,
                                          "tstop": f"{tstop:.6e}", "tmax": f"{c.tp / 200:.6e}"})
    cut = text.lower().find("\n.control")
    if cut < 0:
        raise MeasureError(f"{LINE_DECK.name} has no .control section")
    out = spicerun.run_deck(c, name, text[:cut + 1] + search_control(c, v, slope, name))
    windows = [(int(k), float(vw), float(dw)) for k, vw, dw in
               re.findall(r"^window (\d+) vctrl (\S+) delay (\S+)\s*$", out, re.M)]
    last = spicerun.grab(out, "final window", 1)[0]
    if not windows or windows[-1][0] != last or [k for k, _, _ in windows] != list(range(len(windows))):
        raise MeasureError(f"{name}: the VCTRL search printed windows {[k for k, _, _ in windows]} and "
                           f"ended at window {last:g}")
    for k, vw, dw in windows:
        print(f"search: band {band} vctrl {vw:.6f} delay {dw:.6e} (window {k} of run {n})")
    t, w = measure.read_wrdata(c.dir / f"{name}.txt", WAVES)
    if t[0] != 0.0 or abs(w["vctrl"][0] - v) > PRESET_TOL_V:
        raise MeasureError(f"{name}: VCTRL {w['vctrl'][0]:.4f} V at t = 0 misses its preset {v:.4f} V")
    k, v_last, _ = windows[-1]
    level = c.vdd / 2
    # From the sixth clock edge. After the operating point the plates of the bank's off bits
    # are pumped below VSS through their small drain junctions over several edges: at band 0
    # and ss the first edge swallows the second, and spacing and skew settle over about five
    # edges (doc/notes/13-six-bit-bank.md).
    t_from = linefig.clock_launch(t, w["clk_in"], w["launch"], level, 6 + 3 * k)
    spicerun.check_end(t, window_times(c.tp, k)[1])
    v_read = float(np.interp(t_from, t, w["vctrl"]))
    if abs(v_read - v_last) > PRESET_TOL_V:
        raise MeasureError(f"{name}: VCTRL {v_read:.4f} V at window {k} misses its setting {v_last:.4f} V")
    d = linefig.line_delay(t, w["tap0"], w["tap8"], level, t_from, by_time=True)
    if d >= 2 * c.tp:
        raise MeasureError(f"{name}: delay {d:.4g} s is two periods or more, so edges cannot be paired by time")
    return v_last, d, t, w, t_from, windows


def pick_band(tp, delay, top):
    """The band by the logic's rule, from delay(band, preset) in s; printed with its readings. A rule
    that ends out of range fails the run, which then has no spacing or skew to give."""
    choice, reads = bandrule.find_band(delay, tp, top, growth=TOP_GUESS)
    for k, p, late in choice.reads:
        seen = reads.real.get((k, p))
        read = f"{seen * 1e9:.4f} ns" if seen is not None else "settled by the other readings"
        print(f"rule: band {k} at {p} {read} {'late' if late else 'early'}")
    print(f"rule: {len(reads.real)} readings simulated for the {len(choice.reads)} of the rule")
    if choice.status != "ok":
        raise MeasureError(f"the band rule ends in {choice.status.upper()} at Tp {tp * 1e9:.3f} ns: no band "
                           "reaches the period inside the window, so spacing and skew are not measured")
    print(f"rule: band {choice.band}")
    return choice.band, reads


def bracket(points, tp):
    """The two (VCTRL, delay) points nearest Tp on either side of it, or None."""
    late = [p for p in points if p[1] >= tp]
    early = [p for p in points if p[1] < tp]
    if not late or not early:
        return None
    return min(late, key=lambda p: p[1]), max(early, key=lambda p: p[1])


def main():
    try:
        c = spicerun.Corner()
        c.need("dl_line")
        nb = spicerun.band_bits()
        vrefl, vstar, vqh, vrefh, nominal = window(c)
        print(f"window: vrefl {vrefl:.6f} vstar {vstar:.6f} vrefh {vrefh:.6f} nominal {int(nominal)} tp {c.tp:.6e}")
        presets = {"VREFL": vrefl, "VSTAR": vstar, "VQH": vqh, "VREFH": vrefh}
        alone = LineAlone(c, nb)

        # band table (nominal runs only)
        if nominal:
            bands = band_table(c, vrefl, vrefh, nb, alone)
            for k in sorted(bands):
                print(f"band {k} delay_at_vrefh {bands[k][0]:.6e} delay_at_vrefl {bands[k][1]:.6e}")
                alone.seen[(k, round(vrefh, 6))] = bands[k][0]
                alone.seen[(k, round(vrefl, 6))] = bands[k][1]
            for name, value in linefig.band_figures(bands).items():
                print(f"{name} = {value:.4f}")

        # band by the logic's rule, read on the line alone
        band, _ = pick_band(c.tp, lambda k, p: alone.delay(k, presets[p]), 2 ** nb - 1)

        # VCTRL for T = Tp on the line alone: between the band's readings on either side of Tp, or by
        # secant from the nearest of them
        pts = [(v, d) for (k, v), d in alone.seen.items() if k == band]
        pair = bracket(pts, c.tp)
        if pair is None:
            pts = [(vstar, alone.delay(band, vstar))]
            v = vstar - 0.02 if pts[0][1] > c.tp else vstar + 0.02
            for _ in range(ALONE_RUNS):
                pts.append((v, alone.delay(band, v)))
                v = linefig.secant(pts[-2:], c.tp)
                if abs(pts[-1][1] - c.tp) < TOL * c.tp:
                    v = pts[-1][0]
                    break
            pair = pts[-2:]
        else:
            v = linefig.secant(pair, c.tp)

        # then on the whole moltap, by the search inside each run
        slope = (pair[1][1] - pair[0][1]) / (pair[1][0] - pair[0][0])
        for n in range(1, FULL_RUNS + 1):
            if not vrefl <= v <= vrefh:
                raise MeasureError(f"VCTRL {v:.4f} V for Tp lies outside the window {vrefl:.4f}..{vrefh:.4f} V")
            v, d, t, w, t_from, windows = full_run(c, band, v, slope, n)
            if abs(d - c.tp) < TOL * c.tp:
                break
            # the next run starts from the secant of the last two windows at different VCTRL
            points = [(vw, dw) for _, vw, dw in windows]
            moved = [q for q in points[:-1] if abs(q[0] - points[-1][0]) > 1e-6]
            if moved:
                slope = (points[-1][1] - moved[-1][1]) / (points[-1][0] - moved[-1][0])
            v = v + (c.tp - d) / slope
        else:
            raise MeasureError(f"VCTRL search: |T - Tp| / Tp still {abs(d - c.tp) / c.tp:.2e} after {FULL_RUNS} runs")
        print(f"final band {band} vctrl {v:.6f} delay {d:.6e} tp {c.tp:.6e}")
        print(f"line: {alone.runs} line-alone runs ({alone.short_misses} early stops run again in full), {n} whole runs")

        # spacing and skew from the final run
        taps = [w[f"tap{i}"] for i in range(9)]
        level = c.vdd / 2
        for edge, spacings in linefig.tap_spacings(t, taps, t_from, level).items():
            errors = " ".join(f"{(d - c.tp / 8) / (c.tp / 8) * 100:+.2f}" for d in spacings)
            print(f"note: TAP0 {edge} spacings 1..8 against Tp/8, %: {errors}")
        print(f"spacing_err_pct = {linefig.spacing_err_pct(t, taps, c.tp, t_from, level):.3f}")
        print(f"phase_skew_ps = {linefig.phase_skew_ps(t, w['clk_in'], w['launch'], w['tap8'], w['sp8'], w['sp8b'], t_from, level):.3f}")
    except (MeasureError, ValueError, OSError) as err:
        print(f"line_bench: FAILED: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

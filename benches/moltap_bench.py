"""moltap model and loop benches."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import bandrule, loopfig, measure, pdmodel, spicerun  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from benches.line_bench import LineAlone  # noqa: E402

USAGE = """usage: python3 benches/moltap_bench.py model|loop|share|standby  (under signoff sim or signoff run)
    model   block simulations at the corner, then the phase-domain model
    loop    the blocks and the model's loop parameters, then the whole transistor loop
    share   the model's share ratio B alone, at VSTAR in band 0
    standby the blocks and the model's loop parameters, then the whole transistor deck through lock,
            10 us of pin standby with the clock stopped, and the wake (benches/standby_wake.sp)

The block decks are benches/window.sp, sampler.sp, share.sp, noise.sp and loop.sp; the line alone is
read as the line bench reads it (benches/band.sp). Each is copied into the run folder with its .param
lines set, next to the band files and the point lists it includes, and run by ngspice on one thread. An ngspice error, a failed measure, a cut run or a missing
waveform makes the command exit non-zero. Figures are printed as 'name = number'; other lines are notes."""

DECKS = ROOT / "benches"


class Corner(spicerun.Corner):
    """The corner, the top's band bits and the band files that the decks include."""

    def __init__(self):
        super().__init__()
        self.need("dl_line")
        self.nb = spicerun.band_bits()
        self.top = 2 ** self.nb - 1
        spicerun.write_band_files(self.dir, self.nb)


def say(text):
    print(text, flush=True)


def check_code(c, code):
    if not 0 <= code <= c.top:
        raise MeasureError(f"band {code} does not fit {c.nb} bits")
    return code


def run(c, deck, name, params, files=None, may_fail=()):
    """Run benches/DECK as NAME with its .param lines set; files maps the names of the per-run files
    that the deck writes or includes to this run's."""
    text = spicerun.set_params(spicerun.deck_text(DECKS / deck), **params)
    if files:
        text = spicerun.rename_files(text, files)
    say(f"note: ngspice {name}.sp")
    return spicerun.run_deck(c, name, text, may_fail=may_fail)


# ---- block benches --------------------------------------------------------------------------

LINE_PRE = 2 / 8     # two of the line's stages lie between the launch and TAP0
CLOCK_MID = 0.63e-9  # middle of the first rising CLK_IN edge in the sampler and loop decks


class Lines:
    """Line delays of this run, each read once: T(band, VCTRL) in s. They are the line bench's single
    reads of the line alone (benches/band.sp), so both benches see the same line and the same rule:
    the first edge clears the line before the measured ones, and edges pair by time at VDD/2."""

    def __init__(self, c):
        self.c = c
        self.alone = LineAlone(c, c.nb)

    def delays(self, code, vlist):
        code = check_code(self.c, code)
        return np.array([self.alone.delay(code, round(float(v), 5)) for v in vlist])

    def delay(self, code, v):
        return float(self.delays(code, [v])[0])


def window(c):
    """VREFL, VSTAR, VQH and VREFH of the bias block at the corner (operating point)."""
    out = run(c, "window.sp", "bias_op", {})
    levels = tuple(spicerun.grab(out, key, 1)[0] for key in ("vrefl", "vstar", "vqh", "vrefh"))
    if not levels[0] < levels[1] < levels[2] < levels[3]:
        raise MeasureError("window: VREFL, VSTAR, VQH, VREFH out of order: "
                           + ", ".join(f"{v:.4f}" for v in levels))
    return levels


CAL_EDGES = 6       # data edges of the sampler's calibration run


def sampler(c, vctrl, code):
    """Sampler bench (R3, R6): the hold path from CLK_IN through launch and a whole dl_line to node 0's
    split and the replica amplifiers; the data path from a seeded edge list through a second whole
    dl_line to node 8's split and the data amplifiers, at the same VCTRL, VBP and band. SHARE_EN on, so the shares open as in the loop while a 100 ohm source holds VCTRL.
    Returns the held level against the error for each phase and as a table over
    +-(Tp/16 + 50 ps), the amplifier's ramp slope, the hold-path offset and the share instant."""
    tp = c.tp
    n_warm = 4
    reach = round((tp / 16 + 50e-12) * 1e12)
    offsets = [-reach, -reach // 2, -25, -12, 0, 12, 25, reach // 2, reach]

    def simulate(name, edges, tstop):
        pwl = " ".join(f"{t:.6e} {v:.3f}" for t, v in edges)
        (c.dir / f"{name}_edges.inc").write_text(spicerun.pwl_lines(pwl))
        run(c, "sampler.sp", name, {"bcode": check_code(c, code), "vc": vctrl, "tstop": f"{tstop:.6e}"},
            files={"sampler_edges.inc": f"{name}_edges.inc", "sampler.txt": f"{name}.txt"})
        t, w = measure.read_wrdata(c.dir / f"{name}.txt",
                                   ["tap0", "tap8", "va", "vb", "trka", "trkb", "shra", "shrb", "launch", "clk"])
        return t, w

    n_s = n_warm + 2 * len(offsets)
    # calibrate: data edges 1.5 ns after six reference edges, one period apart as in the sweep, give the
    # data chain's delay per edge direction, and TAP0's edges to within a few ps. The chain is the whole
    # data line from its input to TAP8 (ten stages, more than a period at lock), so an edge's TAP8 edge
    # comes after the next source edge: edges pair by count (loopfig.paired_delays). Each direction's
    # last edge gives its delay, as the chain's first edges after standing still are slower.
    edges = [(0.0, 0.0)]
    level = 0.0
    for n in range(2, 2 + CAL_EDGES):
        t_e = 0.6e-9 + n * tp + 1.5e-9
        edges += [(t_e, level), (t_e + 60e-12, c.vdd - level)]
        level = c.vdd - level
    src = np.array([e[0] for e in edges[1::2]]) + 30e-12     # source mid-edge: rise, fall, rise, ...
    src_dir = np.array([1 if k % 2 == 0 else -1 for k in range(CAL_EDGES)])
    t, w = simulate("sampler_cal", edges, float(f"{src[-1] + 2 * tp:.6e}"))
    t0, d0 = measure.crossings(t, w["tap0"], c.vdd / 2, "both")
    t8, d8 = measure.crossings(t, w["tap8"], c.vdd / 2, "both")
    chain = loopfig.paired_delays(src, src_dir, t8, d8)
    d_data = {1: float(chain[src_dir > 0][-1]), -1: float(chain[src_dir < 0][-1])}
    say("note: sampler calibration: data chain delays " + " ".join(f"{x * 1e12:.1f}" for x in chain)
        + " ps (rise first)")

    def periodic(t0, d0, count, tol):
        """TAP0 edges from the first one that repeats every 2 Tp within tol, extended to count."""
        for i0 in range(len(t0) - 3):
            try:
                return loopfig.periodic_edges(t0[i0:], d0[i0:], tp, count, tol), len(t0) - i0
            except measure.MeasureError:
                continue
        raise MeasureError(f"the reference chain does not give TAP0 edges that repeat every 2 Tp "
                         f"within {tol * 1e12:.0f} ps")

    def place(t0, d0, es):
        """Data source edges: sample j's TAP8 edge lands es[j] after TAP0 edge j + 1 and goes the
        other way (phase A: TAP8 rises as TAP0 falls)."""
        want_dir = [-int(d0[j + 1]) for j in range(len(es))]
        level = 0.0 if want_dir[0] > 0 else c.vdd
        edges = [(0.0, level)]
        for j, e in enumerate(es):
            t_src = t0[j + 1] + e - d_data[want_dir[j]] - 30e-12
            edges += [(t_src, level), (t_src + 60e-12, c.vdd - level)]
            level = c.vdd - level
        if edges[1][0] <= 0.0:
            raise MeasureError(f"sampler: the data chain ({d_data[want_dir[0]] * 1e9:.3f} ns) is longer than "
                               f"the time to TAP0 edge 1 ({t0[1] * 1e9:.3f} ns)")
        if any(b[0] <= a[0] for a, b in zip(edges, edges[1:])):
            raise MeasureError("sampler stimulus edges out of order")
        return edges

    # place data edges on TAP0 for a second short run: the reference chain shares VBP, IAMP and VCTRL
    # with the data path and moves by about 2 ps with its activity, so TAP0 is read with the data
    # edges where the sweep puts them. The data line holds more than a period, so the edge that lands
    # on TAP0 edge k + 1 is in flight at TAP0 edge k: two edges past the last TAP0 edge read give
    # every edge read the same activity (without them the last one moved by 1.4 ps, tt, 200 MHz)
    n_on = 6
    (t0, d0), _ = periodic(t0, d0, n_on + 3, 5e-12)
    tap0_lag = float(np.min((t0[:2] - CLOCK_MID) % tp))
    t_last = t0[n_on] + tp / 2
    t, w = simulate("sampler_cal_on", place(t0, d0, [0.0] * (n_on + 2)), t_last)
    t0, d0 = measure.crossings(t, w["tap0"], c.vdd / 2, "both")
    (t0, d0), n_per = periodic(t0[t0 < t_last], d0[t0 < t_last], n_s + 3, 1e-12)
    say(f"note: sampler calibration: data chain {d_data[1] * 1e12:.1f} ps rising, "
        f"{d_data[-1] * 1e12:.1f} ps falling; TAP0 extrapolated from {n_per} periodic edges")

    # sweep over the offsets, both phases. TAP0 drifts by a ps or two while the off bits' floating
    # bank plates settle in the upper bands, so a sweep whose TAP0 edges miss the extrapolation is
    # placed again on its own TAP0 edges, at most twice
    es = [offsets[(j - n_warm) // 2] * 1e-12 if n_warm <= j < n_warm + 2 * len(offsets) else 0.0
          for j in range(n_s)]
    for attempt in range(3):
        name = "sampler" if attempt == 0 else f"sampler_{attempt}"
        t, w = simulate(name, place(t0, d0, es), t0[n_s] + tp)

        # check the extrapolation against the sweep's own TAP0 edges; TAP0 moves by up to 2 ps with
        # where the data edge lands, so the 1 ps bound holds on the samples within 25 ps of zero
        # error, which set V* and the held slope (every error is measured on the sweep's own TAP0 edges)
        ts, ds = measure.crossings(t, w["tap0"], c.vdd / 2, "both")
        keep = ts > t0[0] - tp / 2
        ts, ds = ts[keep], ds[keep]
        k = np.rint((ts - t0[0]) / tp).astype(int)
        used = (k >= 1) & (k <= n_s)            # the sweep places its edges on TAP0 edges 1 to n_s
        ts, ds, k = ts[used], ds[used], k[used]
        if len(ts) < n_s or np.any(ds != d0[k]) or np.any(k != np.arange(1, n_s + 1)):
            raise MeasureError(f"sampler: the sweep gives {len(ts)} TAP0 edges of the {n_s} it places samples on")
        off = np.abs(ts - t0[k])
        near = np.array([abs(es[j - 1]) <= 25e-12 for j in k])
        say(f"note: {name}: TAP0 against the placement: {off[near].max() * 1e12:.2f} ps near zero error, "
            f"{off.max() * 1e12:.2f} ps over the whole table")
        if off[near].max() <= 1e-12:
            break
        t0 = np.concatenate([t0[:1], ts, t0[n_s + 1:]])
    else:
        raise MeasureError(f"sampler: the sweep's TAP0 edges lie up to {off[near].max() * 1e12:.2f} ps from "
                         f"their placement near zero error after three sweeps (1 ps allowed)")
    out = loopfig.sampler_figures(t, w, tp, c.vdd, share=True)
    out["tap0_lag"] = tap0_lag
    return out


def share_ratio(c, v0, code):
    """Share bench: CRA held 0.1 V above and then 0.1 V below VCTRL (v0, kept within 0.5 V .. VDD - 0.45 V),
    one share each, with the line's gates and the window comparators on VCTRL and SHR_A driven by kit
    inverters, from an operating point with VCTRL at v0. The two VCTRL steps give B (the share ratio)
    and the charge that the gates inject per share, as a VCTRL step; divided by B it is an offset of
    the held level."""
    steps = []
    v0 = min(max(v0, 0.5), c.vdd - 0.45)       # the gates' charge is measured where VCTRL works
    for k, dv in enumerate((0.1, -0.1)):
        out = run(c, "share.sp", f"share_{k}", {"bcode": check_code(c, code), "v0": v0, "vheld": v0 + dv})
        vb, va = spicerun.grab(out, "vbefore", 1)[0], spicerun.grab(out, "vafter", 1)[0]
        if abs(vb - v0) > 2e-3:
            raise MeasureError(f"share bench: VCTRL {vb:.4f} V before the share is not on its preset {v0:.4f} V")
        steps.append(va - vb)
    B = (steps[0] - steps[1]) / 0.2
    inj = (steps[0] + steps[1]) / 2
    if not 0 < B < 1:
        raise MeasureError(f"share bench: B = {B:.4g} is not a share ratio")
    return B, inj


STANDBY_SETTLE = 6      # cycles from the preset's release to the STBY edge
STANDBY_CLOCKS = 4      # reference edges in standby before the clock stops (SB1..SB3 and one more)
STANDBY_HOLD = 10e-6    # the specification's standby
STANDBY_TEMP = 105      # the standby row's temperature (C)
STANDBY_QUIET = 20e-9   # after the clock stops, before the droop is read


def standby_droop(c, m):
    """Standby deck: the whole transistor deck from the circuit's own preset at VSTAR in the rule's
    band, sharing on, settles for STANDBY_SETTLE cycles; the STBY pin rises, the clock runs
    STANDBY_CLOCKS more edges and stops low. VCTRL's fall over the next 10 us, with the amplifiers
    and the samplers in the circuit's own standby state, is the droop."""
    tp, band = c.tp, m["band"]
    t_first = CLOCK_MID - 30e-12
    n_run = K_RELEASE + STANDBY_SETTLE + STANDBY_CLOCKS
    rises = [t_first + n * tp for n in range(n_run)]
    t_release = CLOCK_MID + K_RELEASE * tp + m["tap0_lag"] - RELEASE_LEAD
    t_stby = t_first + (K_RELEASE + STANDBY_SETTLE) * tp + tp / 4
    t_stop_clock = rises[-1] + tp / 2 + 60e-12
    t_q = t_stop_clock + STANDBY_QUIET
    t_stop = t_q + STANDBY_HOLD + 10e-9
    # 12 clock points a period hold the step to about Tp/50 while the clock runs: the droop needs the
    # standby state that the circuit reaches, not the loop's timing to the picosecond
    pwl = loopfig.held_steps(loopfig.clock_pwl(rises, tp, c.vdd), tp / 12, t_stop_clock)
    (c.dir / "standby_clock.inc").write_text(spicerun.pwl_lines(pwl))
    params = {"bcode": check_code(c, band), "psel": PRESEL["VSTAR"], "trel": f"{t_release:.6e}",
              "tstby": f"{t_stby:.6e}", "tq": f"{t_q:.6e}", "tstop": f"{t_stop:.6e}"}
    run(c, "standby.sp", "standby", params)
    t, w = measure.read_wrdata(c.dir / "standby.txt", ["tap0", "tap8", "vctrl", "va", "vb", "clk", "stby",
                                                      "pre", "prev", "launch"])
    if t[-1] < t_stop * (1 - 1e-6):
        raise MeasureError(f"standby: the run stopped at {t[-1]:.4g} s, before {t_stop:.4g} s")
    if abs(w["vctrl"][0] - w["prev"][0]) > 2e-3 or abs(w["prev"][0] - m["presets"]["VSTAR"]) > 2e-3:
        raise MeasureError(f"standby: VCTRL {w['vctrl'][0]:.4f} V and PREV {w['prev'][0]:.4f} V at t = 0 "
                           f"are not both on VSTAR {m['presets']['VSTAR']:.4f} V")
    # the line has stopped once the STBY edge is re-timed: no launch edge after the last clock edge
    late = measure.crossings(t, w["launch"], c.vdd / 2, "both")[0]
    late = late[late > t_stby + 3 * tp]
    if late.size:
        raise MeasureError(f"standby: LAUNCH still switches at {late[0] * 1e9:.3f} ns, three periods after STBY")
    at = {name: float(np.interp(t_q, t, w[name])) for name in ("vctrl", "va", "vb")}
    end = {name: float(np.interp(t_q + STANDBY_HOLD, t, w[name])) for name in ("vctrl", "va", "vb")}
    say(f"note: standby at {c.temp:g} C, band {band}: at the start of the 10 us VCTRL {at['vctrl']:.4f} V, "
        f"VA {at['va']:.4f} V, VB {at['vb']:.4f} V; at its end {end['vctrl']:.4f}, {end['va']:.4f}, {end['vb']:.4f} V")
    return loopfig.droop(t, w["vctrl"], t_q, STANDBY_HOLD)


NOISE_PROBE = "xdl.xpa_m"     # the noise deck's probe, as the extracted line names XPA's inner node


def line_inner_node(netlist):
    """XPA's inner node M in the noise deck's dl_line instance XDL, by the netlist's text: the net
    xpa_m of a flat (extracted) dl_line, or xpa.m where dl_line holds XPA as a dl_stage instance (the
    schematic). Fails where the netlist's dl_line has neither."""
    line = spicerun.subckt_text(netlist, "dl_line")
    if line is None:
        raise MeasureError("the netlist does not define dl_line, whose XPA the noise deck probes")
    body = re.sub(r"\n\+", " ", line)
    if re.search(r"(?<![\w.])xpa_m(?![\w.])", body, re.I):
        return "xdl.xpa_m"
    xpa = re.search(r"^[ \t]*xpa[ \t].*[ \t]dl_stage[ \t]*$", body, re.I | re.M)
    if xpa and spicerun.defines_subckt(netlist, "dl_stage"):
        return "xdl.xpa.m"
    raise MeasureError("the netlist's dl_line has neither the net xpa_m (extracted) nor an instance XPA of "
                       "dl_stage (schematic): the noise deck has no name for XPA's inner node M")


def stage_noise(c, vctrl, code):
    """ESTIMATE of one inverter's output noise at its switching point: the line's pre-stage XPA, loaded
    by the rest of the line, has its input set by a DC search to where its inner node M (the first
    inverter's output) crosses VDD/2, then .noise at that node is integrated from 1 MHz to 20 GHz.
    Divided by the edge's slew it gives a delay noise of one inverter; labelled an estimate wherever
    it is printed."""
    probe = line_inner_node(c.netlist.read_text())
    text = spicerun.set_params(spicerun.deck_text(DECKS / "noise.sp"), bcode=check_code(c, code), vc=vctrl)
    body = [ln for ln in text.splitlines() if not ln.startswith("*")]
    if sum(ln.count(f"v({NOISE_PROBE})") for ln in body) != 2:
        raise MeasureError(f"noise.sp must probe v({NOISE_PROBE}) in its measure and its .noise line")
    text = "\n".join(ln if ln.startswith("*") else ln.replace(f"v({NOISE_PROBE})", f"v({probe})")
                     for ln in text.splitlines()) + "\n"
    say(f"note: ngspice stage_noise.sp, probe v({probe})")
    out = spicerun.run_deck(c, "stage_noise", text)
    return spicerun.grab(out, "onoise", 1)[0]


# ---- the model bench --------------------------------------------------------------------------

def rtl_parameter(name):
    """A parameter's default value in the logic's RTL."""
    rtl = ROOT / "rtl" / "moltap_logic.sv"
    m = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", rtl.read_text()) if rtl.is_file() else None
    if not m:
        raise MeasureError(f"no parameter {name} in {rtl}")
    return int(m.group(1))


def choose_band(c, lines, presets):
    """The band by the logic's band rule at the bias window; out of range at this corner, the band
    at the end the rule stopped at, so that the model still has a band to run in."""
    choice, reads = bandrule.find_band(lambda k, where: lines.delay(k, presets[where]), c.tp, c.top)
    say(f"note: band rule: {len(choice.reads)} reads, {len(reads.real)} of them simulated: "
        + ", ".join(f"{k}@{where} {'late' if late else 'early'}" for k, where, late in choice.reads))
    if choice.status == "ok":
        return choice.band, len(choice.reads)
    band = 0 if choice.status == "oor_short" else c.top
    say(f"note: the band rule ends in {choice.status} at Tp {c.tp * 1e9:.3f} ns; the model runs in "
        f"band {band}, at the end of the range")
    return band, len(choice.reads)


def model_bench(c, full=True):
    """Block decks and the model. full adds the standby droop, the relock and the stage noise with
    the jitter estimate; the loop bench needs only the band, the lock point and the loop parameters."""
    vrefl, vstar_bias, vqh, vrefh = window(c)
    say(f"note: bias window VREFL {vrefl:.4f} V, VSTAR {vstar_bias:.4f} V, VQH {vqh:.4f} V, "
        f"VREFH {vrefh:.4f} V; {c.nb} band bits")
    presets = {"VREFL": vrefl, "VSTAR": vstar_bias, "VQH": vqh, "VREFH": vrefh}
    lines = Lines(c)
    band, n_reads = choose_band(c, lines, presets)
    say(f"note: band {band}: line delay {lines.delay(band, vstar_bias) * 1e9:.4f} ns at VSTAR for "
        f"Tp {c.tp * 1e9:.4f} ns")

    # line curve over the window and beyond it
    v_top = min(c.vdd - 0.2, vrefh + 0.15)
    vpts = sorted({round(vrefl - 0.05, 4), round(vrefl, 4), round(vstar_bias, 4),
                   round(presets["VQH"], 4), round(vrefh, 4), round(v_top, 4)})
    tpts = lines.delays(band, vpts)
    for v, tt in zip(vpts, tpts):
        say(f"note: line curve band {band}: {v:.4f} V -> {tt*1e9:.4f} ns")
    curve = pdmodel.fit_line(vpts, tpts, kind="pchip")
    try:
        v_lock_line = loopfig.solve_curve(curve, c.tp, vpts[0], vpts[-1])
    except measure.MeasureError as err:
        v_lock_line = float(vpts[-1] if curve(vpts[-1]) > c.tp else vpts[0])
        say(f"note: {err}; the presets use the curve's end at {v_lock_line:.4f} V")
    m = {"p": None, "band": band, "v_lock": v_lock_line, "vrefl": vrefl, "vrefh": vrefh, "presets": presets,
         "curve": curve, "curve_v": (vpts[0], vpts[-1])}

    smp = sampler(c, v_lock_line, band)
    m["tap0_lag"] = smp["tap0_lag"]
    v_star_held = 0.5 * (smp["v_star_a"] + smp["v_star_b"])
    say(f"note: sampler: V* {smp['v_star_a']:.4f} V (A), {smp['v_star_b']:.4f} V (B); held slope "
        f"{smp['held_slope']*1e-12*1e3:.3f} mV/ps; amp slope {smp['amp_slope']*1e-12*1e3:.3f} mV/ps")
    print(f"held_over_amp_slope = {smp['held_slope']/smp['amp_slope']:.4f}")
    print(f"hold_offset_ps = {smp['hold_offset']*1e12:.2f}")
    B, inj = share_ratio(c, v_lock_line, band)
    say(f"note: share ratio B {B:.5f} (CR with the line's starve gates on VCTRL); charge injected by the "
        f"share gates {inj*1e3:.4f} mV a share, {inj/B*1e3:.1f} mV on the held level")
    print(f"B = {B:.5f}")
    print(f"share_offset_mv = {inj/B*1e3:.2f}")

    # V*: the held level at zero error, plus the share gates' charge as seen from the held level
    v_star = v_star_held + inj / B
    print(f"vstar_offset_mv = {(v_star - vstar_bias)*1e3:.2f}")
    split = (smp["v_star_a"] - smp["v_star_b"]) / smp["held_slope"]

    # the share instant and TAP0's pre-stages: an edge in flight crosses f_old of the line before the
    # share lands, and TAP0 itself lies LINE_PRE of the line after the launch
    f_old = min(max(smp["share_from_tap0"] / c.tp, 0.0), 0.7)
    print(f"share_from_tap0_ps = {smp['share_from_tap0'] * 1e12:.1f}")
    say(f"note: held table {smp['table_e'][0] * 1e12:.0f} .. {smp['table_e'][-1] * 1e12:.0f} ps, held level "
        f"{v_star_held + smp['table_dv'][0]:.3f} .. {v_star_held + smp['table_dv'][-1]:.3f} V; f_old {f_old:.3f} "
        f"from the measured share instant")
    p = pdmodel.LoopParams(tp=c.tp, B=B, S=smp["held_slope"], v_star=v_star, vdd=c.vdd, line=curve,
                           split_s=split, f_old=f_old, held=(smp["table_e"], smp["table_dv"]),
                           pre=LINE_PRE)
    try:
        v_lock = pdmodel.lock_point(p)
    except ValueError as err:
        say(f"note: the model has no lock point in band {band} ({err}): root, A, static error, lock "
            f"position, relock and jitter are not computed at this corner")
        return m
    m.update(p=p, v_lock=v_lock)

    # roots at the lock point and at the window edges
    A = pdmodel.gain_A(p, v_lock)
    r = pdmodel.root(A, B)
    z = pdmodel.roots_general(A, B, f_old + LINE_PRE)[0]
    m["root"] = r
    print(f"A = {A:.3f}")
    print(f"root = {r:.4f}")
    print(f"region = {pdmodel.region(r)}")
    print(f"root_full = {float(np.real(z)):.4f}")
    print(f"root_full_abs = {float(abs(z)):.4f}")
    say(f"note: region {pdmodel.REGION_NAMES[pdmodel.region(r)]}; with the share {f_old:.3f} of the "
        f"line after the TAP0 edge and TAP0 {LINE_PRE:.2f} of the line after the launch, the dominant "
        f"root is {complex(z):.4f} ({pdmodel.REGION_NAMES[pdmodel.region(z)]})")
    for name, v in (("lo", vrefl), ("hi", vrefh)):
        try:
            a_edge = pdmodel.gain_A(p, v)
        except ValueError as err:
            say(f"note: a_{name} and root_{name} not computed: {err}")
            continue
        print(f"a_{name} = {a_edge:.3f}")
        print(f"root_{name} = {pdmodel.root(a_edge, B):.4f}")
    try:
        print(f"static_err_ps = {pdmodel.static_error(p)*1e12:.3f}")
    except ValueError as err:
        say(f"note: static error not computed: {err}")
    half = (vrefh - vrefl) / 2
    print(f"lock_pos = {(v_lock - vstar_bias)/half:.4f}")
    if not full:
        return m

    # standby droop on transistors, then the relock: the STBY pin wakes phase_gen, whose first share
    # lands by CLK cycle 3; the logic keeps SHARE_EN high and ignores window trips for WAKE_BLANK
    # CLK_LOGIC cycles
    wake_blank, settle = rtl_parameter("WAKE_BLANK"), rtl_parameter("SETTLE")
    if c.temp < STANDBY_TEMP:
        say(f"note: the standby droop and relock are read at {STANDBY_TEMP:g} C only, the standby row's "
            f"temperature, where leakage is highest; not at {c.temp:g} C")
    else:
        droop = standby_droop(c, m)
        say(f"note: standby droop {droop*1e3:.3f} mV in 10 us at {c.temp:g} C")
        print(f"droop_mv = {droop*1e3:.4f}")
        try:
            print(f"relock_err_ps = {pdmodel.relock(p, v_lock, droop, first_update=3, n_check=12)*1e12:.3f}")
            say(f"note: relock after {droop*1e3:.2f} mV of droop: first share by CLK cycle 3 (phase_gen), "
                f"trips ignored for {4 * wake_blank} CLK cycles (WAKE_BLANK {wake_blank}), error from cycle 12")
        except ValueError as err:
            say(f"note: relock not computed: {err}")

    # relock after a frequency change into this period: the search's probes and the preset, each
    # SETTLE CLK_LOGIC cycles, then tracking from VSTAR in the chosen band
    other = 200 if c.fref > 300e6 else 400
    name = f"relock_{other}_{c.fref / 1e6:.0f}"
    try:
        fc = pdmodel.recal_relock(p, vstar_bias, n_reads + 1, 4 * settle)
        say(f"note: frequency change {other} -> {c.fref / 1e6:.0f} MHz with recalibration: {n_reads} reads "
            f"and the preset, {4 * settle} CLK cycles each, then {fc['track_cycles']} cycles to settle "
            f"within 2 ps per phase from VSTAR")
        print(f"{name}_cycles = {fc['cycles']}")
        print(f"{name}_err_ps = {fc['final_s'] * 1e12:.3f}")
    except ValueError as err:
        say(f"note: {name} not computed: {err}")

    # random jitter: an estimate from one stage's .noise and the sampler's kT/C
    onoise = stage_noise(c, v_lock, band)
    slew = c.vdd / 2 / (float(curve(v_lock)) / 16)
    sigma_inv = onoise / slew
    try:
        rj = pdmodel.rj_estimate(sigma_inv, 16, loopfig.CR_FARAD, c.temp + 273.15, B, A,
                                 abs(curve.slope(v_lock)))
        say(f"note: random jitter is an ESTIMATE from .noise on one inverter and the sampler's kT/C, not a "
            f"simulation of noise: 16 inverters of {sigma_inv*1e12:.3f} ps each, line {rj['line_s']*1e12:.3f} ps, sampler {rj['sampler_s']*1e12:.3f} ps rms")
        print(f"rj_ps = {rj['total_s']*1e12:.4f}")
    except ValueError as err:
        say(f"note: random jitter estimate not computed: {err}")
    return m


# ---- standby and wake on transistors -------------------------------------------------------

WAKE_LOCK = 16          # reference edges from the first counted launch to the STBY edge
WAKE_CLOCKS = 4         # edges of the restarted clock before STBY falls
WAKE_CHECK = 12         # the wake cycle from which the relock is judged, as the model's relock
WAKE_SPAN = 9           # cycles judged: WAKE_CHECK to WAKE_CHECK + 8, the model's window
WAKE_STEPS = 50         # clock points a period while the clock runs


def wake_clock_pwl(before, after, tp, vdd, step):
    """PWL text of a clock that runs on the rising edges `before`, stops low and restarts on `after`.
    Points every `step` hold the time step while it runs; the stopped stretch has none, so the step
    can grow there."""
    if not before or not after or after[0] <= before[-1] + tp:
        raise MeasureError("wake clock: need edges before the stop and a restart more than a period later")
    stop = before[-1] + tp / 2 + 60e-12
    words = loopfig.held_steps(loopfig.clock_pwl(list(before) + list(after), tp, vdd), step,
                               after[-1] + tp).split()
    pts = [(float(a), float(b)) for a, b in zip(words[::2], words[1::2])]
    kept = [(a, b) for a, b in pts if a <= stop * (1 + 1e-12) or a >= after[0] * (1 - 1e-12)]
    return " ".join(f"{a:.6e} {b:.4f}" for a, b in kept)


def wake_errors(t, tap0, tap8, tp, vdd, t_release, t_stby, t_wake, check=WAKE_CHECK, span=WAKE_SPAN):
    """Last-tap errors before standby and after the wake, paired as the loop bench pairs them.
    Before: the launches from the preset's release up to a period before the STBY edge. After: cycle 1
    is the first TAP0 edge after the STBY pin falls. relock_s is the worst |e| over wake cycles
    check .. check + span - 1, both phases, the window of the model's relock."""
    t0 = measure.crossings(t, tap0, vdd / 2, "both")[0]
    skip = int(np.sum(t0 < t_release))
    pre = loopfig.loop_errors(t, tap0, tap8, tp, vdd, skip=skip)
    keep = pre["t0"] < t_stby - tp
    if np.sum(keep) < 8:
        raise MeasureError(f"wake: {int(np.sum(keep))} cycles paired before standby, need 8")
    if pre["slip"] and pre["t0"].size <= np.sum(keep):
        raise MeasureError("wake: the error series breaks off before standby")
    skip = int(np.sum(t0 < t_wake))
    if skip == t0.size:
        raise MeasureError("wake: no TAP0 edge after the STBY pin falls")
    post = loopfig.loop_errors(t, tap0, tap8, tp, vdd, skip=skip)
    need = check + span - 1
    if post["e"].size < need:
        raise MeasureError(f"wake: {post['e'].size} cycles paired after the wake, need {need}"
                           + (" (the series breaks off)" if post["slip"] else ""))
    window = post["e"][check - 1:need]
    return {"before_e": pre["e"][keep], "before_phase": pre["phase"][keep], "e": post["e"],
            "phase": post["phase"], "t0": post["t0"], "relock_s": float(np.max(np.abs(window)))}


def standby_wake(c, m):
    """Standby deck with the wake: the whole transistor deck from the circuit's own preset at VSTAR in
    the rule's band, sharing on, locks for WAKE_LOCK cycles; the STBY pin rises, the clock runs
    STANDBY_CLOCKS more edges and stops low for STANDBY_QUIET plus 10 us, restarts at the same
    frequency, and STBY falls a quarter period after its WAKE_CLOCKS-th edge. The droop is read as
    standby_droop reads it; the relock on TAP8 from the wake's first launch."""
    tp, band, p = c.tp, m["band"], m["p"]
    if p is None:
        raise MeasureError(f"standby: the model has no lock point in band {band}, so no relock to compare")
    t_first = CLOCK_MID - 30e-12
    before = [t_first + n * tp for n in range(K_RELEASE + WAKE_LOCK + STANDBY_CLOCKS)]
    t_release = CLOCK_MID + K_RELEASE * tp + m["tap0_lag"] - RELEASE_LEAD
    t_stby = t_first + (K_RELEASE + WAKE_LOCK) * tp + tp / 4
    t_stop_clock = before[-1] + tp / 2 + 60e-12
    t_q = t_stop_clock + STANDBY_QUIET
    t_restart = t_q + STANDBY_HOLD
    n_after = WAKE_CLOCKS + 2 + WAKE_CHECK + WAKE_SPAN + 2
    after = [t_restart + n * tp for n in range(n_after)]
    t_wake = after[WAKE_CLOCKS - 1] + tp / 4
    t_stop = after[-1] + tp
    (c.dir / "wake_clock.inc").write_text(spicerun.pwl_lines(
        wake_clock_pwl(before, after, tp, c.vdd, tp / WAKE_STEPS)))
    params = {"bcode": check_code(c, band), "psel": PRESEL["VSTAR"], "trel": f"{t_release:.6e}",
              "tstby": f"{t_stby:.6e}", "twake": f"{t_wake:.6e}", "tstop": f"{t_stop:.6e}"}
    run(c, "standby_wake.sp", "standby_wake", params)
    t, w = measure.read_wrdata(c.dir / "standby_wake.txt", ["tap0", "tap8", "vctrl", "va", "vb", "clk", "stby",
                                                           "pre", "prev", "launch", "clk_logic", "hi", "lo"])

    # check the end and the presets at t = 0
    spicerun.check_end(t, t_stop)
    vstar = m["presets"]["VSTAR"]
    say(f"note: wake start: VCTRL {w['vctrl'][0]:.4f} V and PREV {w['prev'][0]:.4f} V at t = 0, VSTAR {vstar:.4f} V")
    if abs(w["vctrl"][0] - w["prev"][0]) > 2e-3 or abs(w["prev"][0] - vstar) > 2e-3:
        raise MeasureError(f"standby: VCTRL {w['vctrl'][0]:.4f} V and PREV {w['prev'][0]:.4f} V at t = 0 "
                           f"are not both on VSTAR {vstar:.4f} V")

    # the line stands still from a period after the clock stops until the wake
    still = measure.crossings(t, w["launch"], c.vdd / 2, "both")[0]
    still = still[(still > t_stop_clock + tp) & (still < t_wake)]
    if still.size:
        raise MeasureError(f"standby: LAUNCH switches at {still[0] * 1e9:.3f} ns, in standby")

    droop = loopfig.droop(t, w["vctrl"], t_q, STANDBY_HOLD)
    res = wake_errors(t, w["tap0"], w["tap8"], tp, c.vdd, t_release, t_stby, t_wake)
    for n, (e, ph) in enumerate(zip(res["before_e"][-8:], res["before_phase"][-8:])):
        say(f"note: before standby, cycle {n - 8:3d} {ph} e {e * 1e12:9.2f} ps")
    for n, (e, ph, t0) in enumerate(zip(res["e"], res["phase"], res["t0"]), start=1):
        say(f"note: wake cycle {n:3d} {ph} e {e * 1e12:9.2f} ps VCTRL at launch "
            f"{np.interp(t0, t, w['vctrl']):.4f} V")

    # the logic's view of the wake: the two-flop synchroniser, then WAKE_BLANK cycles in S_WAKE
    wake_blank = rtl_parameter("WAKE_BLANK")
    blank = 4 * (2 + 1 + wake_blank)
    say(f"note: the logic sees the STBY pin fall after two CLK_LOGIC edges and ignores window trips until "
        f"about {blank} CLK cycles after it (WAKE_BLANK {wake_blank}, CLK_LOGIC = CLK/4); the relock is "
        f"judged on wake cycles {WAKE_CHECK} to {WAKE_CHECK + WAKE_SPAN - 1}, inside that blank")

    v_lock = pdmodel.lock_point(p)
    model_err = pdmodel.relock(p, v_lock, droop, first_update=3, n_check=WAKE_CHECK)
    locked = float(np.max(np.abs(res["before_e"][-8:])))
    say(f"note: standby at {c.temp:g} C, band {band}: droop {droop * 1e3:.3f} mV in 10 us; transistors "
        f"{res['relock_s'] * 1e12:.2f} ps and model {model_err * 1e12:.2f} ps over wake cycles "
        f"{WAKE_CHECK} to {WAKE_CHECK + WAKE_SPAN - 1}; {locked * 1e12:.2f} ps before standby")
    print(f"locked_err_ps = {locked * 1e12:.3f}")
    print(f"droop_mv = {droop * 1e3:.4f}")
    print(f"relock_err_ps_tran = {res['relock_s'] * 1e12:.3f}")
    print(f"relock_err_ps = {model_err * 1e12:.3f}")
    return res


# ---- the loop bench ----------------------------------------------------------------------------

N_LOCK = 36      # clock edges before the phase step; lock is judged on the 16 counted cycles before it
N_OBS = 22       # cycles after the step and after the kick
K_RELEASE = 4    # CLK_IN edge whose TAP0 edge is the first counted launch after the preset
START_LEAST = 100e-12       # the smallest first counted error that the bench accepts

# Release the preset and join the kick capacitor this long before the expected TAP0 edge, where
# no share is open: later, a share opens about 0.27 ns after TAP0; earlier, the share of the
# cycle before is still open.
RELEASE_LEAD = 0.3e-9
KICK_READ = 0.3e-9          # the kick is read this long after its gate switches, before the next share


# PRESEL codes of the bias block's preset select
PRESEL = {"VREFL": 0, "VSTAR": 1, "VQH": 2, "VREFH": 3}


def late_start(c):
    """A late start at 400 MHz and an early one at 200 MHz: both signs without a third loop run."""
    return c.fref > 300e6


def start_preset(late):
    """VREFL puts the rule's band on the slow side of Tp, so the loop starts late; VREFH, early."""
    return "VREFL" if late else "VREFH"


def loop_bench(c, m):
    """The whole transistor deck from the circuit's own preset: PRE holds VCTRL at PREV for
    K_RELEASE CLK cycles and is released, with SHARE_EN switched on, just before a TAP0 edge, in
    the rule's band with PREV at VREFL (a late start) at 400 MHz and at VREFH (early) at 200 MHz;
    run until settled; at 400 MHz then a reference phase step of Tp/16 and a VCTRL kick. The
    agreement row holds at
    400 MHz only, so at 200 MHz the run ends once lock is judged."""
    p, band = m["p"], m["band"]
    tp = c.tp
    with_step = c.fref > 300e6
    late = late_start(c)
    preset = start_preset(late)
    n_lock, n_obs = N_LOCK, N_OBS
    n_tot = n_lock + 2 * n_obs + 2 if with_step else n_lock + 2
    d_step = tp / 16

    # reference edges (rising CLK_IN); the phase step delays edge n_lock + 3 and those after it
    t_first = CLOCK_MID - 30e-12
    rises = [t_first + n * tp for n in range(n_tot + 4)]
    if with_step:
        pwl = loopfig.clock_pwl(rises, tp, c.vdd, step_after=n_lock + 3, step=d_step)
    else:
        pwl = loopfig.clock_pwl(rises, tp, c.vdd)
    k_step = n_lock + 3 - K_RELEASE - 1          # the counted cycle that first sees the step
    t_stop = t_first + (n_tot + 2) * tp
    t_release = CLOCK_MID + K_RELEASE * tp + m["tap0_lag"] - RELEASE_LEAD
    t_kick = CLOCK_MID + (n_lock + n_obs + 3) * tp + m["tap0_lag"] - RELEASE_LEAD
    (c.dir / "loop_clock.inc").write_text(spicerun.pwl_lines(pwl))

    # without the step the kick's gate switches after the run, so it sets no breakpoint in it
    params = {"bcode": check_code(c, band), "psel": PRESEL[preset], "trel": f"{t_release:.6e}", "tstop": f"{t_stop:.6e}",
              "tkick": f"{t_kick:.6e}" if with_step else f"{2 * t_stop:.6e}"}
    run(c, "loop.sp", "loop", params)
    t, w = measure.read_wrdata(c.dir / "loop.txt", ["tap0", "tap8", "vctrl", "idd", "clk", "pre", "prev", "kn"])
    if t[-1] < t_stop * (1 - 1e-6):
        raise MeasureError(f"loop: the run stopped at {t[-1]:.4g} s, before {t_stop:.4g} s")

    # check the presets at t = 0
    say(f"note: loop start: PRESEL {PRESEL[preset]} ({preset} {m['presets'][preset]:.4f} V); VCTRL "
        f"{w['vctrl'][0]:.4f} V and PREV {w['prev'][0]:.4f} V at t = 0, kick capacitor {w['kn'][0]:.4f} V")
    if abs(w["vctrl"][0] - w["prev"][0]) > 2e-3:
        raise MeasureError(f"loop: VCTRL {w['vctrl'][0]:.4f} V at t = 0 is not on PREV {w['prev'][0]:.4f} V")
    if abs(w["prev"][0] - m["presets"][preset]) > 2e-3:
        raise MeasureError(f"loop: PREV {w['prev'][0]:.4f} V at t = 0 is not on {preset} "
                           f"{m['presets'][preset]:.4f} V (PRESEL {PRESEL[preset]})")
    if abs(w["kn"][0] - c.vdd) > 2e-3:
        raise MeasureError(f"loop: the kick capacitor starts at {w['kn'][0]:.4f} V, not at VDD")

    # count from the first TAP0 edge after the release
    t_pre, v_preset = loopfig.release(t, w["pre"], w["prev"], c.vdd)
    skip = int(np.sum(measure.crossings(t, w["tap0"], c.vdd / 2, "both")[0] < t_pre))
    res = loopfig.loop_errors(t, w["tap0"], w["tap8"], tp, c.vdd, skip=skip)
    e, ph = res["e"], res["phase"]
    v_launch = np.interp(res["t0"], t, w["vctrl"])
    say(f"note: preset released at {t_pre * 1e9:.3f} ns with PREV at {v_preset:.4f} V; first counted "
        f"launch (TAP0 edge {skip + 1}) at {res['t0'][0] * 1e9:.3f} ns with VCTRL at {v_launch[0]:.4f} V "
        f"({(v_launch[0] - v_preset) * 1e3:+.2f} mV)")
    print(f"start_err_ps = {e[0] * 1e12:.3f}")
    loopfig.check_start(v_launch[0], v_preset, e[0], late, least=START_LEAST)

    if with_step:
        if len(e) < k_step + 8 + n_obs:
            raise MeasureError(f"loop: {len(e)} cycles measured, need {k_step + 8 + n_obs}")
        # find the cycle that holds the phase step near where it was placed
        lo_s, hi_s = max(k_step - 8, 2), k_step + 8
        de = e[lo_s:hi_s] - e[lo_s - 2:hi_s - 2]
        k_step = lo_s + int(np.argmin(de))
        n_stop = k_step                        # lock is judged on the cycles before the step
    else:
        n_stop = len(e)
    if n_stop < 18:
        raise MeasureError(f"loop: only {n_stop} cycles to judge lock on")
    lf = measure.lock_figures(e[:n_stop], ph[:n_stop], slip=res["slip"] and len(e) <= n_stop)
    say(f"note: loop run: band {band}, {'late' if late else 'early'} start, first error {e[0]*1e12:.1f} ps; "
        f"settled from cycle {lf['settle_cycle']}; lock judged on cycles {n_stop - 16}..{n_stop - 1}")
    for n in range(len(e)):
        say(f"note: cycle {n:3d} {ph[n]} e {e[n]*1e12:9.2f} ps VCTRL at launch {v_launch[n]:.4f} V")
    # power over the last 16 cycles judged, so that phases A and B weigh the same
    t_a = res["t0"][n_stop - 17]
    t_b = res["t0"][n_stop - 1]
    print(f"locked = {int(lf['locked'])}")
    print(f"tap8_err_ps = {lf['tap8_err_ps']:.3f}")
    print(f"dj_pp_ps = {lf['dj_pp_ps']:.3f}")
    print(f"split_ps = {lf['split_ps']:.3f}")
    if m.get("root") is not None and m["root"] > -1:
        gain = 2 / (1 + m["root"])
        say(f"note: the loop passes an A/B edge split {gain:.2f} times at the lock point (2/(1+r), root "
            f"{m['root']:.4f}): split_ps {lf['split_ps']:.2f} ps is an edge split of {lf['split_ps'] / gain:.2f} ps")
    # ngspice gives the supply's current into its + terminal: the IP draws -i(vdd)
    power = measure.mean_power_mw(t, -w["idd"], c.vdd, t_a, t_b)
    print(f"power_mw = {power:.4f}")
    if not with_step:
        say("note: 200 MHz: the run ends once lock is judged (no step, no kick, no agreement figure)")
        return t, w, res
    if p is None:
        say("note: no model at this corner, so no agreement figure")
        return t, w, res
    if res["slip"] and len(e) < k_step + 2 * n_obs:
        raise MeasureError("loop: the error series breaks off after the step")

    # model against transistors: the phase step and the kick
    dv = loopfig.kick_size(t, w["vctrl"], t_kick, after=KICK_READ)
    after = np.flatnonzero(res["t0"] > t_kick)
    if after.size == 0:
        raise MeasureError("loop: the run ends before the kick")
    k_kick = int(after[0])
    say(f"note: phase step in cycle {k_step}, kick first seen by cycle {k_kick} ({dv*1e3:.2f} mV)")
    agree = []
    for kind, k0 in (("step", k_step), ("kick", k_kick)):
        a = agreement(p, e, ph, k0, kind, d_step if kind == "step" else dv)
        agree.append(a)
    print(f"agree_pct = {max(agree):.3f}")
    return t, w, res


N_AGREE = 20     # cycles compared after the stimulus
N_MODEL_LOCK = 30


def agreement(p, e, ph, k0, kind, size):
    """Model against transistors from cycle k0 (the step's cycle, or the first cycle to see the kick):
    per phase, e - e_final, with e_final from the 16 locked cycles before k0 (the model's from its own
    locked cycles), over N_AGREE cycles; the step's own cycle is the stimulus and is left out."""
    skip = 1 if kind == "step" else 0
    n = skip + N_AGREE
    if k0 < 16 or k0 + n > len(e):
        raise MeasureError(f"loop: {len(e)} cycles measured, the {kind} at cycle {k0} needs {k0 + n}")
    e_t, ph_t = e[k0:k0 + n], ph[k0:k0 + n]
    before = slice(k0 - 16, k0)
    fin_t = {q: float(np.mean(e[before][ph[before] == q])) for q in ("A", "B")}
    first = pdmodel.PHASE_A if ph_t[0] == "A" else pdmodel.PHASE_B
    k_m = N_MODEL_LOCK
    v_lock = pdmodel.lock_point(p)
    if kind == "step":
        run = pdmodel.simulate(p, v_lock, k_m + n, phase_step=(k_m, size), first_phase=first)
    else:
        run = pdmodel.simulate(p, v_lock, k_m + n, kick=(k_m, size), first_phase=first)
    ph_m = np.where(run.phase == pdmodel.PHASE_A, "A", "B")
    if not np.array_equal(ph_m[k_m:], ph_t):
        raise MeasureError(f"loop: the model's phases do not follow the transistors' on the {kind}")
    locked = slice(k_m - 8, k_m)
    fin_m = {q: float(np.mean(run.e[locked][ph_m[locked] == q])) for q in ("A", "B")}
    e_m = run.e[k_m:]
    a = measure.agree_pct(e_t, e_m, ph_t, e_final_tran=fin_t, e_final_model=fin_m, skip=skip, n=N_AGREE)
    for j in range(skip, n):
        say(f"note: {kind} cycle {j:2d} {ph_t[j]}: transistors {(e_t[j] - fin_t[ph_t[j]]) * 1e12:8.2f} ps, "
            f"model {(e_m[j] - fin_m[ph_t[j]]) * 1e12:8.2f} ps")
    say(f"note: agreement on the {kind}: {a:.2f} % over {N_AGREE} cycles (per phase, e - e_final)")
    return a


def plot_path(path, fref):
    """The lock transient's file: the path given at 400 MHz, the same name with _200mhz (the reference
    frequency) added at any other."""
    if abs(fref - 400e6) < 1e3:
        return path
    return path.with_name(f"{path.stem}_{fref / 1e6:.0f}mhz{path.suffix}")


def share_bench(c):
    """The model's share ratio B and the share gates' offset, at the bias window's VSTAR in band 0:
    the share deck alone, without the line reads and the sampler that the model bench needs for
    the band and the lock point."""
    vrefl, vstar, vqh, vrefh = window(c)
    say(f"note: bias window VREFL {vrefl:.4f} V, VSTAR {vstar:.4f} V, VQH {vqh:.4f} V, VREFH {vrefh:.4f} V")
    B, inj = share_ratio(c, vstar, 0)
    print(f"B = {B:.5f}")
    print(f"share_offset_mv = {inj / B * 1e3:.2f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "loop", "share", "standby"):
        print(USAGE)
        return 2
    try:
        c = Corner()
        if argv[1] == "share":
            share_bench(c)
            return 0
        loop = argv[1] in ("loop", "standby")
        say(f"stage: block simulations and the model at {c.name}, {c.fref / 1e6:.0f} MHz")
        m = model_bench(c, full=not loop)
        if argv[1] == "standby":
            say(f"stage: lock, 10 us of pin standby and the wake on transistors at {c.name}, {c.temp:g} C")
            standby_wake(c, m)
            return 0
        if argv[1] == "loop":
            say(f"stage: the whole transistor loop at {c.name}, {c.fref / 1e6:.0f} MHz")
            t, w, res = loop_bench(c, m)
            if os.environ.get("MOLTAP_PLOT"):
                loopfig.plot_lock(t, w, res, c, plot_path(Path(os.environ["MOLTAP_PLOT"]), c.fref))
    except (MeasureError, ValueError, OSError) as err:
        print(f"moltap_bench: FAILED: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

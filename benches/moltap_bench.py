"""moltap model and loop benches (one command, two benches).

    python3 benches/moltap_bench.py model   block simulations at the corner, then the phase-domain model
    python3 benches/moltap_bench.py loop    the same, then the whole transistor loop and the comparison

Runs under `signoff` (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the corner's SIGNOFF_* set) or by
hand through `make model` / `make loop`. Every deck is written into the run folder, run by ngspice (one
thread), and checked: an ngspice error, a failed measure or a missing waveform makes the command exit
non-zero. Figures are printed as 'name = number' (definitions: the moltap architecture, 'Benches and
figures'); other lines are notes. Nothing is cached and nothing is shared between runs.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loopfig, measure, pdmodel  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT")
if not PDK_ROOT:
    sys.exit("moltap_bench: PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
STDCELLS = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi"


class BenchError(Exception):
    """A simulation that failed or gave no usable result."""


# ---- running ngspice ----------------------------------------------------------------------

class Corner:
    def __init__(self):
        env = os.environ
        try:
            self.header = Path(env["SIGNOFF_HEADER"])
            self.netlist = Path(env["SIGNOFF_NETLIST"])
            self.dir = Path(env["SIGNOFF_DIR"])
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.fref = float(env["SIGNOFF_FREF_MHZ"]) * 1e6
        except KeyError as err:
            raise BenchError(f"environment variable {err} is not set (run under signoff or make)") from None
        self.name = env.get("SIGNOFF_CORNER", "?")
        self.tp = 1.0 / self.fref
        for f in (self.header, self.netlist):
            if not f.is_file():
                raise BenchError(f"missing file {f}")
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / ".spiceinit").write_text(
            f"set num_threads=1\nosdi '{OSDI}/psp103.osdi'\nosdi '{OSDI}/r3_cmc.osdi'\n")

    def preamble(self):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if ".subckt sg13g2_inv_1 " not in self.netlist.read_text():
            lines.append(f".include {STDCELLS}")
        lines += [f".include {ROOT}/spice/dl_line.spice", f".include {ROOT}/spice/moltap.spice"]
        return "\n".join(lines)


def run_deck(c, name, body):
    """Write DECK into the run folder, run ngspice on it, return its output; fail on any error."""
    deck = c.dir / f"{name}.sp"
    deck.write_text(f"* moltap bench deck: {name}\n{c.preamble()}\n{body}\n.end\n")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=c.dir, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (c.dir / f"{name}.log").write_text(out)
    bad = [ln for ln in out.splitlines()
           if re.search(r"\berror\b", ln, re.I) and "no error" not in ln.lower()]
    if proc.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name} (exit {proc.returncode}): "
                         + "; ".join(bad[:3]))
    return out


def grab(out, key, count=None):
    """Values printed by the deck as 'key <number>' lines, in order."""
    vals = [float(m.group(1)) for m in re.finditer(rf"^{key} (\S+)\s*$", out, re.M)]
    if not vals or (count is not None and len(vals) != count):
        raise BenchError(f"expected {count or 'some'} '{key}' lines, found {len(vals)}")
    return vals


def bits(code):
    return [(code >> k) & 1 for k in range(4)]


def band_sources(c, code):
    return "\n".join(f"VB{k} B{k}S 0 {c.vdd * b}\nRB{k} B{k}S B{k} 1k" for k, b in enumerate(bits(code)))


# ---- block benches --------------------------------------------------------------------------

STANDALONE = """VDD VDD 0 {vdd}
VLA LAS 0 PULSE(0 {vdd} 0.2n 60p 60p {width} {period})
RLA LAS LAR 50
XLA1 LAN LAR VDD 0 sg13g2_inv_1
XLA2 LAI LAN VDD 0 sg13g2_inv_2
VEN ENS 0 {vdd}
VVC VCS 0 {vc}
RVC VCS VC 100
XB ENS VBP IAMP VH VL VS PV VDD 0 bias
RIA IAMP 0 1meg
XSL LAI ST0 ST1 ST2 ST3 ST4 ST5 ST6 ST7 ST8 ST9 SI0 SI4 SI7 SI8 SI9 SS0 SS0B SS8 SS8B VC VBP B0 B1 B2 B3 VDD 0 dl_line
XS0A S0A ST0 VDD 0 sg13g2_inv_1
XS0B S0B ST0 VDD 0 sg13g2_inv_1
XS0C S0C ST0 VDD 0 sg13g2_inv_1
XS0D S0D ST0 VDD 0 sg13g2_inv_1
XS8A S8A ST8 VDD 0 sg13g2_inv_1
XS8B S8B ST8 VDD 0 sg13g2_inv_1
XS8C S8C ST8 VDD 0 sg13g2_inv_1
XS8D S8D ST8 VDD 0 sg13g2_inv_1
.option rshunt=1e9
"""


def line_delay(c, code, vlist):
    """Line delay TAP0 -> TAP8 (rising and falling averaged) of one band at each VCTRL in vlist."""
    body = STANDALONE.format(vdd=c.vdd, width=f"{c.tp - 60e-12:.4g}", period=f"{2 * c.tp:.4g}",
                             vc=vlist[0]) + band_sources(c, code)
    # the second rising and falling launches (a line that stood still delays its first edge differently)
    tstop = 0.5e-9 + 3 * c.tp + 5.0 * (2.5e-9 + 0.45e-9 * code)
    body += "\n.control\nset numdgt=12\n"
    for v in vlist:
        body += (f"alter vvc dc={v:.6f}\ntran 10p {tstop:.4g} 0 20p\n"
                 "meas tran t0r WHEN v(st0)=0.6 RISE=2\nmeas tran t8r WHEN v(st8)=0.6 RISE=2\n"
                 "meas tran t0f WHEN v(st0)=0.6 FALL=2\nmeas tran t8f WHEN v(st8)=0.6 FALL=2\n"
                 "let td = ((t8r-t0r)+(t8f-t0f))/2\necho \"delay $&td\"\ndestroy all\n")
    body += ".endc"
    out = run_deck(c, f"line_b{code}", body)
    return np.array(grab(out, "delay", len(vlist)))


def window(c):
    """VREFL, VSTAR, VREFH and VBP of the bias block at the corner (operating point)."""
    body = f"""VDD VDD 0 {c.vdd}
VEN ENS 0 {c.vdd}
XB ENS VBP IAMP VH VL VS PV VDD 0 bias
RIA IAMP 0 1meg
.control
op
echo "vrefl $&v(vl)"
echo "vstar $&v(vs)"
echo "vrefh $&v(vh)"
.endc"""
    out = run_deck(c, "bias_op", body)
    return grab(out, "vrefl", 1)[0], grab(out, "vstar", 1)[0], grab(out, "vrefh", 1)[0]


def sampler(c, vctrl, code):
    """Sampler bench (R3, R6): the hold path from CLK_IN through launch, pre-stage, tap buffer, split and
    replica amplifier; the data path from a seeded edge list through the same stage, buffer, split and
    amplifier. Sharing off. Returns the held level against the error for each phase, the amplifier's
    ramp slope, the hold-path offset and the share instant."""
    tp = c.tp
    n_warm = 4
    offsets = [-60, -40, -25, -12, 0, 12, 25, 40, 60]
    # calibration: the data chain and the reference chain are measured once, then the edges are placed
    def deck(edges):
        pwl = " ".join(f"{t:.6e} {v:.3f}" for t, v in edges)
        return f"""VDD VDD 0 {c.vdd}
VCK CKS 0 PULSE(0 {c.vdd} 0.6n 60p 60p {tp/2-60e-12:.6e} {tp:.6e})
RCK CKS CLK_IN 50
VRST RS 0 PWL(0 0 1n 0 1.05n {c.vdd})
RRST RS RST_N 1k
VEN ENS 0 {c.vdd}
VZ ZS 0 0
RSTB ZS STBY 1k
RSH ZS SHARE_EN 1k
RPR ZS PRE 1k
VVC VCS 0 {vctrl}
RVC VCS VCTRL 100
{band_sources(c, code)}
XREF CLK_IN CLK VDD 0 ref_buf
XDIV CLK RST_N Q QB VDD 0 div2
XPG CLK Q QB STBY SHARE_EN RA RB LAUNCH TRK_A TRK_B SHR_A SHR_B PH_A PH_B VDD 0 phase_gen
XB ENS VBP IAMP VREFH VREFL VSTAR PREV VDD 0 bias
XAEN AEN_N ENS VDD 0 sg13g2_inv_1
* hold path: launch -> two pre-stages -> node 0 (next stage and two tap buffers) -> split -> replica amplifiers
XPA LAUNCH NP VCTRL VBP B0 B1 B2 B3 VDD 0 dl_stage
XTPA NP TPA VDD 0 tap_buf
XIPA NP IPA VDD 0 tap_buf
XP0 NP N0 VCTRL VBP B0 B1 B2 B3 VDD 0 dl_stage
XP1 N0 N1 VCTRL VBP B0 B1 B2 B3 VDD 0 dl_stage
XT0 N0 TAP0 VDD 0 tap_buf
XI0 N0 ITAP0 VDD 0 tap_buf
XS0 ITAP0 SP0 SP0B VDD 0 tap_split
XRA SP0B VDD PH_A AEN_N IAMP RA VDD 0 pd_amp
XRB SP0 VDD PH_B AEN_N IAMP RB VDD 0 pd_amp
* data path: seeded edges through 50 ohm and two kit inverters -> stage -> node 8 -> split -> data amplifiers
VD DS 0 PWL({pwl})
RD DS DR 50
XD1 DN DR VDD 0 sg13g2_inv_1
XD2 DI DN VDD 0 sg13g2_inv_2
XP7 DI N7 VCTRL VBP B0 B1 B2 B3 VDD 0 dl_stage
XP8 N7 N8 VCTRL VBP B0 B1 B2 B3 VDD 0 dl_stage
XP9 N8 N9 VCTRL VBP B0 B1 B2 B3 VDD 0 dl_stage
XT8 N8 TAP8 VDD 0 tap_buf
XI8 N8 ITAP8 VDD 0 tap_buf
XS8 ITAP8 SP8 SP8B VDD 0 tap_split
XAA SP8 TRK_A PH_A AEN_N IAMP VA VDD 0 pd_amp
XAB SP8B TRK_B PH_B AEN_N IAMP VB VDD 0 pd_amp
XCS VA VB SHR_A SHR_B PRE PREV VCTRL VDD 0 cs_filter
""" + "\n".join(f"XL{n}{k} L{n}{k} TAP{n} VDD 0 sg13g2_inv_1" for n in (0, 8) for k in "ABCD") + "\n"

    def run(name, edges, tstop):
        body = deck(edges) + f""".control
set numdgt=12
tran 10p {tstop:.6e} 0 10p
wrdata {name}.txt v(tap0) v(tap8) v(va) v(vb) v(trk_a) v(trk_b) v(shr_a) v(shr_b) v(launch) v(clk_in)
.endc"""
        run_deck(c, name, body)
        t, w = measure.read_wrdata(c.dir / f"{name}.txt",
                                   ["tap0", "tap8", "va", "vb", "trka", "trkb", "shra", "shrb", "launch", "clk"])
        return t, w

    n_s = n_warm + 2 * len(offsets) + 2
    # calibration run as long as the sweep: data edges 1.5 ns after each reference edge give the data
    # chain's delay for each edge direction and the TAP0 edge times the sweep will meet (the reference
    # chain does not see the data path, so its edges repeat exactly)
    n_cal = n_s + 6
    edges = [(0.0, 0.0)]
    level = 0.0
    for n in range(2, n_cal):
        t_e = 0.6e-9 + n * tp + 1.5e-9
        edges += [(t_e, level), (t_e + 60e-12, c.vdd - level)]
        level = c.vdd - level
    t_end = 0.6e-9 + (n_cal + 1) * tp
    t, w = run("sampler_cal", edges, t_end)
    t0, d0 = measure.crossings(t, w["tap0"], 0.6, "both")
    t8, d8 = measure.crossings(t, w["tap8"], 0.6, "both")
    src = np.array([e[0] for e in edges[1::2]]) + 30e-12     # source mid-edge
    src_rise = src[0::2]                                     # the data level starts low: rise, fall, ...
    d_data = {1: loopfig.chain_delay(src_rise, t8[d8 > 0]), -1: loopfig.chain_delay(src[1::2], t8[d8 < 0])}
    # TAP0 edges once they come one a reference period (start-up edges left out)
    regular = np.abs(np.diff(t0) - tp) < tp / 20
    i0 = next((i for i in range(len(regular)) if regular[i:].all()), None)
    if i0 is None or len(t0) - i0 < n_s + 3:
        raise BenchError("the reference chain does not give one TAP0 edge per reference period")
    t0, d0 = t0[i0:], d0[i0:]
    # sweep run: sample j's TAP8 edge lands e_j after TAP0 edge j + 1 and goes the other way
    # (phase A: TAP8 rises as TAP0 falls)
    want_dir = [-int(d0[j + 1]) for j in range(n_s)]
    first_level = 0.0 if want_dir[0] > 0 else c.vdd
    edges = [(0.0, first_level)]
    level = first_level
    for j in range(n_s):
        e = offsets[(j - n_warm) // 2] * 1e-12 if n_warm <= j < n_warm + 2 * len(offsets) else 0.0
        t_src = t0[j + 1] + e - d_data[want_dir[j]] - 30e-12
        edges += [(t_src, level), (t_src + 60e-12, c.vdd - level)]
        level = c.vdd - level
    if any(b[0] <= a[0] for a, b in zip(edges, edges[1:])):
        raise BenchError("sampler stimulus edges out of order")
    t, w = run("sampler", edges, t0[n_s] + 2 * tp)
    return loopfig.sampler_figures(t, w, tp, c.vdd)


def share_and_droop(c, v0, code):
    """Share bench: CRA held 0.1 V above and then 0.1 V below VCTRL (v0, kept within 0.5 V .. VDD - 0.45 V),
    one share each, with the
    line's gates and the window comparators on VCTRL and SHR_A driven by kit inverters. The two VCTRL
    steps give B (the share ratio) and the charge that the gates inject per share, as a VCTRL step;
    divided by B it is an offset of the held level. Then 10 us with sharing off and the line standing
    give the standby droop."""
    def deck(vheld, droop):
        return f"""VDD VDD 0 {c.vdd}
VEN ENS 0 {c.vdd}
VZ ZS 0 0
RPR ZS PRE 1k
RSB ZS SHR_B 1k
VSA SAS 0 PWL(0 0 2n 0 2.06n {c.vdd} 4n {c.vdd} 4.06n 0)
RSA SAS SA1 50
XSA1 SA2 SA1 VDD 0 sg13g2_inv_1
XSA2 SHR_A SA2 VDD 0 sg13g2_inv_2
RIN ZS LIN 1k
{band_sources(c, code)}
XB ENS VBP IAMP VREFH VREFL VSTAR PREV VDD 0 bias
XCS VA VB SHR_A SHR_B PRE PREV VCTRL VDD 0 cs_filter
XDL LIN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 I0 I4 I7 I8 I9 S0 S0B S8 S8B VCTRL VBP B0 B1 B2 B3 VDD 0 dl_line
XW VCTRL VREFH VREFL HI LO VDD 0 vwin
.ic v(vctrl)={v0} v(xcs.xcc.1)={v0} v(va)={vheld} v(xcs.xcra.1)={vheld} v(vb)={v0} v(xcs.xcrb.1)={v0}
.control
set numdgt=12
tran 10p 6n 0 20p uic
meas tran vbefore FIND v(vctrl) AT=1.5n
meas tran vafter FIND v(vctrl) AT=5.5n
echo "vbefore $&vbefore"
echo "vafter $&vafter"
""" + ("""tran 1n 10.01u 0 50n uic
meas tran vstart FIND v(vctrl) AT=10n
meas tran vend FIND v(vctrl) AT=10.01u
echo "vstart $&vstart"
echo "vend $&vend"
""" if droop else "") + ".endc"
    steps = []
    v0 = min(max(v0, 0.5), c.vdd - 0.45)       # the gates' charge is measured where VCTRL works
    for k, dv in enumerate((0.1, -0.1)):
        out = run_deck(c, f"share_{k}", deck(v0 + dv, k == 0))
        vb, va = grab(out, "vbefore", 1)[0], grab(out, "vafter", 1)[0]
        steps.append(va - vb)
        if k == 0:
            droop = grab(out, "vstart", 1)[0] - grab(out, "vend", 1)[0]
    B = (steps[0] - steps[1]) / 0.2
    inj = (steps[0] + steps[1]) / 2
    if not 0 < B < 1:
        raise BenchError(f"share bench: B = {B:.4g} is not a share ratio")
    return B, inj, droop


def stage_noise(c, vctrl, code):
    """ESTIMATE of one stage's output noise at its switching point: the input is set by a DC search to
    where the output crosses VDD/2, then .noise at the output is integrated from 1 MHz to 20 GHz.
    Divided by the edge's slew it gives a delay noise; labelled an estimate wherever it is printed."""
    body = f"""VDD VDD 0 {c.vdd}
VEN ENS 0 {c.vdd}
VVC VC 0 {vctrl}
{band_sources(c, code)}
XB ENS VBP IAMP VREFH VREFL VSTAR PREV VDD 0 bias
RIA IAMP 0 1meg
VIN IN 0 dc 0.6 ac 1
XST IN OUT VC VBP B0 B1 B2 B3 VDD 0 dl_stage
XN OUT ON VC VBP B0 B1 B2 B3 VDD 0 dl_stage
.control
dc vin 0 {c.vdd} 0.002
meas dc vsw WHEN v(out)={c.vdd/2} RISE=1
echo "vsw $&vsw"
alter vin dc=$&vsw
noise v(out) vin dec 10 1e6 2e10
setplot noise2
echo "onoise $&onoise_total"
.endc"""
    out = run_deck(c, "stage_noise", body)
    return grab(out, "onoise", 1)[0]


# ---- the model bench --------------------------------------------------------------------------

def model_bench(c, say):
    vrefl, vstar_bias, vrefh = window(c)
    say(f"note: bias window VREFL {vrefl:.4f} V, VSTAR {vstar_bias:.4f} V, VREFH {vrefh:.4f} V")
    # band choice at the bias block's V* (as the logic's centring step would), then the sampler at it
    lo, hi = 0, 15
    seen = {}
    while hi > lo:
        mid = (lo + hi + 1) // 2
        seen[mid] = line_delay(c, mid, [vstar_bias])[0]
        if seen[mid] > c.tp:
            hi = mid - 1
        else:
            lo = mid
    cands = [k for k in (lo, lo + 1) if k <= 15]
    for k in cands:
        if k not in seen:
            seen[k] = line_delay(c, k, [vstar_bias])[0]
    band = min(cands, key=lambda k: abs(seen[k] - c.tp))
    say(f"note: band {band}: line delay {seen[band]*1e9:.4f} ns at VSTAR for Tp {c.tp*1e9:.4f} ns")
    vpts = np.round(np.linspace(vrefl - 0.05, min(c.vdd - 0.2, vrefh + 0.15), 6), 4)
    tpts = line_delay(c, band, list(vpts))
    for v, tt in zip(vpts, tpts):
        say(f"note: line curve band {band}: {v:.4f} V -> {tt*1e9:.4f} ns")
    curve = pdmodel.fit_line(vpts, tpts, kind="pchip")
    try:
        v_lock_line = loopfig.solve_curve(curve, c.tp, vpts[0], vpts[-1])
    except measure.MeasureError as err:
        v_lock_line = float(vpts[-1] if curve(vpts[-1]) > c.tp else vpts[0])
        say(f"note: {err}; the presets use the curve's end at {v_lock_line:.4f} V")
    m = {"p": None, "band": band, "v_lock": v_lock_line, "vrefl": vrefl, "vrefh": vrefh,
         "curve": curve, "curve_v": (vpts[0], vpts[-1])}
    smp = sampler(c, v_lock_line, band)
    v_star_held = 0.5 * (smp["v_star_a"] + smp["v_star_b"])
    say(f"note: sampler: V* {smp['v_star_a']:.4f} V (A), {smp['v_star_b']:.4f} V (B); held slope "
        f"{smp['held_slope']*1e-12*1e3:.3f} mV/ps; amp slope {smp['amp_slope']*1e-12*1e3:.3f} mV/ps")
    print(f"held_over_amp_slope = {smp['held_slope']/smp['amp_slope']:.4f}")
    print(f"hold_offset_ps = {smp['hold_offset']*1e12:.2f}")
    B, inj, droop = share_and_droop(c, v_lock_line, band)
    say(f"note: share ratio B {B:.5f} (CR with the line's starve gates on VCTRL); charge injected by the "
        f"share gates {inj*1e3:.4f} mV a share, {inj/B*1e3:.1f} mV on the held level; standby droop "
        f"{droop*1e3:.3f} mV in 10 us at {c.temp:g} C")
    print(f"B = {B:.5f}")
    print(f"share_offset_mv = {inj/B*1e3:.2f}")
    print(f"droop_mv = {droop*1e3:.4f}")
    # V*: the held level at zero error, plus the share gates' charge as seen from the held level
    v_star = v_star_held + inj / B
    print(f"vstar_offset_mv = {(v_star - vstar_bias)*1e3:.2f}")
    split = (smp["v_star_a"] - smp["v_star_b"]) / smp["held_slope"]
    # the share lands about two gate delays (50 ps, estimated) after the hold; the edge launched with
    # the hold has crossed that share of the line (sharing is off in the sampler bench)
    f_old = min(max((smp["hold_from_tap0"] + 50e-12) / c.tp, 0.0), 0.5)
    say(f"note: f_old {f_old:.3f} (estimated from the hold instant plus 50 ps)")
    p = pdmodel.LoopParams(tp=c.tp, B=B, S=smp["held_slope"], v_star=v_star, vdd=c.vdd, line=curve,
                           split_s=split, f_old=f_old)
    try:
        v_lock = pdmodel.lock_point(p)
    except ValueError as err:
        say(f"note: the model has no lock point in band {band} ({err}): root, A, static error, lock "
            f"position, relock and jitter are not computed at this corner")
        return m
    m.update(p=p, v_lock=v_lock)
    A = pdmodel.gain_A(p, v_lock)
    r = pdmodel.root(A, B)
    print(f"A = {A:.3f}")
    print(f"root = {r:.4f}")
    print(f"region = {pdmodel.region(r)}")
    for name, v in (("a_lo", vrefl), ("a_hi", vrefh)):
        try:
            print(f"{name} = {pdmodel.gain_A(p, v):.3f}")
        except ValueError as err:
            say(f"note: {name} not computed: {err}")
    try:
        print(f"static_err_ps = {pdmodel.static_error(p)*1e12:.3f}")
    except ValueError as err:
        say(f"note: static error not computed: {err}")
    half = (vrefh - vrefl) / 2
    print(f"lock_pos = {(v_lock - vstar_bias)/half:.4f}")
    try:
        print(f"relock_err_ps = {pdmodel.relock(p, v_lock, droop)*1e12:.3f}")
    except ValueError as err:
        say(f"note: relock not computed: {err}")
    onoise = stage_noise(c, v_lock, band)
    slew = c.vdd / 2 / (seen[band] / 16)
    sigma_stage = math.sqrt(2) * onoise / slew
    try:
        rj = pdmodel.rj_estimate(sigma_stage, 16, loopfig.CR_FARAD, c.temp + 273.15, B, A,
                                 abs(curve.slope(v_lock)))
        say(f"note: random jitter is an ESTIMATE from .noise on one stage and the sampler's kT/C, not a "
            f"simulation of noise: line {rj['line_s']*1e12:.3f} ps, sampler {rj['sampler_s']*1e12:.3f} ps rms")
        print(f"rj_ps = {rj['total_s']*1e12:.4f}")
    except ValueError as err:
        say(f"note: random jitter estimate not computed: {err}")
    return m


# ---- the loop bench ----------------------------------------------------------------------------

def loop_bench(c, m, say):
    """The whole transistor deck: preset band and VCTRL with a phase error of at least 150 ps, run until
    settled; then a reference phase step of Tp/16 and a VCTRL kick."""
    p, band = m["p"], m["band"]
    tp = c.tp
    k_dl = max(abs(float(m["curve"].slope(m["v_lock"]))), 1e-9)
    v0 = m["v_lock"] - 170e-12 / k_dl           # line too slow by about 170 ps: VCTRL must rise
    lo, hi = m["curve_v"]
    v0 = min(max(v0, lo + 0.005), hi - 0.005)
    n_lock, n_obs = 56, 22
    k_step = n_lock                             # cycle whose edges straddle the phase step
    k_kick = n_lock + n_obs                     # cycle at which the kick lands
    n_tot = n_lock + 2 * n_obs + 2
    d_step = tp / 16
    # reference edges (rising CLK_IN) with the phase step after edge k_step + 1 counted from the first launch
    t_first = 0.6e-9
    rises = [t_first + n * tp for n in range(n_tot + 4)]
    pwl = loopfig.clock_pwl(rises, tp, c.vdd, step_after=k_step + 3, step=d_step)
    t_kick = t_first + (k_kick + 2.5) * tp
    body = f"""VDD VDD 0 {c.vdd}
VCK CKS 0 PWL({pwl})
RCK CKS CLK_IN 50
VRST RS 0 PWL(0 0 0.3n 0 0.35n {c.vdd})
RRST RS RST_N 1k
VEN ENS 0 {c.vdd}
REN ENS EN 1k
VZ ZS 0 0
RSTB ZS STBY 1k
RPRE ZS PRE 1k
RSH ENS SHARE_EN 1k
{band_sources(c, band)}
XDUT CLK_IN RST_N EN STBY SHARE_EN PRE B0 B1 B2 B3 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 D4 D7 D8 D9 HI LO CLK_LOGIC VCTRL VDD 0 moltap
""" + "\n".join(f"XL{n}{k} L{n}{k} TAP{n} VDD 0 sg13g2_inv_1" for n in range(1, 9) for k in "ABCD") + f"""
* the kick: a 40 fF capacitor from a stepped bench source onto VCTRL
VK KS 0 PWL(0 0 {t_kick:.6e} 0 {t_kick+60e-12:.6e} {c.vdd})
RK KS KN 50
CK KN VCTRL 40f
.ic v(vctrl)={v0} v(xdut.xcs.xcc.1)={v0} v(xdut.va)={c.vdd} v(xdut.xcs.xcra.1)={c.vdd} v(xdut.vb)={c.vdd} v(xdut.xcs.xcrb.1)={c.vdd}
.control
set numdgt=12
tran 10p {t_first + (n_tot + 2) * tp:.6e} 0 20p uic
wrdata loop.txt v(xdut.tap0) v(tap8) v(vctrl) i(vdd) v(clk_in)
.endc"""
    run_deck(c, "loop", body)
    t, w = measure.read_wrdata(c.dir / "loop.txt", ["tap0", "tap8", "vctrl", "idd", "clk"])
    # leave out six start-up TAP0 edges: the preset moves before the first launch, so the first
    # TAP8 edges can fall outside the pairing window while the loop pulls in
    res = loopfig.loop_errors(t, w["tap0"], w["tap8"], tp, skip=6)
    e, ph = res["e"], res["phase"]
    if len(e) < k_step + 2 * n_obs - 4:
        raise BenchError(f"loop: {len(e)} cycles measured, need {k_step + 2 * n_obs - 4}")
    # the cycle that holds the phase step, found in the run itself near where it was placed
    lo_s, hi_s = max(k_step - 8, 2), min(k_step + 8, len(e) - n_obs)
    de = e[lo_s:hi_s] - e[lo_s - 2:hi_s - 2]
    k_step = lo_s + int(np.argmin(de))
    n_stop = k_step                            # lock is judged on the cycles before the step
    lf = measure.lock_figures(e[:n_stop], ph[:n_stop], slip=res["slip"])
    say(f"note: loop run: band {band}, VCTRL preset {v0:.4f} V, first error {e[0]*1e12:.1f} ps; "
        f"settled from cycle {lf['settle_cycle']}")
    v_launch = np.interp(res["t0"], t, w["vctrl"])
    for n in range(len(e)):
        say(f"note: cycle {n:3d} {ph[n]} e {e[n]*1e12:9.2f} ps VCTRL at launch {v_launch[n]:.4f} V")
    t_a = res["t0"][n_stop - 16]
    t_b = res["t0"][n_stop - 1]
    print(f"locked = {int(lf['locked'])}")
    print(f"tap8_err_ps = {lf['tap8_err_ps']:.3f}")
    print(f"dj_pp_ps = {lf['dj_pp_ps']:.3f}")
    print(f"split_ps = {lf['split_ps']:.3f}")
    print(f"power_mw = {measure.mean_power_mw(t, w['idd'], c.vdd, t_a, t_b):.4f}")
    # model against transistors: phase step (the step cycle skipped) and kick (dv as measured)
    if p is None:
        say("note: no model at this corner, so no agreement figure")
        return t, w, res
    v_lock_tran = pdmodel.lock_point(p)
    dv = loopfig.kick_size(t, w["vctrl"], t_kick)
    # the cycle that first sees the kick
    after = np.flatnonzero(res["t0"] > t_kick)
    if after.size == 0 or after[0] + n_obs - 2 > len(e):
        raise BenchError("loop: the run ends before the kick's response")
    k_kick = int(after[0])
    say(f"note: phase step in cycle {k_step}, kick first seen by cycle {k_kick} ({dv*1e3:.2f} mV)")
    agree = []
    for kind, k0 in (("step", k_step), ("kick", k_kick)):
        seg = slice(k0 - 2, k0 + n_obs - 2)
        e_t, ph_t = e[seg], ph[seg]
        if kind == "step":
            run = pdmodel.simulate(p, v_lock_tran, n_obs, phase_step=(2, d_step))
            skip = 3
        else:
            run = pdmodel.simulate(p, v_lock_tran, n_obs, kick=(2, dv))
            skip = 2
        e_m = run.e + (np.mean(e_t[:2]) - np.mean(run.e[:2]))
        a = measure.agree_pct(e_t, e_m, ph_t, skip=skip, n=min(20, n_obs - skip))
        say(f"note: agreement on the {kind}: {a:.2f} % (model against transistors, per phase, e - e_final)")
        agree.append(a)
    print(f"agree_pct = {max(agree):.3f}")
    return t, w, res


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "loop"):
        print(__doc__)
        return 2
    c = Corner()
    say = print
    try:
        m = model_bench(c, say)
        if argv[1] == "loop":
            t, w, res = loop_bench(c, m, say)
            if os.environ.get("MOLTAP_PLOT"):
                loopfig.plot_lock(t, w, res, c, Path(os.environ["MOLTAP_PLOT"]))
    except (BenchError, measure.MeasureError, ValueError) as err:
        print(f"moltap_bench: FAILED: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

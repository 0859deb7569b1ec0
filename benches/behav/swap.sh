#!/usr/bin/env bash
# swap.sh: build and run the moltap closed loop (loop_behav.sp) with a chosen set of leaf blocks
# as behavioural views and the rest as transistor blocks, then print the per-cycle last-tap
# error e[n] = t(TAP8 edge n) - t(TAP0 edge n+1) and whether the loop settled: per phase
# |e[n] - e[n-2]| < 2 ps and |e| < 50 ps over the last 16 cycles, no slip (model/measure.py,
# lock_figures).
#
# usage: swap.sh -s SRC -o RUNDIR [-b "BLOCK ..."] [-v VC0] [-t TSTOP_NS] [-n]
#        swap.sh -a RUNDIR      (measure a finished run again, without simulating)
#   -s SRC     folder with the transistor leaf blocks (blocks.sp), dl_line.spice, moltap.spice,
#              wires_dl_line.spice, wires_moltap.spice and the corner header hdr_tt.sp (the kit's
#              model sections, .temp, .param vdd and the .include of the kit's standard cells)
#   -o RUNDIR  new folder for the deck, its log and its waveforms
#   -b BLOCKS  blocks to take as behavioural views (default: all eleven); the rest are transistors
#   -v VC0     VCTRL preset at the start (default 0.575 V: where band 1 gives a line delay of
#              Tp = 2.5 ns at tt in steady state, chain_stage.sp; see the bring-up note)
#   -t TSTOP   simulated time in ns (default 100)
#   -n         build the folder only, do not run
#   -a RUNDIR  measure the waveforms of a finished run folder again
# Exit: 0 settled, 3 ran but not settled, 1 a failure (missing file or block, simulator error,
# no waveform, a run shorter than asked, VCTRL not starting at its preset, an edge train that
# cannot be measured): a failure is never a pass.
set -euo pipefail
[ -n "${PDK_ROOT:-}" ] || { echo "swap.sh: PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2" >&2; exit 1; }
HERE=$(cd "$(dirname "$0")" && pwd)
REPO=$(cd "$HERE/../.." && pwd)
ALL="ref_buf dl_stage tap_buf tap_split pd_amp div2 phase_gen cs_filter bias vwin lockdet"
SRC="" RUN="" BEH="$ALL" VC0=0.575 TSTOP=100 BUILD_ONLY=0 AGAIN=""
while getopts "s:o:b:v:t:na:" opt; do
  case $opt in
    s) SRC=$OPTARG ;; o) RUN=$OPTARG ;; b) BEH=$OPTARG ;; v) VC0=$OPTARG ;; t) TSTOP=$OPTARG ;;
    n) BUILD_ONLY=1 ;; a) AGAIN=$OPTARG ;; *) echo "swap.sh: bad option" >&2; exit 1 ;;
  esac
done
measure() {
  cd "$1"
  local tstop
  tstop=$(sed -n 's/^tran 5p \([0-9.]*\)n 0 10p$/\1/p' loop_behav.sp)
  [ -n "$tstop" ] || { echo "swap.sh: no tran line in $1/loop_behav.sp" >&2; exit 1; }
  if grep -qiE "^error|fatal|timestep too small|simulation interrupted" ngspice.log; then
    grep -iE "^error|fatal|too small|interrupted" ngspice.log | head -5 >&2
    echo "swap.sh: simulation failed" >&2; exit 1
  fi
  [ -s loop.txt ] || { echo "swap.sh: no waveform written" >&2; exit 1; }
  local ns
  ns=$(grep -ci "singular matrix" ngspice.log || true)
  [ "$ns" = 0 ] || echo "note: $ns 'singular matrix' warnings in ngspice.log (operating-point search; the run went on)"
  local vc0
  vc0=$(sed -n 's/^\.param vc0=\([0-9.]*\)$/\1/p' loop_behav.sp)
  [ -n "$vc0" ] || { echo "swap.sh: no .param vc0 in $1/loop_behav.sp" >&2; exit 1; }
  python3 - "$REPO" "$tstop" "$vc0" <<'PY'
import sys
sys.path.insert(0, sys.argv[1])
import numpy as np
from model import measure as m
names = ["tap0", "tap8", "vctrl", "va", "vb", "ra", "rb", "trka", "trkb", "shra", "shrb",
         "launch", "q", "clkin", "hi", "lo", "d8"]
tp = 2.5e-9
try:
    t, d = m.read_wrdata("loop.txt", names)
    if t[-1] < 0.999 * float(sys.argv[2]) * 1e-9:
        raise m.MeasureError(f"waveform ends at {t[-1]*1e9:.3f} ns, the deck asked for {sys.argv[2]} ns")
    if abs(d["vctrl"][0] - float(sys.argv[3])) > 1e-3:
        # ngspice drops .ic when its operating point falls back to a transient one
        raise m.MeasureError(f"VCTRL starts at {d['vctrl'][0]:.4f} V, not at the preset "
                             f"{sys.argv[3]} V: the operating point did not converge")
    t0, d0 = m.crossings(t, d["tap0"], 0.6, "both", hyst=0.1)
    t8, d8 = m.crossings(t, d["tap8"], 0.6, "both", hyst=0.1)
    ee = m.edge_errors(t0, d0, t8, d8, tp)
    fig = m.lock_figures(ee.e, ee.phase, n_last=16, settle_s=2e-12, bound_s=50e-12, slip=ee.slip)
except m.MeasureError as err:
    print("swap.sh: cannot measure:", err); sys.exit(1)
e = ee.e
print(" n ph  t(TAP0 n)/ns    e/ps   e[n]-e[n-2]/ps  VCTRL(TAP0 n+1)/V  held VA|VB/V")
for n in range(e.size):
    amp = "va" if ee.phase[n] == "A" else "vb"
    step = (e[n] - e[n - 2]) * 1e12 if n >= 2 else float("nan")
    tn1 = t0[n + 1]
    # held level: the sampling amp's output just before its share pulse starts
    shr = m.crossings(t, d["shra" if ee.phase[n] == "A" else "shrb"], 0.6, "rise")
    shr = shr[shr > tn1]
    held = np.interp(shr[0] - 20e-12, t, d[amp]) if shr.size else float("nan")
    print(f"{n:2d}  {ee.phase[n]}  {t0[n]*1e9:10.3f}  {e[n]*1e12:8.1f}  {step:10.2f}  {np.interp(tn1, t, d['vctrl']):12.4f}  {held:10.3f}")
w = slice(e.size - 16, e.size)
ew, pw = e[w], ee.phase[w]
step = np.abs(e[2:] - e[:-2])[-16:]
for ph in "AB":
    sel = pw == ph
    print(f"last 16 cycles, phase {ph}: mean e = {np.mean(ew[sel])*1e12:.1f} ps, "
          f"max |e| = {np.max(np.abs(ew[sel]))*1e12:.1f} ps, "
          f"max |e[n]-e[n-2]| = {np.max(step[sel])*1e12:.2f} ps")
print(f"VCTRL at the end: {d['vctrl'][-1]:.4f} V; slip: {ee.slip} {list(ee.reasons)}")
print("figures:", {k: (round(v, 2) if isinstance(v, float) else v) for k, v in fig.items()})
print("settled:", "yes" if fig["locked"] else "no")
sys.exit(0 if fig["locked"] else 3)
PY
}
if [ -n "$AGAIN" ]; then measure "$AGAIN"; exit 0; fi
[ -n "$SRC" ] && [ -n "$RUN" ] || { echo "swap.sh: -s SRC and -o RUNDIR are required" >&2; exit 1; }
for f in blocks.sp dl_line.spice moltap.spice wires_dl_line.spice wires_moltap.spice hdr_tt.sp; do
  [ -f "$SRC/$f" ] || { echo "swap.sh: missing $SRC/$f" >&2; exit 1; }
done
for b in $BEH; do
  case " $ALL " in *" $b "*) ;; *) echo "swap.sh: unknown block '$b'" >&2; exit 1 ;; esac
done
grep -q "sg13g2_stdcell.spice" "$SRC/hdr_tt.sp" \
  || { echo "swap.sh: $SRC/hdr_tt.sp does not include the kit's standard cells" >&2; exit 1; }
[ -e "$RUN" ] && { echo "swap.sh: $RUN exists; give a new folder" >&2; exit 1; }
mkdir -p "$RUN"
cp "$SRC"/dl_line.spice "$SRC"/moltap.spice "$SRC"/wires_dl_line.spice "$SRC"/wires_moltap.spice "$SRC"/hdr_tt.sp "$RUN"/
# leaves.sp: one subcircuit a block, behavioural or transistor
{
  echo "* leaves.sp, written by swap.sh: behavioural = $BEH"
  for b in $ALL; do
    if [ -n "$(echo " $BEH " | grep -- " $b ")" ]; then
      [ -f "$REPO/spice/behav/$b.spice" ] || { echo "swap.sh: missing spice/behav/$b.spice" >&2; exit 1; }
      echo "* ---- $b: behavioural view"; cat "$REPO/spice/behav/$b.spice"
    else
      n=$(grep -ci "^\.subckt $b " "$SRC/blocks.sp" || true)
      [ "$n" = 1 ] || { echo "swap.sh: $b found $n times in $SRC/blocks.sp" >&2; exit 1; }
      echo "* ---- $b: transistor block"
      awk -v b="$b" 'tolower($1)==".subckt" && tolower($2)==b {on=1} on {print} on && tolower($1)==".ends" {on=0}' "$SRC/blocks.sp"
    fi
  done
} > "$RUN/leaves.sp"
sed -e "s/^\.param vc0=.*/.param vc0=$VC0/" -e "s/^tran 5p 100n 0 10p/tran 5p ${TSTOP}n 0 10p/" \
  "$HERE/loop_behav.sp" > "$RUN/loop_behav.sp"
grep -q "^\.param vc0=$VC0\$" "$RUN/loop_behav.sp" && grep -q "^tran 5p ${TSTOP}n 0 10p" "$RUN/loop_behav.sp" \
  || { echo "swap.sh: could not set vc0 or tstop in the deck" >&2; exit 1; }
# the transistor cs_filter's CCTRL is a cap_cmim with an inner node behind 55 mOhm: preset it too
if [ -z "$(echo " $BEH " | grep -- " cs_filter ")" ]; then
  sed -i '/^\.ic v(VCTRL)={vc0}$/a .ic v(xdut.xcs.xcc.1)={vc0}' "$RUN/loop_behav.sp"
  grep -q '^\.ic v(xdut\.xcs\.xcc\.1)={vc0}$' "$RUN/loop_behav.sp" \
    || { echo "swap.sh: could not preset the inner node of CCTRL" >&2; exit 1; }
fi
cat > "$RUN/.spiceinit" <<INIT
set num_threads=1
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
INIT
echo "deck: $RUN/loop_behav.sp  behavioural: $BEH  vc0=$VC0 V  tstop=${TSTOP} ns"
[ "$BUILD_ONLY" = 1 ] && exit 0
cd "$RUN"
export PDK=ihp-sg13g2
start=$(date +%s)
set +e
ngspice -b loop_behav.sp > ngspice.log 2>&1
rc=$?
set -e
echo "ngspice exit $rc, $(( $(date +%s) - start )) s"
[ $rc = 0 ] || { tail -5 ngspice.log >&2; echo "swap.sh: ngspice exit $rc" >&2; exit 1; }
measure .

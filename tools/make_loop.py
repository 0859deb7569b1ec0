"""make loop: the closed loop at tt"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "signoff" / "make_loop"
PLOT = ROOT / "doc" / "lock_transient_tt.png"
FIGURES = ("locked", "tap8_err_ps", "dj_pp_ps")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def figures(text):
    """The bench's 'name = number' lines; a garbled number fails."""
    out = {}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ValueError(f"garbled figure line: {line.strip()!r}") from None
    return out


def summary(runs):
    """One line from {MHz: figures}: locked or not, last-tap error and ripple at each frequency."""
    parts = []
    for mhz in sorted(runs, reverse=True):
        f = runs[mhz]
        missing = [k for k in FIGURES if k not in f]
        if missing:
            raise ValueError(f"the {mhz} MHz run printed no {', '.join(missing)}")
        state = "locked" if f["locked"] >= 1 else "NOT locked"
        parts.append(f"{mhz} MHz {state}, last tap {f['tap8_err_ps']:.1f} ps from the reference edge, "
                     f"ripple {f['dj_pp_ps']:.1f} ps p-p")
    return "make loop: " + "; ".join(parts) + " (schematic, tt)"


def follow(logs, shown):
    """Print each run's new 'stage:' lines."""
    for log in sorted(OUT.glob("spec/loop/*/command.log")):
        lines = log.read_text(errors="replace").splitlines()
        for line in lines[shown.get(log, 0):]:
            if line.startswith("stage:"):
                print(f"make loop: {line[len('stage:'):].strip()}", flush=True)
        shown[log] = len(lines)
        logs.add(log)


def main():
    if not os.environ.get("PDK_ROOT"):
        print("make loop: PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2", file=sys.stderr)
        return 1
    print("make loop: the transistor loop at tt, 400 MHz and 200 MHz side by side on two cores "
          "(about 12 minutes); each stage is named as it starts", flush=True)
    env = dict(os.environ, MOLTAP_PLOT=str(PLOT))
    with open(ROOT / "build" / "make_loop.log", "w") as log:
        proc = subprocess.Popen(["signoff", "sim", "-j", "2", "--out", str(OUT), "signoff/moltap.toml",
                                 "loop", "--corner", "tt"], cwd=ROOT, env=env, stdout=log,
                                stderr=subprocess.STDOUT)
        logs, shown = set(), {}
        while proc.poll() is None:
            time.sleep(2)
            follow(logs, shown)
        follow(logs, shown)
    runs = {}
    for log in logs:
        mhz = 200 if "fref_mhz_200" in log.parent.name else 400
        runs[mhz] = figures(log.read_text(errors="replace"))
    try:
        if set(runs) != {400, 200}:
            raise ValueError(f"expected runs at 400 and 200 MHz, found {sorted(runs)} (see build/make_loop.log)")
        print(summary(runs))
    except ValueError as err:
        print(f"make loop: FAILED: {err}", file=sys.stderr)
        return 1
    print(f"make loop: lock transients in {PLOT.relative_to(ROOT)} and "
          f"{PLOT.with_name(PLOT.stem + '_200mhz.png').relative_to(ROOT)}; rows and figures in "
          f"{OUT.relative_to(ROOT)}/spec/table.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())

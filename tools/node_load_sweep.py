"""Band 0's margin: rows against added capacitance on every line node"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SKIP = {".git", "build"}


def copy_tree(target):
    """A copy of the project's sources, without its build folder."""
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for item in ROOT.iterdir():
        if item.name in SKIP:
            continue
        if item.is_dir():
            shutil.copytree(item, target / item.name)
        else:
            shutil.copy2(item, target / item.name)


def figures(log):
    """{name: value} from the 'name = number' lines of a bench's command.log; a line that looks like a
    figure but does not parse fails, and so does a log with no figure."""
    out = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        m = re.match(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ValueError(f"{log}: unparsed figure line {line!r}") from None
    if not out:
        raise ValueError(f"{log}: no figure")
    return out


def chosen_band(log):
    """(band, delay at VSTAR in ns) from the model bench's note on the band that its rule chose."""
    for line in Path(log).read_text(errors="replace").splitlines():
        m = re.match(r"^note: band (\d+): line delay (\S+) ns at VSTAR", line)
        if m:
            return int(m.group(1)), float(m.group(2))
    raise ValueError(f"{log}: no note of the chosen band")


def one_point(added, corner, benches, out):
    tree = out / f"add_{added:g}"
    copy_tree(tree)
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    steps = [[sys.executable, "tools/wire_files.py", "--root", str(tree), "--extra-node-ff", str(added)],
             ["bash", "tools/netlist_cells.sh"]]
    for bench in benches:
        name, _, at = bench.partition(":")
        steps.append(["signoff", "sim", "--out", f"build/sweep_{name}", "signoff/moltap.toml", name,
                      "--corner", corner, "--samples", "0"] + (["--at", at] if at else []))
    for step in steps:
        done = subprocess.run(step, cwd=tree, env=env, capture_output=True, text=True)
        with (tree / "sweep.log").open("a") as log:
            log.write(done.stdout + done.stderr)
        if done.returncode != 0 and step[0] != "signoff":
            raise RuntimeError(f"{added} fF: {' '.join(step)} failed, see {tree / 'sweep.log'}")
    runs = {}
    for log in sorted(tree.glob("build/sweep_*/spec/*/*/command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        runs[f"{bench} {corner}"] = (figures(log), chosen_band(log))
    missing = [b for b in benches if not any(name.startswith(b.partition(":")[0] + " ") for name in runs)]
    if missing:
        raise RuntimeError(f"{added} fF: no run of {', '.join(missing)}, see {tree / 'sweep.log'}")
    print(f"node_load_sweep: {added:g} fF done ({', '.join(sorted(runs))})", flush=True)
    return added, runs


def main(argv):
    parser = argparse.ArgumentParser(description="run benches at one corner with capacitance added on every line node")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--added", type=float, nargs="+", default=[0.0, 1.0, 2.0, 3.0], help="fF on every node")
    parser.add_argument("--bench", nargs="+", default=["model:temp=105", "loop:fref_mhz=400"],
                        help="BENCH or BENCH:NAME=VALUE (one signoff --at setting)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "node_sweep")
    parser.add_argument("-j", type=int, default=4, help="points run at once")
    args = parser.parse_args(argv[1:])
    if not os.environ.get("PDK_ROOT"):
        print("node_load_sweep: FAILED: PDK_ROOT is not set", file=sys.stderr)
        return 2
    print(f"node_load_sweep: {args.bench} at {args.corner} with {args.added} fF added on every line node")
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(lambda a: one_point(a, args.corner, args.bench, args.out), args.added))
    print("| added (fF) | run | band | delay at VSTAR (ns) | lock_pos | relock_err_ps | tap8_err_ps | locked |")
    print("|---|---|---|---|---|---|---|---|")
    for added, runs in results:
        for name, (values, (band, delay)) in sorted(runs.items()):
            cells = [f"{values[key]:.3f}" if key in values else "-" for key in ("lock_pos", "relock_err_ps",
                                                                              "tap8_err_ps", "locked")]
            print(f"| {added:g} | {name} | {band} | {delay:.4f} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Band 0's margin: rows against capacitance added on every node of the extracted line

Each point runs the benches on a copy of the tree whose decks carry one capacitor from every node of
each dl_line they hold (NP, N0..N9 and each stage's inner node M) to ground, by its hierarchical
name in the extracted line (x1/m is x1_m). The line itself comes from the layout as signoff extracts
it; the names are checked against `signoff extract` of the copy."""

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

# the extracted line's node nets: the outer nodes and each stage's inner node M
LINE_NODES = ["np"] + [f"n{i}" for i in range(10)] + ["xpa_m"] + [f"x{i}_m" for i in range(10)]


def copy_tree(target):
    """A copy of the project's sources and its drawn line (build/layout), without the rest of build."""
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
    layout = ROOT / "build" / "layout"
    if not (layout / "dl_line.mag").is_file():
        raise RuntimeError(f"no {layout / 'dl_line.mag'}: run make layout-build first")
    shutil.copytree(layout, target / "build" / "layout")


def line_paths(text):
    """Hierarchical paths of the dl_line instances in a deck's text: its own (X1 ... dl_line) and the
    one inside each moltap instance (XDUT ... moltap holds XDL)."""
    joined = re.sub(r"\n\+", " ", re.sub(r"\n\.include band_ports\.inc(?=\n\+)", "", text))
    paths = []
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0] in "xX" and words[-1] in ("dl_line", "moltap"):
            paths.append(words[0].lower() + (".xdl" if words[-1] == "moltap" else ""))
    return paths


def with_node_caps(text, added):
    """A deck's text with ADDED fF from every node of each of its lines to ground, before its
    .control section (the line bench cuts its decks there) or its .end."""
    if added == 0:
        return text
    caps = [f"CADD_{path.replace('.', '_')}_{node} {path}.{node} 0 {added:g}f"
            for path in line_paths(text) for node in LINE_NODES]
    if not caps:
        return text
    lines = text.splitlines()
    at = next((i for i, ln in enumerate(lines) if ln.lower().startswith((".control", ".end"))), len(lines))
    note = [f"* node_load_sweep: {added:g} fF on every node of each line"]
    return "\n".join(lines[:at] + note + caps + lines[at:]) + "\n"


def check_nodes(tree):
    """Refuse a copy whose extracted dl_line lacks one of LINE_NODES."""
    done = subprocess.run(["signoff", "extract", "signoff/moltap.toml", "dl_line"], cwd=tree,
                          capture_output=True, text=True)
    netlist = tree / "build" / "extracted" / "dl_line.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"signoff extract failed in {tree}: {(done.stdout + done.stderr).strip()[-300:]}")
    nets = set(re.findall(r"[\w.]+", netlist.read_text().lower()))
    missing = [node for node in LINE_NODES if node not in nets]
    if missing:
        raise RuntimeError(f"the extracted dl_line has no net {', '.join(missing)}")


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
    check_nodes(tree)
    for deck in sorted((tree / "benches").glob("*.sp")):
        deck.write_text(with_node_caps(deck.read_text(), added))
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    steps = [["bash", "tools/netlist_cells.sh"]]
    for bench in benches:
        name, _, at = bench.partition(":")
        steps.append(["signoff", "sim", "-j", "1", "--out", f"build/sweep_{name}", "signoff/moltap.toml", name,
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
    parser = argparse.ArgumentParser(description="run benches at one corner with capacitance added on every node "
                                                 "of the extracted line")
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

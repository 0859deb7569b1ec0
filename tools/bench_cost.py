"""CPU of each bench in a signoff run"""

import re
import sys
from collections import defaultdict
from pathlib import Path

USAGE = "usage: python3 tools/bench_cost.py RUN_FOLDER   (e.g. build/signoff/moltap)"
CPU_LINE = re.compile(r"^note: ngspice (\S+): (\S+) s of CPU\s*$")


def run_cpu(log_text):
    """Seconds of ngspice CPU in one run's command.log, and how many decks it ran."""
    total, decks = 0.0, 0
    for line in log_text.splitlines():
        if line.startswith("note: ngspice ") and line.rstrip().endswith("of CPU"):
            m = CPU_LINE.match(line)
            try:
                total += float(m.group(2))
            except (AttributeError, ValueError):
                raise ValueError(f"garbled CPU line: {line!r}") from None
            decks += 1
    return total, decks


def costs(folder):
    """{bench: (runs, decks, ngspice CPU seconds)} over every command.log below folder/spec."""
    logs = sorted(Path(folder).glob("spec/*/*/command.log"))
    if not logs:
        raise ValueError(f"no command.log below {folder}/spec")
    out = defaultdict(lambda: [0, 0, 0.0])
    for log in logs:
        seconds, decks = run_cpu(log.read_text(errors="replace"))
        row = out[log.parent.parent.name]
        row[0] += 1
        row[1] += decks
        row[2] += seconds
    return {k: tuple(v) for k, v in out.items()}


def main(argv):
    if len(argv) != 2:
        print(USAGE)
        return 2
    try:
        table = costs(argv[1])
    except (OSError, ValueError) as err:
        print(f"bench_cost: FAILED: {err}", file=sys.stderr)
        return 1
    print("| bench | runs | ngspice decks | ngspice CPU (core-minutes) |")
    print("|---|---|---|---|")
    for bench, (runs, decks, seconds) in sorted(table.items(), key=lambda kv: -kv[1][2]):
        print(f"| {bench} | {runs} | {decks} | {seconds / 60:.1f} |")
    print(f"| all | {sum(v[0] for v in table.values())} | {sum(v[1] for v in table.values())} | "
          f"{sum(v[2] for v in table.values()) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

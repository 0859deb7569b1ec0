#!/usr/bin/env python3
"""Reset bench runner"""

from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/moltap_sync.sv", "rtl/moltap_logic.sv", "tb/reset_tb.sv"]


def main() -> int:
    work = ROOT / "build" / "reset"
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_tb.vvp"
    print("reset: building with iverilog", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)]
                           + [str(ROOT / s) for s in SOURCES], capture_output=True, text=True)
    sys.stdout.write(build.stdout + build.stderr)
    if build.returncode != 0:
        print(f"reset: iverilog failed ({build.returncode})")
        return 1
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    sys.stdout.write(run.stdout + run.stderr)
    figures = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or len(figures) != 1:
        print(f"reset: vvp ended with {run.returncode} and {len(figures)} figure lines")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

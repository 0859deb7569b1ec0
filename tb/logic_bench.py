#!/usr/bin/env python3
"""Logic bench runner"""

from __future__ import annotations

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cocotb_tools.runner import get_results, get_runner  # noqa: E402

from model import linetable  # noqa: E402

TT_CASES = [
    "start_400mhz", "start_200mhz", "tp_at_band_edge", "period_sweep", "tp_in_search_gap", "out_of_range_short",
    "out_of_range_long", "start_at_3tp", "step_x3_unrequested", "recal_400_200_400",
    "warmup_hop_granted", "warmup_hop_refused", "trip_past_vrefh_no_grant", "trip_past_vrefl_no_grant",
    "trip_past_vrefh_late_grant", "trip_past_vrefl_late_grant", "trip_clears_early",
    "standby_clock_stop", "standby_near_vrefh",
    "standby_near_vrefl", "standby_by_register", "standby_pin_probe_early", "standby_pin_probe_late",
    "standby_register_probe_early", "standby_register_probe_late", "disable_and_enable",
    "reset_mid_search", "band_override",
]
SS_CASES = ["cold_start_ss_400mhz", "recal_after_oor_long_400mhz"]
SOURCES = ["rtl/moltap_sync.sv", "rtl/moltap_logic.sv"]


def run_group(corner: str, cases: list, work: Path) -> tuple:
    """Build the RTL with NB from the corner's line table and run the cases; returns results."""
    table_path = ROOT / "tests" / "cases" / f"line_table_{corner}.csv"
    table = linetable.load(table_path)
    print(f"logic: {len(cases)} cases on the {corner} line table ({table.bands} bands, NB = {table.nb})",
          flush=True)
    build = work / f"build_nb{table.nb}"
    results_json = work / f"results_{corner}.jsonl"
    results_json.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / s for s in SOURCES], hdl_toplevel="moltap_logic",
                 parameters={"NB": table.nb}, build_dir=build, timescale=("1ps", "1ps"),
                 always=True)
    xml = runner.test(test_module="test_logic", hdl_toplevel="moltap_logic", testcase=cases,
                      build_dir=build, test_dir=work, results_xml=f"results_{corner}.xml",
                      extra_env={"MOLTAP_TABLE": str(table_path), "MOLTAP_RESULTS": str(results_json),
                                 "PYTHONPATH": os.pathsep.join([str(ROOT / "tb"), str(ROOT)])},
                      seed=1)
    total, crashed = get_results(Path(xml))
    rows = [json.loads(line) for line in results_json.read_text().splitlines()] if results_json.exists() else []
    return total, crashed, rows


def main() -> int:
    work = ROOT / "build" / "logic"
    work.mkdir(parents=True, exist_ok=True)
    rows, broken = [], []
    for corner, cases in (("tt", TT_CASES), ("ss", SS_CASES)):
        try:
            total, crashed, got = run_group(corner, cases, work)
        except Exception as err:  # a build or simulator failure is never a pass
            print(f"logic: the {corner} group did not run: {err}", flush=True)
            broken += cases
            continue
        rows += got
        done = {r["case"] for r in got}
        missing = [c for c in cases if c not in done]
        if crashed or missing or total != len(cases):
            print(f"logic: {corner} group: {crashed} cases crashed, no result from {missing}", flush=True)
            broken += missing
    # count failed checks; a case that crashed or gave no result counts once and fails the run
    failures = sum(len(r["failures"]) for r in rows) + len(broken)
    failed = [r["case"] for r in rows if r["failures"]] + broken
    print(f"failed cases: {', '.join(failed) if failed else 'none'}")
    print(f"failures = {failures}")
    print(f"cases = {len(rows) + len(broken)}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())

"""Tests of the bench cost table"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("bench_cost", ROOT / "tools" / "bench_cost.py")
bench_cost = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench_cost)


def write(folder, bench, run, text):
    log = folder / "spec" / bench / run / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_costs_add_up_per_bench(tmp_path):
    write(tmp_path, "line", "tt", "note: ngspice a.sp: 30.0 s of CPU\nrule: band 9\nnote: ngspice b.sp: 90.5 s of CPU\n")
    write(tmp_path, "line", "tt_sample_1", "note: ngspice a.sp: 60.0 s of CPU\n")
    write(tmp_path, "loop", "ss", "note: ngspice loop.sp: 6.0 s of CPU\n")
    got = bench_cost.costs(tmp_path)
    assert got["line"] == (2, 3, 180.5)
    assert got["loop"] == (1, 1, 6.0)


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(ValueError, match="no command.log"):
        bench_cost.costs(tmp_path)
    write(tmp_path, "line", "tt", "note: ngspice a.sp: lots s of CPU\n")
    with pytest.raises(ValueError, match="garbled"):
        bench_cost.costs(tmp_path)

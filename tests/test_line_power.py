"""Tests of tools/line_power.py that need no simulator"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "line_power.py"


def run(env, *args):
    return subprocess.run([sys.executable, str(TOOL), *args], env=env, capture_output=True, text=True)


def test_fails_without_pdk_root(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    proc = run(env, "--corner", "tt", "--band", "63", "--out", str(tmp_path))
    assert proc.returncode == 1
    assert "PDK_ROOT is not set" in proc.stderr


def test_refuses_an_unknown_corner(tmp_path):
    proc = run(dict(os.environ), "--corner", "nokit", "--band", "0", "--out", str(tmp_path))
    assert proc.returncode != 0

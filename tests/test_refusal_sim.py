"""The loop measurement on real ngspice runs: refused in the zero-current bias state."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNNER = os.path.join(ROOT, "benches", "blocks", "run")


def simulate_and_measure(case):
    deck = os.path.join(ROOT, "tests", "cases", case + ".sp")
    subprocess.run([RUNNER, deck, "tt"], cwd=ROOT, check=True, capture_output=True, text=True)
    folder = os.path.join(ROOT, "build", "blocks", case, "tt")
    return subprocess.run([sys.executable, "-m", "revrail.loop", "--dir", folder],
                          cwd=ROOT, capture_output=True, text=True)


def test_dead_bias_is_refused():
    result = simulate_and_measure("loop_dead_bias")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
    assert "refused" in result.stdout


def test_live_bias_is_measured():
    result = simulate_and_measure("loop_live_bias")
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert 45 < float(values["pm_deg"]) < 120
    assert 1e6 < float(values["ugf_hz"]) < 5e6

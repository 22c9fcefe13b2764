"""The sequencer in ngspice through d_cosim: the smoke deck"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "sequencer" / "sequencer_cosim.so"
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"

# The start is a dark one. comp rises 14.5 counts into the zero de-integration and 114.5 counts into the
# conversion's, so with the synchroniser latency of 2 counts N0 = 17, N1 = 117 and the code is 100.
EXPECTED = {
    "busy_wait": 1,
    "n0": 17,
    "n1": 117,
    "code": 100,
    "valid": 1,
    "over": 0,
    "under": 0,
    "zero_bad": 0,
    "n0_dark": 1,
    "busy": 0,
}


def run_deck():
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", str(DECK.relative_to(ROOT))],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=300,
    )
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    return result, values


def test_cosim_smoke():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing, build it with make -f mk/logic.mk {LIBRARY.relative_to(ROOT)}"
    result, values = run_deck()
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "d_cosim failed" not in result.stdout + result.stderr

    # Digital levels come back through dac_bridge as 0 or 1 V, so every figure must be an exact integer.
    for name, want in EXPECTED.items():
        assert name in values, f"{name} not printed\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
        got = float(values[name])
        assert got == want, f"{name} = {got}, expected {want}"


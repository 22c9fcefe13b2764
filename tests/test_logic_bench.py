"""Logic bench runner: reading its figures, and one run on the clean tree"""

import os
import subprocess
import sys

import pytest

from measure import logic_bench
from measure.logic_bench import ROOT, logic_figures, read_count, run_case

CLEAN = {
    "logic": "checks = 500\nfailures = 0\n",
    "zero_bad": "checks = 40\nfailures = 0\n",
    "dark": "checks = 300\nfailures = 0\n",
    "reset": "start_unknowns = 36\nreset_unknowns = 0\nrelease_unknowns = 0\nreset_not_idle = 0\n",
}


def test_known_answer():
    outputs = dict(CLEAN, logic="FAIL a: code is 3, want 4 at 1.000 ms\nFAIL b: gap counts is 0, want 1 at 2.000 ms\n"
                   "checks = 500\nfailures = 2\n",
                   dark="FAIL c: n0_dark after the change back is 1, want 0 at 3.000 ms\nchecks = 300\nfailures = 1\n",
                   reset="start_unknowns = 36\nreset_unknowns = 3\nrelease_unknowns = 1\nreset_not_idle = 2\n")
    figures = logic_figures(outputs)
    assert figures == {"failures": 3, "checks": 840, "reset_unknowns": 3, "release_unknowns": 1, "reset_not_idle": 2}


@pytest.mark.parametrize("text", ["", "checks = 500\n", "failure = 0\nchecks = 500\n"])
def test_missing_failures(text):
    with pytest.raises(ValueError):
        logic_figures(dict(CLEAN, logic=text))


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = 1.5", "failures = -1", "failures = 0 0",
                                  "failures=0\nfailures = 0"])
def test_garbled_failures(line):
    with pytest.raises(ValueError):
        read_count(f"checks = 5\n{line}\n", "failures")


@pytest.mark.parametrize("name, text", [
    ("logic", "checks = 0\nfailures = 0\n"),
    ("zero_bad", "FAIL a: valid is 0, want 1 at 1.000 ms\nchecks = 40\nfailures = 0\n"),
    ("dark", ""),
    ("dark", "checks = 300\n"),
    ("reset", "start_unknowns = 0\nreset_unknowns = 0\nrelease_unknowns = 0\nreset_not_idle = 0\n"),
    ("reset", "start_unknowns = 36\nreset_unknowns = x\nrelease_unknowns = 0\nreset_not_idle = 0\n"),
    ("reset", "start_unknowns = 36\nreset_unknowns = 0\nrelease_unknowns = 0\n"),
    ("reset", "start_unknowns = 36\nreset_unknowns = 0\nrelease_unknowns = 0\nreset_not_idle = x\n"),
    ("reset", "start_unknowns = 36\nreset_unknowns = 0\nrelease_unknowns = 0\nreset_not_idle = -1\n"),
    ("reset", "start_unknowns = 36\nreset_unknowns = 0\nrelease_unknowns = 0\nreset_not_idle = 0\n" * 2),
])
def test_inconsistent_output(name, text):
    with pytest.raises(ValueError):
        logic_figures(dict(CLEAN, **{name: text}))


def test_compile_error(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(RuntimeError, match="does not compile"):
        run_case(tmp_path, "broken", [str(broken)], [])


def test_time_out(tmp_path):
    endless = tmp_path / "endless.sv"
    endless.write_text("module endless; logic clk = 0; always #1 clk = !clk; endmodule\n")
    with pytest.raises(RuntimeError, match="did not finish"):
        run_case(tmp_path, "endless", [str(endless)], [], timeout=2)


def test_clean_tree(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.logic_bench"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=2 * logic_bench.TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    names = ("failures", "reset_unknowns", "release_unknowns", "reset_not_idle")
    figures = {name: read_count(result.stdout, name) for name in names}
    assert figures == dict.fromkeys(names, 0), result.stderr

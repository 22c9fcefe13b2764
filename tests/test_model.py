"""Channel model: comparator edges on known lines of OUT, in Icarus"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# (value, time in ns) of every comp edge after the initial 0: up at the release kick, down on the 20 mV/us ramp
# 2 us later, up on the 40 mV/us steered ramp 1.5 us after it starts, down at reset
EDGES = [(1, 1000.0), (0, 3500.0), (1, 8000.0), (0, 9000.0)]


@pytest.mark.parametrize("delay_ns", [100.0, 0.0])
def test_comparator_edges(tmp_path, delay_ns):
    assert shutil.which("iverilog"), "Icarus Verilog is not installed"
    image = tmp_path / "edges.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), f"-Pmodel_edges_tb.TD={delay_ns * 1e-9:.3e}",
         "model/channel.sv", "tests/model_edges_tb.sv"],
        cwd=ROOT, check=True, timeout=120,
    )
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    edges = [line.split()[2:] for line in result.stdout.splitlines() if line.startswith("edge ")]
    assert f"edges = {len(EDGES) + 1}" in result.stdout, result.stdout
    assert edges[0] == ["0", "0.000000"], result.stdout
    for (value, time), (got_value, got_time) in zip(EDGES, edges[1:]):
        assert int(got_value) == value, result.stdout
        assert float(got_time) == pytest.approx(time + delay_ns, abs=1e-3), result.stdout

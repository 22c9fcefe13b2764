"""Channel model in Icarus: comparator edges on known lines of OUT, and the model bench's sweep"""

import shutil
import subprocess
from pathlib import Path

import pytest

from measure.model_bench import run_model

ROOT = Path(__file__).resolve().parent.parent

# (value, time in ns) of every comp edge after the initial 0: up at the release kick, down on the 20 mV/us ramp
# 2 us later, up on the 40 mV/us steered ramp 1.5 us after it starts, down at reset. A dark current takes part of
# the input's 1 nA and must flow only while the input is on, so it moves no edge.
EDGES = [(1, 1000.0), (0, 3500.0), (1, 8000.0), (0, 9000.0)]


@pytest.mark.parametrize("delay_ns, dark_a", [(100.0, 0.0), (0.0, 0.0), (100.0, 0.4e-9)])
def test_comparator_edges(tmp_path, delay_ns, dark_a):
    assert shutil.which("iverilog"), "Icarus Verilog is not installed"
    image = tmp_path / "edges.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), f"-Pmodel_edges_tb.TD={delay_ns * 1e-9:.3e}",
         f"-Pmodel_edges_tb.DARK={dark_a:.3e}", "model/channel.sv", "tests/model_edges_tb.sv"],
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


def test_model_bench_in_icarus(tmp_path):
    # ideal channel with a 0.3-count comparator delay: N0 is 15.3 counts rounded up, plus the latency of 2
    assert shutil.which("iverilog"), "Icarus Verilog is not installed"
    main, points = run_model(tmp_path, {"TD_A": 300e-9, "TD_B": 15e-6})
    assert main == {"model_code": 128, "model_n0": 18}
    assert len(points) == 256 * 16 + 1
    codes = [code for _, code, _ in points]
    assert codes == sorted(codes)
    assert (codes[0], codes[-1]) == (0, 255)

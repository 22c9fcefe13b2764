"""Channel model in Icarus: comparator edges on known lines of OUT, and the model bench's sweep"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from measure.model_bench import run_model

ROOT = Path(__file__).resolve().parent.parent

# (value, time in ns) of every comp edge after the initial 0: up at the release kick, down on the 20 mV/us ramp
# 3 us later, up on the 40 mV/us steered ramp 1 us after it starts, down at reset. A dark current takes part of
# the input's 1 nA and must flow only while the input is on, so it moves no edge.
EDGES = [(1, 1000.0), (0, 4000.0), (1, 7000.0), (0, 9000.0)]


def steered_at(time_ns):
    return [EDGES[0], EDGES[1], (1, time_ns), EDGES[3]]


# One parameter at a time and the edges it moves. The input leaves OUT at 1.82 V, 20 mV above vref, and 4 mV
# more or less there moves the steered crossing by 100 ns. 0.2 fC on 10 pF is 20 uV, and 4 mV on 50 fF.
#   A0 of 1000: SUM ends 20 uV below vref, so 10 pF gives 0.2 fC more to Cf, OUT lower
#   fu of 1/(2 pi 1 ns): SUM lags 20 mV/us by 1 ns, 20 uV above vref, so 10 pF keeps 0.2 fC, OUT higher
#   gm of 50 uS: 1 nA through reset lifts SUM by 20 uV until release, and 10 pF gives 0.2 fC back, OUT lower
#   0.2 fC onto SUM at input-off: OUT lower
#   0.4 nA lost in the sink: 32 mV/us steered, 40 mV in 1.25 us
#   0.2 nA from the switches in every phase: 24 mV/us down, to 1.8 V, and 36 mV/us up
#   0.2 nA from the sink at the dump: the same until it steers, then 40 mV/us up
CASES = [
    ({"TD": 100e-9}, EDGES),
    ({"TD": 0.0}, EDGES),
    ({"TD": 100e-9, "DARK": 0.4e-9}, EDGES),
    ({"A0": 1e3}, steered_at(7100.0)),
    ({"FU": 1 / (2 * math.pi * 1e-9)}, steered_at(6900.0)),
    ({"GM": 50e-6}, steered_at(7100.0)),
    ({"QINPUT_OFF": 0.2e-15}, steered_at(7100.0)),
    ({"ILOST": 0.4e-9}, steered_at(7250.0)),
    ({"ILEAK": 0.2e-9}, [(1, 1000.0), (0, 3500.0), (1, 6000.0 + 60 / 36 * 1000), (0, 9000.0)]),
    ({"IDUMP": 0.2e-9}, [(1, 1000.0), (0, 3500.0), (1, 7500.0), (0, 9000.0)]),
]


@pytest.mark.parametrize("overrides, expected", CASES, ids=[",".join(f"{name}={value:g}" for name, value in case[0].items()) for case in CASES])
def test_comparator_edges(tmp_path, overrides, expected):
    assert shutil.which("iverilog"), "Icarus Verilog is not installed"
    image = tmp_path / "edges.vvp"
    parameters = [f"-Pmodel_edges_tb.{name}={value:.12e}" for name, value in overrides.items()]
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *parameters, "model/channel.sv", "tests/model_edges_tb.sv"],
        cwd=ROOT, check=True, timeout=120,
    )
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    delay_ns = overrides.get("TD", 100e-9) * 1e9
    edges = [line.split()[2:] for line in result.stdout.splitlines() if line.startswith("edge ")]
    assert f"edges = {len(expected) + 1}" in result.stdout, result.stdout
    assert edges[0] == ["0", "0.000000"], result.stdout
    for (value, time), (got_value, got_time) in zip(expected, edges[1:]):
        assert int(got_value) == value, result.stdout
        assert float(got_time) == pytest.approx(time + delay_ns, abs=1e-3), result.stdout


def test_model_bench_in_icarus(tmp_path):
    # Ideal channel with a 0.3-count comparator delay: N0 is 15.3 counts rounded up, plus the latency of 2, and
    # 15.9 counts in range B. A0 of 1e6 alone moves the fractions: 10 pF x 0.512 V / 1e6 is 0.0256 of a 200 aC
    # count in range A, and 10 pF x 0.9354 V / 1e6 is 0.0187 of a 500 aC count in range B.
    assert shutil.which("iverilog"), "Icarus Verilog is not installed"
    main, points = run_model(tmp_path, {"TD_A": 300e-9, "TD_B": 15e-6})
    assert {name: main[name] for name in ("model_code", "model_n0", "model_code_b", "model_n0_b")} == {
        "model_code": 128, "model_n0": 18, "model_code_b": 244, "model_n0_b": 18,
    }
    assert main["model_frac"] == pytest.approx(-0.0256, abs=2e-6)
    assert main["model_frac_b"] == pytest.approx(-10e-12 * 9.5e-12 * 256 * 50e-6 / 130e-15 / 1e6 / 500e-18, abs=2e-6)
    assert len(points) == 256 * 16 + 1
    codes = [code for _, code, _ in points]
    assert codes == sorted(codes)
    assert (codes[0], codes[-1]) == (0, 255)

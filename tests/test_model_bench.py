"""Model bench: block figures to model parameters, and the logs it reads"""

import pytest

from measure.figures import read_figures
from measure.model_bench import BLOCKS, agreement, main, model_parameters, read_model_log


def block_figures(**changes):
    """Figures of every block deck as the model bench reads them, with some replaced"""
    figures = {
        "switches": {"q_kick_fc": 0.5, "q_input_off_fc": -0.002, "vos_ota_mv": 0.03},
        "switches_off": {"i_sum_zero_fa": -0.3},
        "sink_dc": {"i_lost_fa": -3.0, "i_sum_dump_fa": 0.4, "rout_ohm": 4e14},
        "comparator": {"offset_mv": 0.05, "delay_a_ns": 300.0, "logic_ns": 5.0, "delay_b_us": 0.66},
        "loop": {"a0_db": 120.0, "gm_us": 116.0},
        "loop_a": {"fu_hz": 1.8e8},
        "loop_b": {"fu_hz": 9.6e7},
        "cap_bank": {"cf_a_ff": 50.8, "cf_b_ff": 131.3},
        "sink": {"q_steer_fc": 0.075},
        "convert": {"code_100": 128.0, "n0": 21.0, "frac_err_100": -0.09},
        "convert_b": {"code_9p5": 243.0, "n0": 19.0, "frac_err_9p5": -0.19},
    }
    for block, values in changes.items():
        figures[block] = dict(figures[block], **values)
    return figures


def test_figures_cover_the_blocks():
    assert set(block_figures()) == set(BLOCKS)
    for name, (_, _, names) in BLOCKS.items():
        assert set(block_figures()[name]) == set(names), name


def test_parameters_known_answers():
    parameters = model_parameters(block_figures())
    expected = {
        "CF_A": 50.8e-15,
        "CF_B": 131.3e-15,
        "A0": 1e6,
        "GM": 116e-6,
        "FU_A": 1.8e8,
        "FU_B": 9.6e7,
        "ILEAK": -0.3e-15,
        "IDUMP": 0.4e-15,
        "QKICK": 0.5e-15,
        "QINPUT_OFF": -0.002e-15,
        "QSTEER": 0.075e-15,
        "ILOST": -3.0e-15,
        "ROUT": 4e14,
        "VOS_OTA": 0.03e-3,
        "VOS_COMP": 0.05e-3,
        "TD_A": 3.05e-7,
        "TD_B": 6.65e-7,
    }
    assert set(parameters) == set(expected)
    for name, value in expected.items():
        assert parameters[name] == pytest.approx(value, rel=1e-12), name


@pytest.mark.parametrize("switches_fa, dump_fa", [(3.0, -7.0), (-7.0, 3.0)])
def test_leakage_kept_apart(switches_fa, dump_fa):
    # The switches leak in every phase and the sink only at the dump, so the two must not be summed or swapped.
    parameters = model_parameters(block_figures(switches_off={"i_sum_zero_fa": switches_fa},
                                                sink_dc={"i_sum_dump_fa": dump_fa}))
    assert parameters["ILEAK"] == pytest.approx(switches_fa * 1e-15, rel=1e-12)
    assert parameters["IDUMP"] == pytest.approx(dump_fa * 1e-15, rel=1e-12)


@pytest.mark.parametrize("lost_fa, kick_fc", [(11.0, -0.4), (-0.4, 11.0)])
def test_signs_follow_the_figures(lost_fa, kick_fc):
    parameters = model_parameters(block_figures(sink_dc={"i_lost_fa": lost_fa}, switches={"q_kick_fc": kick_fc}))
    assert parameters["ILOST"] == pytest.approx(lost_fa * 1e-15, rel=1e-12)
    assert parameters["QKICK"] == pytest.approx(kick_fc * 1e-15, rel=1e-12)


def test_missing_block_figure():
    figures = block_figures()
    del figures["loop_b"]["fu_hz"]
    with pytest.raises(KeyError):
        model_parameters(figures)


# deck logs as ngspice leaves them
CONVERT_B_LOG = """Circuit: jujrad model bench, transistor side
code_read           =  2.430000e+02
frac_err_9p5 = -0.1932
code_9p5 = 243
n0 = 19
"""


def test_deck_log_read():
    assert read_figures(CONVERT_B_LOG, BLOCKS["convert_b"][2]) == {
        "code_9p5": 243.0, "n0": 19.0, "frac_err_9p5": -0.1932,
    }


@pytest.mark.parametrize("log", [
    CONVERT_B_LOG.replace("frac_err_9p5 = -0.1932\n", ""),
    CONVERT_B_LOG.replace("frac_err_9p5 = -0.1932", "frac_err_9p5 = "),
    CONVERT_B_LOG.replace("frac_err_9p5 = -0.1932", "frac_err_9p5 = -0.19.32"),
])
def test_deck_log_missing_or_garbled(log):
    with pytest.raises(ValueError):
        read_figures(log, BLOCKS["convert_b"][2])


MODEL_LOG = """model_code = 128
model_n0 = 21
model_frac = -0.123442
point 0.000000000e+00 0 0
point 7.812500000e-13 1 0
model_code_b = 244
model_n0_b = 19
model_frac_b = -0.104162
"""


def test_model_log_read():
    figures, points = read_model_log(MODEL_LOG)
    assert figures["model_frac"] == pytest.approx(-0.123442)
    assert figures["model_code_b"] == 244
    assert points == [(0.0, 0, 0), (7.8125e-13, 1, 0)]


@pytest.mark.parametrize("log", [
    MODEL_LOG.replace("model_frac_b = -0.104162\n", ""),
    MODEL_LOG.replace("point 7.812500000e-13 1 0", "point 7.812500000e-13 1"),
    MODEL_LOG.replace("point 7.812500000e-13 1 0", "point 7.8e-13 one 0"),
    "\n".join(line for line in MODEL_LOG.splitlines() if not line.startswith("point")),
])
def test_model_log_missing_or_garbled(log):
    with pytest.raises(ValueError):
        read_model_log(log)


def test_agreement_is_model_less_transistors():
    model = {"model_code": 128, "model_n0": 21, "model_frac": -0.08, "model_code_b": 243, "model_n0_b": 18,
             "model_frac_b": -0.34}
    figures = block_figures(convert={"code_100": 129.0, "n0": 20.0, "frac_err_100": -0.05},
                            convert_b={"code_9p5": 244.0, "n0": 18.0, "frac_err_9p5": -0.22})
    result = agreement(model, figures["convert"], figures["convert_b"])
    assert result["code_diff"] == -1
    assert result["n0_diff"] == 1
    assert result["frac_diff_a"] == pytest.approx(-0.03, abs=1e-12)
    assert result["code_diff_b"] == -1
    assert result["frac_diff_b"] == pytest.approx(-0.12, abs=1e-12)


def test_unknown_argument_raises():
    with pytest.raises(ValueError):
        main(["model_bench", "--block"])

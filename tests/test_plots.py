"""Run-folder reading of measure/plots.py on typed runs"""

import math
import shutil
from pathlib import Path

import pytest

from measure import plots
from measure.plots import RunError

CASES = Path(__file__).resolve().parent / "cases" / "plots"
ZERO = ["zero_tt", "zero_ss_cold", "zero_ff_hot"]


def bow(code):
    """0.3 LSB high at code 128, zero at both ends"""
    return 0.3 * (1 - ((code - 128) / 127) ** 2)


@pytest.fixture
def runs(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    lines = ["code,inl_lsb"] + [f"{code},{bow(code)!r}" for code in range(1, 256)]
    (tmp_path / "model/spec/model/tt/inl.csv").write_text("\r\n".join(lines) + "\r\n")
    return tmp_path


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# Known answers

def test_model_transfer(runs):
    points, inl, transistor = plots.model_transfer(runs / "model")
    assert points[2] == (1e-10, 128, 0)
    assert points[-1] == (2e-10, 255, 1)
    assert len(inl) == 255 and inl[0][0] == 1 and inl[-1][0] == 255
    assert inl[127] == (128, pytest.approx(0.3))
    assert transistor == 127


def test_range_a_codes(runs):
    assert plots.range_a_codes(runs / "range_a") == [(10e-12, 13), (100e-12, 129), (190e-12, 243)]


def test_loop_gain(runs):
    curves = plots.loop_gain(runs / "loop")
    assert list(curves) == plots.LOOP_CASES
    expected = {
        (0, 0.0): (70, 1e6 * 10 ** 0.5),
        (0, 1e-11): (105, 1e6 * 10 ** 0.25),
        (1, 0.0): (50, 1e6 * 10 ** 0.75),
        (1, 1e-11): (130, 1e6 * 10 ** 0.5),
    }
    for key, (margin, frequency) in expected.items():
        assert curves[key]["margin_deg"] == pytest.approx(margin, abs=1e-9)
        assert curves[key]["crossover_hz"] == pytest.approx(frequency, rel=1e-9)
    assert curves[(1, 0.0)]["gain_db"] == [40, 30, -10, -40]
    assert curves[(1, 0.0)]["phase_deg"] == [-90, -100, -140, -170]


def test_crossover_keeps_worst_margin_and_last_fall():
    # falls through 0 dB twice, the first time with the smaller margin
    margin, frequency = plots.crossover([1, 10, 100, 1000], [10, -10, 10, -10], [-150, -150, -100, -100])
    assert margin == pytest.approx(30)
    assert frequency == pytest.approx(100 * 10 ** 0.5)


def test_zero_cycle(runs):
    corners = plots.zero_cycle([runs / name for name in ZERO])
    assert corners == {
        "tt": [(0, 0.029), (25, 0.0291), (50, 0.0292)],
        "ss_cold": [(0, 0.047), (25, -0.012), (50, 0.0473)],
        "ff_hot": [(0, 0.05), (25, 0.0501), (50, 0.31)],
    }


def test_parse_where():
    assert plots.parse_where("tt cin=1e-11 range_b=1") == ("tt", {"cin": 1e-11, "range_b": 1})
    assert plots.parse_where("ff_hot") == ("ff_hot", {})
    for where in ["", "tt cin", "tt =1", "tt cin=x"]:
        with pytest.raises(RunError):
            plots.parse_where(where)


def test_row_limits(tmp_path):
    assert plots.row_limits("zero_cycle_leakage") == (-0.5, 0.5)
    assert plots.row_limits("supply_current") == (None, 50)
    twice = tmp_path / "twice.toml"
    twice.write_text('[[spec]]\nname = "a"\nmax = 1\n[[spec]]\nname = "a"\nmax = 2\n')
    for name, path in [("a", twice), ("b", twice), ("a", tmp_path / "missing.toml")]:
        with pytest.raises(RunError):
            plots.row_limits(name, path)


# Missing and garbled runs

@pytest.mark.parametrize("path", [
    "model/spec/values.csv",
    "model/spec/model/tt/transfer.csv",
    "model/spec/model/tt/inl.csv",
    "model/spec/model/tt/command.log",
])
def test_model_missing(runs, path):
    (runs / path).unlink()
    with pytest.raises(RunError):
        plots.model_transfer(runs / "model")


@pytest.mark.parametrize("path, old, new", [
    # swapped columns, a short row, a value that is not a number, a code past 255
    ("transfer.csv", "iin_a,code,over", "code,iin_a,over"),
    ("transfer.csv", "1e-10,128,0", "1e-10,128"),
    ("transfer.csv", "1e-10,128,0", "1e-10,nan,0"),
    ("transfer.csv", "1.99e-10,254,0", "1.99e-10,256,0"),
    ("transfer.csv", "1.99e-10,254,0", "1.99e-10,254.5,0"),
    # inputs that fall, a sweep that stops short or is a factor of 2 out
    ("transfer.csv", "1.5e-10,192", "0.5e-10,192"),
    ("transfer.csv", "\n2e-10,255,1", ""),
    ("transfer.csv", "2e-10,255,1", "4e-10,255,1"),
    # INL columns swapped, a code that is not one, the transistor code not printed
    ("inl.csv", "code,inl_lsb", "inl_lsb,code"),
    ("inl.csv", "\n200,", "\nx200,"),
    ("command.log", "transistor_code = 127", "transistor_code = "),
])
def test_model_garbled(runs, path, old, new):
    replace(runs / "model/spec/model/tt" / path, old, new)
    with pytest.raises(RunError):
        plots.model_transfer(runs / "model")


# The run prints the INL's magnitude only, so a sign is caught by the known answer above.
@pytest.mark.parametrize("scale", [2, 0.5])
def test_model_inl_not_the_printed_one(runs, scale):
    path = runs / "model/spec/model/tt/inl.csv"
    lines = ["code,inl_lsb"] + [f"{code},{scale * bow(code)!r}" for code in range(1, 256)]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RunError, match="the run printed"):
        plots.model_transfer(runs / "model")


def test_model_inl_partial(runs):
    path = runs / "model/spec/model/tt/inl.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:200]) + "\n")
    with pytest.raises(RunError, match="codes 1 to 255"):
        plots.model_transfer(runs / "model")


@pytest.mark.parametrize("old, new", [("code_100 = 129", ""), ("code_190 = 243", "code_190 = nan")])
def test_range_a_garbled(runs, old, new):
    replace(runs / "range_a/spec/range_a/tt/run.log", old, new)
    with pytest.raises(RunError):
        plots.range_a_codes(runs / "range_a")


def test_range_a_missing(runs):
    shutil.rmtree(runs / "range_a/spec/range_a/tt")
    with pytest.raises(RunError, match="no run folder"):
        plots.range_a_codes(runs / "range_a")


LOOP_FOLDER = "loop/spec/loop/tt_cin_0_range_b_1"


@pytest.mark.parametrize("path, old, new", [
    # the phase of the other sign, the gain and phase columns swapped, a frequency a factor of 2 out
    ("loop_gain.txt", " -100\n", " 100\n"),
    ("loop_gain.txt", "gain_db           phase_deg", "phase_deg         gain_db"),
    ("loop_gain.txt", "1e7 -10 -140", "2e7 -10 -140"),
    # a short row, a number that is not one, a curve that never crosses
    ("loop_gain.txt", "1e6 30 -100", "1e6 30"),
    ("loop_gain.txt", "1e6 30 -100", "1e6 3o -100"),
    ("loop_gain.txt", "1e7 -10", "1e7 10"),
    ("loop_gain.txt", "1e7 -10 -140\n 1e8 -40", "1e7 10 -140\n 1e8 40"),
    ("run.log", "ugf_hz = 5.62341e+06", "ugf_hz = 1.12468e+07"),
    ("run.log", "ugf_hz = 5.62341e+06", ""),
])
def test_loop_garbled(runs, path, old, new):
    replace(runs / LOOP_FOLDER / path, old, new)
    with pytest.raises(RunError):
        plots.loop_gain(runs / "loop")


def test_loop_margin_not_the_printed_one(runs):
    replace(runs / "loop/spec/values.csv", "range_b=1,50.0", "range_b=1,50.1")
    with pytest.raises(RunError, match="the run printed"):
        plots.loop_gain(runs / "loop")


@pytest.mark.parametrize("remove", ["loop_gain.txt", "run.log", "folder", "row"])
def test_loop_missing(runs, remove):
    if remove == "folder":
        shutil.rmtree(runs / LOOP_FOLDER)
    elif remove == "row":
        replace(runs / "loop/spec/values.csv", "integrator_phase_margin,tt cin=0 range_b=1,50.0,deg,configured\n", "")
    else:
        (runs / LOOP_FOLDER / remove).unlink()
    with pytest.raises(RunError):
        plots.loop_gain(runs / "loop")


@pytest.mark.parametrize("name, old, new", [
    ("zero_ss_cold", "ss_cold temp=25.0,-0.012", "ss_cold temp=25.0,nan"),
    ("zero_ss_cold", "ss_cold temp=25.0,-0.012", "ss_cold temp=25.0,"),
    ("zero_ss_cold", "zero_cycle_leakage,ss_cold temp=25.0", "zero_cycle_leakage,ss_cold temp=30.0"),
    ("zero_ss_cold", "zero_cycle_leakage,ss_cold temp=25.0", "zero_cycle_leakage,tt temp=25.0"),
    ("zero_ss_cold", "zero_cycle_leakage,ss_cold temp=25.0", "zero_cycle_leakage,ss_cold vdd=3.0"),
    ("zero_tt", "row,where,value,unit,netlist", "row,value,where,unit,netlist"),
    ("zero_tt", "zero_cycle_leakage,tt temp=50.0,0.0292,pA,schematic", "zero_cycle_leakage,tt temp=50.0"),
])
def test_zero_garbled(runs, name, old, new):
    replace(runs / name / "spec/values.csv", old, new)
    with pytest.raises(RunError):
        plots.zero_cycle([runs / name for name in ZERO])


def test_zero_too_few_temperatures(runs):
    for name in ZERO:
        path = runs / name / "spec/values.csv"
        path.write_text("".join(line for line in path.open() if "temp=25.0" not in line))
    with pytest.raises(RunError, match="fewer than 3"):
        plots.zero_cycle([runs / name for name in ZERO])


def test_zero_missing_or_twice(runs):
    (runs / "zero_ff_hot/spec/values.csv").unlink()
    with pytest.raises(RunError, match="cannot read"):
        plots.zero_cycle([runs / name for name in ZERO])
    with pytest.raises(RunError, match="given twice"):
        plots.zero_cycle([runs / "zero_tt", runs / "zero_tt"])


def test_nothing_drawn_from_a_partial_run(runs, tmp_path):
    # every input is read before the first plot is drawn
    (runs / "zero_ff_hot/spec/values.csv").unlink()
    out = tmp_path / "plots"
    arguments = ["--model", str(runs / "model"), "--range-a", str(runs / "range_a"), "--loop", str(runs / "loop"),
                 "--zero", *[str(runs / name) for name in ZERO], "--out", str(out)]
    with pytest.raises(RunError):
        plots.main(arguments)
    assert not out.exists()


def test_numbers():
    assert plots.number("4.0646E+14", "x") == 4.0646e14
    for text in ["", "inf", "-nan", "1.2.3", None]:
        with pytest.raises(RunError):
            plots.number(text, "x")
    assert plots.integer("255", "x") == 255
    with pytest.raises(RunError):
        plots.integer("254.5", "x")
    assert math.isclose(plots.number("-1e-15", "x"), -1e-15)

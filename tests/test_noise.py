"""Noise of one code: window weighting, the terms and the bench's post script"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.noise import (
    Q_ELECTRON, charge_spectrum, device_shares, read_spectrum, sampled_pair_variance, terms, window_variance,
)

ROOT = Path(__file__).resolve().parent.parent


def sweep(start, stop, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def one_pole(frequency, s0, corner):
    return [math.sqrt(s0 / (1 + (f / corner) ** 2)) for f in frequency]


def one_pole_variance(s0, corner, window):
    """Integral of S0 / (1 + (f/fc)^2) 2 (1 - cos 2 pi f T) df from 0 to infinity"""
    return math.pi * s0 * corner * (1 - math.exp(-2 * math.pi * corner * window))


# window weighting

@pytest.mark.parametrize("corner", [30.0, 300.0, 3e3, 1e5])
def test_white_noise_through_one_pole(corner):
    window = 1e-3
    frequency = sweep(1e-2 / window, 1e10)
    variance = window_variance(frequency, one_pole(frequency, 1e-12, corner), window)
    assert variance == pytest.approx(one_pole_variance(1e-12, corner, window), rel=5e-3)


def test_twice_the_window():
    frequency = sweep(1e-3, 1e10)
    density = one_pole(frequency, 1e-12, 100.0)
    short, long = window_variance(frequency, density, 1e-3), window_variance(frequency, density, 2e-3)
    assert long == pytest.approx(one_pole_variance(1e-12, 100.0, 2e-3), rel=5e-3)
    assert long / short == pytest.approx(
        one_pole_variance(1e-12, 100.0, 2e-3) / one_pole_variance(1e-12, 100.0, 1e-3), rel=5e-3)


def test_cosine_sign():
    # fc T = 0.1: (1 - e^-0.63) is 0.47 and (1 + e^-0.63) is 1.53
    window, corner = 1e-3, 100.0
    frequency = sweep(1.0, 1e10)
    variance = window_variance(frequency, one_pole(frequency, 1e-12, corner), window)
    wrong = math.pi * 1e-12 * corner * (1 + math.exp(-2 * math.pi * corner * window))
    assert variance == pytest.approx(one_pole_variance(1e-12, corner, window), rel=5e-3)
    assert abs(variance - wrong) > 0.5 * wrong


def test_pair_of_samples():
    # equal spectra: the pair is the window variance of one; a quiet second halves it
    window = 1e-3
    frequency = sweep(1.0, 1e10)
    first = (frequency, one_pole(frequency, 1e-12, 1e4))
    quiet = (frequency, [0.0] * len(frequency))
    alone = window_variance(*first, window)
    assert sampled_pair_variance(first, first, window) == pytest.approx(alone, rel=1e-9)
    assert sampled_pair_variance(first, quiet, window) == pytest.approx(alone / 2, rel=1e-9)
    assert sampled_pair_variance(quiet, first, window) == pytest.approx(alone / 2, rel=1e-9)


def test_charge_of_a_capacitor_current():
    # i = 2 pi f C v: the charge method and C times the voltage agree
    window, capacitance = 276e-6, 22e-12
    frequency = sweep(1.0, 1e9)
    voltage = one_pole(frequency, 1e-14, 4e3)
    current = [2 * math.pi * f * capacitance * v for f, v in zip(frequency, voltage)]
    by_charge = window_variance(*charge_spectrum(frequency, current), window)
    by_voltage = capacitance ** 2 * window_variance(frequency, voltage, window)
    assert by_charge == pytest.approx(by_voltage, rel=1e-6)


@pytest.mark.parametrize("frequency, density, window", [
    ([1.0, 10.0, 100.0], [1e-9, 1e-9, 1e-9], 1e-3),          # too few points a decade
    (sweep(100.0, 1e9), None, 1e-3),                           # starts above 1/(50 T)
    (sweep(1e-2, 1e4), None, 1e-3),                            # ends below 64/T
    (sweep(1e-2, 1e9)[::-1], None, 1e-3),                      # falling
    (sweep(1e-2, 1e9), "negative", 1e-3),
    (sweep(1e-2, 1e9), "nan", 1e-3),
    (sweep(1e-2, 1e9), None, 0.0),
])
def test_unusable_sweep(frequency, density, window):
    if density is None:
        density = [1e-9] * len(frequency)
    elif density == "negative":
        density = [1e-9] * (len(frequency) - 1) + [-1e-9]
    elif density == "nan":
        density = [1e-9] * (len(frequency) - 1) + [math.nan]
    with pytest.raises(ValueError):
        window_variance(frequency, density, window)


# spectrum files

def test_read_spectrum(tmp_path):
    path = tmp_path / "pin.txt"
    path.write_text(" 1.00000000e+00  4.07137153e-09 \n 1.25892541e+00  3.9e-09 \n\n 1.58489319e+00  2e-09 \n")
    frequency, density = read_spectrum(path)
    assert frequency == [1.0, 1.25892541, 1.58489319]
    assert density == [4.07137153e-09, 3.9e-09, 2e-09]


@pytest.mark.parametrize("text", [
    "1 2e-9\n2 x\n3 1e-9\n",
    "1 2e-9 7\n2 1e-9\n",
    "1 2e-9\n",
    "",
])
def test_garbled_spectrum(tmp_path, text):
    path = tmp_path / "pin.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_spectrum(path)


def test_missing_spectrum(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_spectrum(tmp_path / "pin.txt")


# terms of a code

PARAMETERS = {"tclk": 1e-6, "iref_value": 200e-12, "cin": 10e-12, "n0": 20, "cpin": 20e-12,
              "cpin_high": 100e-12, "cpin_sink": 2e-12}


def quiet_spectra():
    frequency = sweep(1e-2, 1e10)
    quiet = (frequency, [0.0] * len(frequency))
    return {name: quiet for name in ("reset", "integrate", "pin", "pin_high", "sum", "sum_high")}


def test_shot_noise_terms():
    result = terms(PARAMETERS, quiet_spectra())
    lsb = 200e-12 * 1e-6
    assert result["shot_reference_lsb"] == pytest.approx(math.sqrt(Q_ELECTRON * 200e-12 * 276e-6) / lsb)
    assert result["shot_sensor_lsb"] == pytest.approx(0.45286, rel=1e-4)
    assert result["shot_zero_lsb"] == pytest.approx(math.sqrt(Q_ELECTRON * 200e-12 * 20e-6) / lsb)
    assert result["input_lsb"] == 0 and result["sink_lsb"] == 0
    assert result["conversion_lsb"] == pytest.approx(math.sqrt(
        result["shot_reference_lsb"] ** 2 + result["shot_zero_lsb"] ** 2 + result["shot_sensor_lsb"] ** 2))


def test_input_term_and_capacitance():
    # white 1e-16 V^2/Hz to 100 kHz on both samples, 256 us apart
    spectra = quiet_spectra()
    frequency = spectra["reset"][0]
    spectra["reset"] = spectra["integrate"] = (frequency, one_pole(frequency, 1e-16, 1e5))
    expected = 10e-12 * math.sqrt(one_pole_variance(1e-16, 1e5, 256e-6)) / 200e-18
    assert terms(PARAMETERS, spectra)["input_lsb"] == pytest.approx(expected, rel=5e-3)
    doubled = terms(dict(PARAMETERS, cin=20e-12), spectra)["input_lsb"]
    assert doubled == pytest.approx(2 * expected, rel=5e-3)


def test_pin_terms_use_their_windows():
    spectra = quiet_spectra()
    frequency = spectra["sum"][0]
    voltage = one_pole(frequency, 1e-14, 4e3)
    spectra["pin"] = (frequency, voltage)
    spectra["sum"] = (frequency, [2 * math.pi * f * 22e-12 * v for f, v in zip(frequency, voltage)])
    result = terms(PARAMETERS, spectra)
    lsb = 200e-18
    assert result["pin_lsb"] == pytest.approx(22e-12 * math.sqrt(one_pole_variance(1e-14, 4e3, 276e-6)) / lsb, rel=5e-3)
    assert result["pin_zero_lsb"] == pytest.approx(22e-12 * math.sqrt(one_pole_variance(1e-14, 4e3, 20e-6)) / lsb, rel=5e-3)
    assert result["pin_voltage_lsb"] == pytest.approx(result["pin_lsb"], rel=1e-6)
    assert result["sink_lsb"] == pytest.approx(math.hypot(result["pin_lsb"], result["pin_zero_lsb"]))
    assert result["sink_lsb_high"] == 0


# post script

def write_run(folder, spectra, log):
    (folder / "run.log").write_text(log)
    for name, (frequency, density) in spectra.items():
        (folder / f"{name}.txt").write_text("".join(f" {f:.8e}  {d:.8e} \n" for f, d in zip(frequency, density)))


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_post_script(tmp_path):
    log = "".join(f"{name} = {value:g}\n" for name, value in PARAMETERS.items())
    write_run(tmp_path, quiet_spectra(), log)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["shot_sensor_lsb"]) == pytest.approx(0.45286, rel=1e-4)
    assert float(printed["conversion_lsb_high"]) == pytest.approx(float(printed["conversion_lsb"]))


def test_post_script_missing_parameter(tmp_path):
    log = "".join(f"{name} = {value:g}\n" for name, value in PARAMETERS.items() if name != "n0")
    write_run(tmp_path, quiet_spectra(), log)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "n0" in result.stderr


def test_post_script_missing_spectrum(tmp_path):
    log = "".join(f"{name} = {value:g}\n" for name, value in PARAMETERS.items())
    spectra = quiet_spectra()
    del spectra["sum_high"]
    write_run(tmp_path, spectra, log)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "sum_high" in result.stderr


# device shares

def test_device_shares():
    # two white sources, 3 to 1 in power, and a quiet one
    frequency = sweep(1e-2, 1e9)
    loud = (frequency, [math.sqrt(3e-28)] * len(frequency))
    soft = (frequency, [math.sqrt(1e-28)] * len(frequency))
    quiet = (frequency, [0.0] * len(frequency))
    total = (frequency, [2e-14] * len(frequency))
    parameters = {"tclk": 1e-6, "iref_value": 200e-12, "n0": 20}
    shares = device_shares(parameters, total, {"loud": loud, "soft": soft, "quiet": quiet})
    assert shares["loud"] == pytest.approx(75, rel=1e-6)
    assert shares["soft"] == pytest.approx(25, rel=1e-6)
    assert shares["quiet"] == 0
    swapped = device_shares(parameters, total, {"loud": soft, "soft": loud})
    assert (swapped["loud"], swapped["soft"]) == pytest.approx((25, 75), rel=1e-6)


def test_device_shares_of_nothing():
    frequency = sweep(1e-2, 1e9)
    quiet = (frequency, [0.0] * len(frequency))
    with pytest.raises(ValueError):
        device_shares({"tclk": 1e-6, "iref_value": 200e-12, "n0": 20}, quiet, {"a": quiet})


def test_post_script_devices_without_spectra(tmp_path):
    write_run(tmp_path, {"sum": quiet_spectra()["sum"]}, "tclk = 1e-06\niref_value = 2e-10\nn0 = 20\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.noise", "devices"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "no device spectra" in result.stderr


"""Noise of one code from the noise bench's spectra, each window weighted as a charge difference"""

import math
import os
import sys
from pathlib import Path

from measure.figures import read_figures

Q_ELECTRON = 1.602176634e-19

# Below 1/(100 T) the window weight (1 - cos) is under 2e-3, and above LINEAR_CYCLES/T the cosine is replaced
# by its mean, which the spectra, smooth on a log scale, allow.
LOWEST = 0.02
LINEAR_CYCLES = 64
STEPS_PER_CYCLE = 64
MIN_POINTS_PER_DECADE = 10

# bench parameters printed by benches/noise.sp, and its spectra
PARAMETERS = ["tclk", "iref_value", "cin", "n0", "cpin", "cpin_high", "cpin_sink"]
SPECTRA = ["reset", "integrate", "pin", "pin_high", "sum", "sum_high"]


def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file, checked for a usable sweep"""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no spectrum {path}")
    frequency, density = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected frequency and density, got '{line.strip()}'")
        try:
            f, d = float(fields[0]), float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        frequency.append(f)
        density.append(d)
    check_spectrum(frequency, density, str(path))
    return frequency, density


def check_spectrum(frequency, density, name="spectrum"):
    if len(frequency) < 2 or len(frequency) != len(density):
        raise ValueError(f"{name}: fewer than two points, or columns of unequal length")
    if not all(math.isfinite(value) for value in frequency + density):
        raise ValueError(f"{name}: a value is not finite")
    if frequency[0] <= 0 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise ValueError(f"{name}: frequencies are not positive and rising")
    if any(value < 0 for value in density):
        raise ValueError(f"{name}: negative density")
    decades = math.log10(frequency[-1] / frequency[0])
    if (len(frequency) - 1) / decades < MIN_POINTS_PER_DECADE:
        raise ValueError(f"{name}: fewer than {MIN_POINTS_PER_DECADE} points a decade")


class PowerLaw:
    """S(f) = density^2, a power law between neighbouring points of the sweep"""

    def __init__(self, frequency, density):
        self.log_f = [math.log(f) for f in frequency]
        self.s = [d * d for d in density]
        self.index = 0

    def __call__(self, f):
        """S at f, for f at or above the last f asked (a walk along the sweep)"""
        x = math.log(f)
        while self.index < len(self.log_f) - 2 and x > self.log_f[self.index + 1]:
            self.index += 1
        x0, x1 = self.log_f[self.index], self.log_f[self.index + 1]
        s0, s1 = self.s[self.index], self.s[self.index + 1]
        if s0 == 0 or s1 == 0:
            return s0 + (s1 - s0) * (x - x0) / (x1 - x0)
        return s0 * (s1 / s0) ** ((x - x0) / (x1 - x0))


def _power_law_integral(points):
    """Integral of S df over (f, S) points, S a power law between neighbours"""
    total = 0.0
    for (f1, s1), (f2, s2) in zip(points, points[1:]):
        if s1 == 0 or s2 == 0:
            total += (f2 - f1) * (s1 + s2) / 2
            continue
        ratio = f2 / f1
        exponent = math.log(s2 / s1) / math.log(ratio) + 1
        if abs(exponent) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 * (ratio ** exponent - 1) / exponent
    return total


def window_variance(frequency, density, window):
    """Variance of v(t + T) - v(t): the integral of S(f) 2 (1 - cos 2 pi f T) df, in V^2.

    The sweep must start at or below LOWEST/T and reach LINEAR_CYCLES/T at least.
    """
    frequency, density = [float(f) for f in frequency], [float(d) for d in density]
    check_spectrum(frequency, density)
    if window <= 0:
        raise ValueError(f"window {window} s is not positive")
    if frequency[0] > LOWEST / window:
        raise ValueError(f"the sweep starts at {frequency[0]:.3g} Hz, above {LOWEST / window:.3g} Hz for a {window:.3g} s window")
    split = LINEAR_CYCLES / window
    if frequency[-1] < split:
        raise ValueError(f"the sweep ends at {frequency[-1]:.3g} Hz, below {split:.3g} Hz for a {window:.3g} s window")
    spectrum = PowerLaw(frequency, density)

    # resolved cosine up to the split, on a log grid below 1/T and a linear one above
    log_steps = 400
    grid = [frequency[0] * (1 / (window * frequency[0])) ** (k / log_steps) for k in range(log_steps)]
    linear_steps = LINEAR_CYCLES * STEPS_PER_CYCLE
    grid += [(1 + (LINEAR_CYCLES - 1) * k / linear_steps) / window for k in range(linear_steps + 1)]
    values = [spectrum(f) * 2 * (1 - math.cos(2 * math.pi * f * window)) for f in grid]
    low = sum((f2 - f1) * (v1 + v2) / 2 for f1, f2, v1, v2 in zip(grid, grid[1:], values, values[1:]))

    # cosine averaged out above the split
    tail = [(split, spectrum(split))] + [(f, d * d) for f, d in zip(frequency, density) if f > split]
    return low + 2 * _power_law_integral(tail)


def sampled_pair_variance(first, second, window):
    """Variance of the difference of two samples T apart, each from its own spectrum.

    Low in frequency both spectra are the same source seen twice and the window weight applies; high in frequency
    the two are independent and the weight averages to 1. (S1 + S2) (1 - cos) holds at both ends.
    """
    return (window_variance(*first, window) + window_variance(*second, window)) / 2


def charge_spectrum(frequency, current):
    """Charge density i/(2 pi f) of a current spectrum, so that window_variance gives the charge's variance"""
    return frequency, [i / (2 * math.pi * f) for f, i in zip(frequency, current)]


def windows(tclk, n0):
    """Integration, full-scale de-integration and zero-cycle de-integration, in seconds"""
    return 256 * tclk, (256 + n0) * tclk, n0 * tclk


def terms(parameters, spectra):
    """Each noise term of one code in LSB rms, and the totals.

    The pin terms are the charge the sink draws out of SUM, from the spectrum of its current into a held SUM.
    For a pin capacitance C to ground that is C times the pin's movement, which the *_voltage figures give.
    """
    tclk, iref, cin, n0 = (parameters[name] for name in ("tclk", "iref_value", "cin", "n0"))
    lsb = iref * tclk
    integrate, deintegrate, zero = windows(tclk, n0)

    def rms(variance, capacitance=1.0):
        return capacitance * math.sqrt(variance) / lsb

    result = {}
    result["input_lsb"] = rms(sampled_pair_variance(spectra["reset"], spectra["integrate"], integrate), cin)
    result["dark_n0_lsb"] = result["input_lsb"]
    for suffix, pin in (("", "cpin"), ("_high", "cpin_high")):
        charge = charge_spectrum(*spectra[f"sum{suffix}"])
        result[f"pin_lsb{suffix}"] = rms(window_variance(*charge, deintegrate))
        result[f"pin_zero_lsb{suffix}"] = rms(window_variance(*charge, zero))
        capacitance = parameters[pin] + parameters["cpin_sink"]
        voltage = spectra[f"pin{suffix}"]
        result[f"pin_voltage_lsb{suffix}"] = rms(window_variance(*voltage, deintegrate), capacitance)
        result[f"pin_zero_voltage_lsb{suffix}"] = rms(window_variance(*voltage, zero), capacitance)
    result["shot_reference_lsb"] = math.sqrt(Q_ELECTRON * iref * deintegrate) / lsb
    result["shot_zero_lsb"] = math.sqrt(Q_ELECTRON * iref * zero) / lsb
    result["shot_sensor_lsb"] = math.sqrt(Q_ELECTRON * iref * integrate) / lsb

    shot = result["shot_reference_lsb"] ** 2 + result["shot_zero_lsb"] ** 2 + result["shot_sensor_lsb"] ** 2
    for suffix in ("", "_high"):
        sink = result[f"pin_lsb{suffix}"] ** 2 + result[f"pin_zero_lsb{suffix}"] ** 2
        result[f"sink_lsb{suffix}"] = math.sqrt(sink)
        result[f"conversion_lsb{suffix}"] = math.sqrt(result["input_lsb"] ** 2 + sink + shot)
    return result


def device_shares(parameters, total, devices):
    """Each device's share of the sink's charge noise over a de-integration and the zero cycle's, in per cent.

    total and each device's spectrum are currents into SUM. The shares of uncorrelated sources add up to the total.
    """
    tclk = parameters["tclk"]
    _, deintegrate, zero = windows(tclk, parameters["n0"])

    def variance(spectrum):
        charge = charge_spectrum(*spectrum)
        return window_variance(*charge, deintegrate) + window_variance(*charge, zero)

    whole = variance(total)
    if whole <= 0:
        raise ValueError("the sink's charge noise is zero")
    shares = {name: 100 * variance(spectrum) / whole for name, spectrum in devices.items()}
    shares["sink_lsb"] = math.sqrt(whole) / (parameters["iref_value"] * tclk)
    return shares


def main(argv):
    work = Path(os.environ["SIGNOFF_DIR"])
    log = (work / "run.log").read_text(errors="replace")
    if argv == ["devices"]:
        parameters = read_figures(log, ["tclk", "iref_value", "n0"])
        devices = {path.stem.removeprefix("device_"): read_spectrum(path) for path in sorted(work.glob("device_*.txt"))}
        if not devices:
            raise FileNotFoundError(f"no device spectra in {work}")
        for name, value in device_shares(parameters, read_spectrum(work / "sum.txt"), devices).items():
            print(f"{name if name == 'sink_lsb' else 'share_' + name + '_pct'} = {value:.4g}")
        return
    if argv:
        raise ValueError(f"unknown arguments {argv}")
    parameters = read_figures(log, PARAMETERS)
    spectra = {name: read_spectrum(work / f"{name}.txt") for name in SPECTRA}
    for name, value in terms(parameters, spectra).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (KeyError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)

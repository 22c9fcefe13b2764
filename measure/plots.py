"""Datasheet plots from the run folders of signoff sim, and pictures of the drawn blocks"""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from measure.figures import read_figures

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "jujrad.limits.toml"
LAYER_PROPERTIES = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
DRAWN = ["cap_bank", "ota", "switches", "sink", "input_esd"]

IREF_A = 200e-12
CODES = 256
RANGE_A_POINTS = {"code_10": 10e-12, "code_100": 100e-12, "code_190": 190e-12}
LOOP_CASES = [(0, 0.0), (0, 1e-11), (1, 0.0), (1, 1e-11)]
FEEDBACK = {0: "range A, 50 fF", 1: "range B, 130 fF"}
MIN_TEMPERATURES = 3

# The bench margin is computed from the same points at full precision, and wrdata keeps
# ten digits, so any larger difference means the file is not that run's.
MARGIN_TOLERANCE_DEG = 0.05
CROSSOVER_TOLERANCE = 1e-3

WIDTH_PX, HEIGHT_PX, DPI = 640, 400, 100


class RunError(Exception):
    pass


# Reading

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RunError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{what} is {text}, not finite")
    return value


def integer(text, what):
    value = number(text, what)
    if value != int(value):
        raise RunError(f"{what} is {text}, not a whole number")
    return int(value)


def read_rows(path, columns, whitespace=False):
    """Data rows of a CSV file, or of a table split on white space, with exactly these columns"""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    rows = [line.split() for line in lines] if whitespace else list(csv.reader(lines))
    if not rows or [name.strip() for name in rows[0]] != columns:
        raise RunError(f"{path} does not start with the columns {', '.join(columns)}")
    if len(rows) < 2:
        raise RunError(f"{path} holds no data")
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(columns):
            raise RunError(f"{path} line {line} has {len(row)} fields, not {len(columns)}")
    return rows[1:]


def spec_values(out):
    """{(row, where): value} from the spec/values.csv of one signoff sim run"""
    path = Path(out) / "spec" / "values.csv"
    values = {}
    for row, where, value, _unit, _netlist in read_rows(path, ["row", "where", "value", "unit", "netlist"]):
        values[(row, where)] = number(value, f"{row} at {where} in {path}")
    return values


def spec_value(values, row, where, out):
    if (row, where) not in values:
        raise RunError(f"{out} has no {row} at {where}")
    return values[(row, where)]


def parse_where(where):
    """Corner and {parameter: value} of a where column, such as "tt cin=1e-11 range_b=1" """
    if not where.split():
        raise RunError("an empty where column")
    corner, *settings = where.split()
    parameters = {}
    for setting in settings:
        name, equals, value = setting.partition("=")
        if not equals or not name:
            raise RunError(f"cannot read the setting {setting!r} in {where!r}")
        parameters[name] = number(value, f"{name} in {where!r}")
    return corner, parameters


def run_folder(out, bench, where):
    """The folder of one run, which signoff names after its where with spaces and = as _"""
    folder = Path(out) / "spec" / bench / where.replace(" ", "_").replace("=", "_")
    if not folder.is_dir():
        raise RunError(f"no run folder {folder}")
    return folder


def log_figures(path, names):
    try:
        return read_figures(read_text(path), names)
    except ValueError as error:
        raise RunError(f"{path}: {error}") from None


def rising(values, what):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise RunError(f"{what} does not rise")


# Range A transfer curve and INL

def model_transfer(out, corner="tt"):
    """The model's sweep as (input in A, code, over), its INL by edge and the transistor code at 100 pA"""
    folder = run_folder(out, "model", corner)
    path = folder / "transfer.csv"
    points = []
    for line, (current, code, over) in enumerate(read_rows(path, ["iin_a", "code", "over"]), 2):
        where = f"{path} line {line}"
        point = (number(current, where), integer(code, where), integer(over, where))
        if not 0 <= point[1] < CODES or point[2] not in (0, 1):
            raise RunError(f"{where}: code {code} or over {over} out of range")
        points.append(point)
    rising([point[0] for point in points], path)
    if len(points) < 2 or points[0][0] != 0 or abs(points[-1][0] / IREF_A - 1) > 1e-6:
        raise RunError(f"{path} does not sweep 0 to {IREF_A * 1e12:g} pA")

    path = folder / "inl.csv"
    inl = [(integer(code, path), number(value, path)) for code, value in read_rows(path, ["code", "inl_lsb"])]
    if [code for code, _ in inl] != list(range(1, CODES)):
        raise RunError(f"{path} does not hold codes 1 to {CODES - 1}")

    # the bench's own figures must be of these files
    worst = max(abs(value) for _, value in inl)
    printed = spec_value(spec_values(out), "model_inl", corner, out)
    if abs(worst - printed) > 1e-5 + 1e-4 * printed:
        raise RunError(f"{path} gives an INL of {worst:.6g} LSB, the run printed {printed:.6g}")
    transistor = log_figures(folder / "command.log", ["transistor_code"])["transistor_code"]
    return points, inl, transistor


def range_a_codes(out, corner="tt"):
    """(input in A, code) of the range A bench's three conversions"""
    figures = log_figures(run_folder(out, "range_a", corner) / "run.log", list(RANGE_A_POINTS))
    return [(current, figures[name]) for name, current in RANGE_A_POINTS.items()]


# Loop gain

def crossover(frequency, gain_db, phase_deg):
    """Worst phase margin at each fall through 0 dB and the frequency of the last fall, as the loop bench has them"""
    margin, last = None, None
    for k in range(1, len(frequency)):
        if gain_db[k - 1] >= 0 > gain_db[k]:
            share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
            at_crossing = 180 + phase_deg[k - 1] + share * (phase_deg[k] - phase_deg[k - 1])
            margin = at_crossing if margin is None else min(margin, at_crossing)
            last = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share
    if last is None:
        raise RunError("the loop gain never falls through 0 dB")
    return margin, last


def loop_gain(out, corner="tt"):
    """{(range_b, cin): curve} of the integrate case, each checked against the margin the bench printed"""
    values = spec_values(out)
    curves = {}
    for (row, where), printed in values.items():
        if row != "integrator_phase_margin":
            continue
        where_corner, parameters = parse_where(where)
        if where_corner != corner or set(parameters) != {"cin", "range_b"}:
            continue
        key = (int(parameters["range_b"]), parameters["cin"])
        if key not in LOOP_CASES:
            continue
        folder = run_folder(out, "loop", where)
        path = folder / "loop_gain.txt"
        rows = read_rows(path, ["frequency", "gain_db", "phase_deg"], whitespace=True)
        frequency, gain_db, phase_deg = ([number(row[k], path) for row in rows] for k in range(3))
        rising(frequency, f"the frequency in {path}")
        try:
            margin, frequency_0db = crossover(frequency, gain_db, phase_deg)
        except RunError as error:
            raise RunError(f"{path}: {error}") from None
        if abs(margin - printed) > MARGIN_TOLERANCE_DEG:
            raise RunError(f"{path} gives a margin of {margin:.3f} deg, the run printed {printed:.3f}")
        printed_0db = log_figures(folder / "run.log", ["ugf_hz"])["ugf_hz"]
        if abs(frequency_0db / printed_0db - 1) > CROSSOVER_TOLERANCE:
            raise RunError(f"{path} crosses 0 dB at {frequency_0db:.5g} Hz, the run printed {printed_0db:.5g}")
        curves[key] = {"frequency": frequency, "gain_db": gain_db, "phase_deg": phase_deg,
                       "margin_deg": margin, "crossover_hz": frequency_0db}
    missing = [key for key in LOOP_CASES if key not in curves]
    if missing:
        raise RunError(f"{out} has no loop run at range_b, cin = {missing}")
    return {key: curves[key] for key in LOOP_CASES}


# Zero cycle

def zero_cycle(outs, row="zero_cycle_leakage"):
    """{corner: [(temperature, figure in pA)]}, one run for each corner over the same temperatures"""
    corners = {}
    for out in outs:
        points = {}
        for (name, where), value in spec_values(out).items():
            if name != row:
                continue
            corner, parameters = parse_where(where)
            if set(parameters) != {"temp"}:
                raise RunError(f"{out}: {row} at {where} is not set by temperature alone")
            points.setdefault(corner, []).append((parameters["temp"], value))
        if len(points) != 1:
            raise RunError(f"{out} holds {row} at {len(points)} corners, not one")
        (corner, curve), = points.items()
        if corner in corners:
            raise RunError(f"corner {corner} is given twice")
        corners[corner] = sorted(curve)

    temperatures = {tuple(t for t, _ in curve) for curve in corners.values()}
    if len(temperatures) != 1:
        raise RunError("the corners were not run at the same temperatures")
    if len(next(iter(temperatures))) < MIN_TEMPERATURES:
        raise RunError(f"fewer than {MIN_TEMPERATURES} temperatures")
    return corners


def row_limits(name, path=LIMITS):
    """(min, max) of a specification row, None where it has no such bound"""
    try:
        with open(path, "rb") as handle:
            rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == name]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from None
    if len(rows) != 1:
        raise RunError(f"{path} has {len(rows)} rows named {name}")
    return rows[0].get("min"), rows[0].get("max")


# Drawing

def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot.subplots(rows, 1, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI, sharex=True)


def save(fig, path, caption):
    fig.text(0.01, 0.012, caption, fontsize=6.5, color="0.35")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    close(fig, path)


def close(fig, path):
    import matplotlib.pyplot as pyplot
    pyplot.close(fig)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def draw_transfer(path, points, range_a, transistor, caption):
    fig, axis = figure()
    axis.step([point[0] * 1e12 for point in points], [point[1] for point in points], where="post",
              linewidth=1, label="real-number model")
    axis.plot([current * 1e12 for current, _ in range_a], [code for _, code in range_a], "o",
              markerfacecolor="none", markersize=7, label="range_a bench, transistors")
    axis.plot([100], [transistor], "x", markersize=7, color="C3", label="model bench's transistor conversion")
    axis.set_xlabel("input current (pA)")
    axis.set_ylabel("code")
    axis.set_xlim(0, IREF_A * 1e12)
    axis.set_ylim(0, CODES)
    axis.set_title("Range A transfer curve at tt")
    axis.legend(loc="upper left")
    save(fig, path, caption)


def draw_inl(path, inl, points_per_lsb, caption):
    fig, axis = figure()
    axis.plot([code for code, _ in inl], [value for _, value in inl], linewidth=1)
    worst = max((value for _, value in inl), key=abs)
    axis.set_xlabel("code edge")
    axis.set_ylabel("INL (LSB)")
    axis.set_xlim(0, CODES)
    axis.set_title(f"Range A INL of the model at tt, worst {worst:+.3f} LSB, {points_per_lsb} sweep points per LSB")
    save(fig, path, caption)


def draw_loop_gain(path, curves, caption):
    fig, (magnitude, phase) = figure(rows=2)
    for (range_b, cin), curve in curves.items():
        label = (f"{FEEDBACK[range_b]}, cin {cin * 1e12:g} pF: {curve['margin_deg']:.1f} deg "
                 f"at {curve['crossover_hz'] / 1e6:.2f} MHz")
        style = "-" if cin == 0 else "--"
        magnitude.semilogx(curve["frequency"], curve["gain_db"], style, color=f"C{range_b}", linewidth=1,
                           label=label)
        phase.semilogx(curve["frequency"], curve["phase_deg"], style, color=f"C{range_b}", linewidth=1)
        magnitude.plot(curve["crossover_hz"], 0, "o", color=f"C{range_b}", markersize=3)
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    phase.axhline(-180, color="0.5", linewidth=0.6)
    magnitude.set_ylabel("magnitude (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Integrator loop gain at tt, integrate phase, phase margin at the 0 dB crossing")
    magnitude.legend(fontsize=6.5, loc="lower left")
    save(fig, path, caption)


def draw_zero_cycle(path, corners, limits, caption):
    fig, axis = figure()

    # The figures sit far inside the limit, so an inset shows them at their own scale.
    inset = axis.inset_axes([0.12, 0.6, 0.55, 0.25])
    for corner, curve in corners.items():
        temperatures, values = [t for t, _ in curve], [value for _, value in curve]
        axis.plot(temperatures, values, "o-", markersize=4, linewidth=1, label=corner)
        inset.plot(temperatures, values, "o-", markersize=3, linewidth=1)
    inset.tick_params(labelsize=6.5)
    inset.set_title("the same, zoomed (pA)", fontsize=6.5, pad=2)
    inset.grid(True, alpha=0.3)

    low, high = limits
    axis.axhline(low, color="C3", linestyle="--", linewidth=1)
    axis.axhline(high, color="C3", linestyle="--", linewidth=1, label=f"limit {low:g} to {high:g} pA")
    margin = 0.1 * (high - low)
    axis.set_ylim(low - margin, high + margin)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("zero_b.leak_pa (pA)")
    axis.set_title("Range B zero-cycle figure (N0 less the pedestal, as an input current)")
    axis.legend(loc="lower right")
    save(fig, path, caption)


def draw_layout(path, gds, layer_properties, caption):
    import klayout.db
    import klayout.lay
    import matplotlib.image

    view = klayout.lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cell = view.active_cellview().cell
    box = cell.dbbox()
    if box.empty():
        raise RunError(f"{gds} has nothing drawn in {cell.name}")
    width, height = box.width(), box.height()

    fig, axis = figure()
    axis.grid(False)
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{cell.name}, {width:.1f} by {height:.1f} um")
    fig.text(0.01, 0.012, caption, fontsize=6.5, color="0.35")
    fig.tight_layout(rect=(0, 0.04, 1, 1))

    # Widen the box to the axes' shape, so KLayout renders exactly the area the axes show.
    position = axis.get_position()
    pixels_x, pixels_y = round(position.width * WIDTH_PX), round(position.height * HEIGHT_PX)
    scale = max(width / pixels_x, height / pixels_y) * 1.04
    centre = box.center()
    shown = klayout.db.DBox(centre.x - scale * pixels_x / 2, centre.y - scale * pixels_y / 2,
                      centre.x + scale * pixels_x / 2, centre.y + scale * pixels_y / 2)
    with tempfile.TemporaryDirectory() as folder:
        picture = Path(folder) / "layout.png"
        view.save_image_with_options(str(picture), pixels_x, pixels_y, 0, 1, 0, shown, False)
        image = matplotlib.image.imread(picture)
    axis.imshow(image, extent=(shown.left, shown.right, shown.bottom, shown.top), interpolation="none")
    axis.set_xlim(shown.left, shown.right)
    axis.set_ylim(shown.bottom, shown.top)
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    close(fig, path)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="run folder of the model bench at tt")
    parser.add_argument("--range-a", required=True, help="run folder of the range_a bench at tt")
    parser.add_argument("--loop", required=True, help="run folder of the loop bench at tt")
    parser.add_argument("--zero", nargs="+", required=True, help="run folders of zero_b, one for each corner")
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn blocks' GDS")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--target", default="make plots", help="what made the runs, for the caption")
    args = parser.parse_args(argv)

    # every input is read before anything is drawn
    points, inl, transistor = model_transfer(args.model)
    range_a = range_a_codes(args.range_a)
    curves = loop_gain(args.loop)
    corners = zero_cycle(args.zero)
    limits = row_limits("zero_cycle_leakage")
    if None in limits:
        raise RunError(f"zero_cycle_leakage in {LIMITS} has no upper and lower bound")
    gds = {cell: Path(args.gds) / f"{cell}.gds" for cell in DRAWN}
    for path in gds.values():
        if not path.is_file():
            raise RunError(f"{path} is missing (make layout)")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / LAYER_PROPERTIES).is_file():
        raise RunError(f"no layer properties at $PDK_ROOT/{LAYER_PROPERTIES}")
    points_per_lsb = round(IREF_A / CODES / (points[1][0] - points[0][0]))

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    head = f"{args.target}, commit {commit()}"
    draw_transfer(out / "transfer.png", points, range_a, transistor,
                  f"{head}: model and range_a at tt, {args.model} and {args.range_a}")
    draw_inl(out / "inl.png", inl, points_per_lsb, f"{head}: model at tt, {args.model}")
    draw_loop_gain(out / "loop_gain.png", curves, f"{head}: loop at tt, extracted blocks, {args.loop}")
    draw_zero_cycle(out / "zero_cycle.png", corners, limits,
                    f"{head}: zero_b at {', '.join(corners)}, {', '.join(args.zero)}")
    for cell, path in gds.items():
        draw_layout(out / f"layout_{cell}.png", path, Path(pdk_root) / LAYER_PROPERTIES,
                    f"{head}: {path}, from layout/{cell}.py")

    # figures for the datasheet text
    worst = max((value for _, value in inl), key=abs)
    print(f"inl_worst_lsb = {worst:.4g}")
    for name, (current, code) in zip(RANGE_A_POINTS, range_a):
        print(f"range_a_{name} = {code:g}")
    print(f"transistor_code_100 = {transistor:g}")
    for (range_b, cin), curve in curves.items():
        print(f"loop range_b={range_b} cin={cin:g}: margin {curve['margin_deg']:.2f} deg, "
              f"crossover {curve['crossover_hz']:.4g} Hz")
    for corner, curve in corners.items():
        print(f"zero_b {corner}: " + ", ".join(f"{t:g} C {value:.4g} pA" for t, value in curve))


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)

"""Model bench: block parameters at this corner, the real-number model, and one transistor conversion"""

import csv
import os
import subprocess
import sys
from pathlib import Path

from measure import decks
from measure.figures import read_figures
from measure.inl import nonlinearity, worst

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT = 1500

# deck, its parameters and the figures read from it
BLOCKS = {
    "switches": ("benches/switches.sp", {}, ["q_kick_fc", "q_input_off_fc", "vos_ota_mv"]),
    "switches_off": ("benches/switches_off.sp", {}, ["i_sum_zero_fa"]),
    "sink_dc": ("benches/sink_dc.sp", {}, ["i_lost_fa", "i_sum_dump_fa", "rout_ohm"]),
    "comparator": ("benches/comparator.sp", {}, ["offset_mv", "delay_a_ns", "logic_ns", "delay_b_us"]),
    "loop": ("benches/loop.sp", {"cin": 0, "range_b": 0}, ["a0_db"]),
    "cap_bank": ("benches/cap_bank.sp", {}, ["cf_a_ff", "cf_b_ff"]),
    "sink": ("benches/sink.sp", {}, ["q_steer_fc"]),
    "convert": ("benches/model_convert.sp", {}, ["code_100", "n0"]),
}
MODEL_SOURCES = ["rtl/sequencer.sv", "model/channel.sv", "benches/model_tb.sv"]


def run_blocks(work, header, netlist):
    """Every block deck, one after another, with the long transistor conversion, the last entry, beside them"""
    figures = {}
    deck, params, _ = BLOCKS["convert"]
    convert = decks.start(ROOT / deck, work / "convert", ROOT, header, netlist, params)
    try:
        for name, (deck, params, names) in BLOCKS.items():
            if name == "convert":
                process = convert
            else:
                process = decks.start(ROOT / deck, work / name, ROOT, header, netlist, params)
            figures[name] = read_figures(decks.finish(process, work / name, TIMEOUT), names)
    finally:
        if convert.poll() is None:
            convert.kill()
    return figures


def model_parameters(figures):
    """channel_model parameters in SI units"""
    switches, leak, sink = figures["switches"], figures["switches_off"], figures["sink_dc"]
    comparator = figures["comparator"]
    return {
        "CF_A": figures["cap_bank"]["cf_a_ff"] * 1e-15,
        "CF_B": figures["cap_bank"]["cf_b_ff"] * 1e-15,
        "A0": 10 ** (figures["loop"]["a0_db"] / 20),
        "ILEAK": (leak["i_sum_zero_fa"] + sink["i_sum_dump_fa"]) * 1e-15,
        "QKICK": switches["q_kick_fc"] * 1e-15,
        "QINPUT_OFF": switches["q_input_off_fc"] * 1e-15,
        "QSTEER": figures["sink"]["q_steer_fc"] * 1e-15,
        "ILOST": sink["i_lost_fa"] * 1e-15,
        "ROUT": sink["rout_ohm"],
        "VOS_OTA": switches["vos_ota_mv"] * 1e-3,
        "VOS_COMP": comparator["offset_mv"] * 1e-3,
        "TD_A": (comparator["delay_a_ns"] + comparator["logic_ns"]) * 1e-9,
        "TD_B": comparator["delay_b_us"] * 1e-6 + comparator["logic_ns"] * 1e-9,
    }


def run_model(work, parameters):
    """The model bench in Icarus: the main code, its N0 and the swept points"""
    work.mkdir(parents=True, exist_ok=True)
    image = work / "model_tb.vvp"
    overrides = [f"-Pmodel_tb.{name}={value:.12e}" for name, value in parameters.items()]
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *overrides, *MODEL_SOURCES],
        cwd=ROOT, check=True, timeout=300,
    )
    result = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True, timeout=600)
    (work / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "ERROR" in result.stdout:
        raise RuntimeError(f"model bench failed, see {work / 'model.log'}")

    points = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "point":
            if len(fields) != 4:
                raise ValueError(f"garbled point line: {line}")
            points.append((float(fields[1]), int(fields[2]), int(fields[3])))
    main = read_figures(result.stdout, ["model_code", "model_n0"])
    if not points:
        raise ValueError("the model bench printed no transfer curve")
    return main, points


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])

    figures = run_blocks(work, header, netlist)
    parameters = model_parameters(figures)
    model, points = run_model(work / "model", parameters)

    # INL over the codes below overflow
    inl, dnl = nonlinearity([(current, code) for current, code, over in points if not over])
    with open(work / "transfer.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["iin_a", "code", "over"])
        writer.writerows(points)
    with open(work / "inl.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "inl_lsb"])
        writer.writerows((k + 1, value) for k, value in enumerate(inl))

    transistor = figures["convert"]
    printed = {
        "cf_a_ff": figures["cap_bank"]["cf_a_ff"],
        "cf_b_ff": figures["cap_bank"]["cf_b_ff"],
        "a0_db": figures["loop"]["a0_db"],
        "ileak_fa": parameters["ILEAK"] * 1e15,
        "ilost_fa": figures["sink_dc"]["i_lost_fa"],
        "rout_ohm": figures["sink_dc"]["rout_ohm"],
        "q_kick_fc": figures["switches"]["q_kick_fc"],
        "q_input_off_fc": figures["switches"]["q_input_off_fc"],
        "q_steer_fc": figures["sink"]["q_steer_fc"],
        "vos_ota_mv": figures["switches"]["vos_ota_mv"],
        "vos_comp_mv": figures["comparator"]["offset_mv"],
        "td_a_ns": parameters["TD_A"] * 1e9,
        "td_b_us": parameters["TD_B"] * 1e6,
        "model_code": model["model_code"],
        "model_n0": model["model_n0"],
        "transistor_code": transistor["code_100"],
        "transistor_n0": transistor["n0"],
        "code_diff": model["model_code"] - transistor["code_100"],
        "n0_diff": model["model_n0"] - transistor["n0"],
        "inl_lsb": abs(worst(inl)),
        "dnl_lsb": abs(worst(dnl)),
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

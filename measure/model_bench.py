"""Model bench: block parameters at this corner, the real-number model, and a transistor conversion in each range

With --blocks it stops before the transistor conversions: the block figures, the model's
parameters and its own codes, in about a minute a corner where the conversions take
thirteen. The rows on the model's parameters, and the fault that moves one, use that run.
"""

import csv
import os
import subprocess
import sys
from pathlib import Path

from measure import decks
from measure.figures import read_figures
from measure.inl import nonlinearity, worst

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT = 1800

# deck, its parameters and the figures read from it
# The loop runs with 10 pF at the input read the OTA's unity-gain frequency as each range's integrator loads it.
BLOCKS = {
    "switches": ("benches/switches.sp", {}, ["q_kick_fc", "q_input_off_fc", "vos_ota_mv"]),
    "switches_off": ("benches/switches_off.sp", {}, ["i_sum_zero_fa"]),
    "sink_dc": ("benches/sink_dc.sp", {}, ["i_lost_fa", "i_sum_dump_fa", "rout_ohm"]),
    "comparator": ("benches/comparator.sp", {}, ["offset_mv", "delay_a_ns", "logic_ns", "delay_b_us"]),
    "loop": ("benches/loop.sp", {"cin": 0, "range_b": 0}, ["a0_db", "gm_us"]),
    "loop_a": ("benches/loop.sp", {"cin": 1e-11, "range_b": 0}, ["fu_hz"]),
    "loop_b": ("benches/loop.sp", {"cin": 1e-11, "range_b": 1}, ["fu_hz"]),
    "cap_bank": ("benches/cap_bank.sp", {}, ["cf_a_ff", "cf_b_ff"]),
    "sink": ("benches/sink.sp", {}, ["q_steer_fc"]),
    "convert": ("benches/model_convert.sp", {}, ["code_100", "n0", "frac_err_100"]),
    "convert_b": ("benches/model_convert_b.sp", {}, ["code_9p5", "n0", "frac_err_9p5"]),
}
CONVERSIONS = ("convert", "convert_b")
BLOCKS_AT_ONCE = 4
MODEL_FIGURES = ["model_code", "model_n0", "model_frac", "model_code_b", "model_n0_b", "model_frac_b"]
MODEL_SOURCES = ["rtl/sequencer.sv", "model/channel.sv", "benches/model_tb.sv"]


def run_blocks(work, header, netlist, conversions=True):
    """Every block deck, and with conversions the two long transistor conversions beside them

    With the conversions (about thirteen minutes) the block decks run one after another
    beside them, since they finish long before. Without, up to BLOCKS_AT_ONCE block decks
    run at a time, because the three loop decks and the comparator take about a minute each.
    """
    figures = {}
    started = {}
    long_runs = CONVERSIONS if conversions else ()
    waiting = [name for name in BLOCKS if name not in CONVERSIONS]
    at_once = 1 if conversions else BLOCKS_AT_ONCE

    def start(name):
        deck, params, _ = BLOCKS[name]
        started[name] = decks.start(ROOT / deck, work / name, ROOT, header, netlist, params)

    def finish(name):
        figures[name] = read_figures(decks.finish(started[name], work / name, TIMEOUT), BLOCKS[name][2])

    try:
        for name in long_runs:
            start(name)
        running = []
        while waiting or running:
            while waiting and len(running) < at_once:
                running.append(waiting.pop(0))
                start(running[-1])
            finish(running.pop(0))
        for name in long_runs:
            finish(name)
    finally:
        for process in started.values():
            if process.poll() is None:
                process.kill()
    return figures


def model_parameters(figures):
    """channel_model parameters in SI units"""
    switches, leak, sink = figures["switches"], figures["switches_off"], figures["sink_dc"]
    comparator = figures["comparator"]
    return {
        "CF_A": figures["cap_bank"]["cf_a_ff"] * 1e-15,
        "CF_B": figures["cap_bank"]["cf_b_ff"] * 1e-15,
        "A0": 10 ** (figures["loop"]["a0_db"] / 20),
        "GM": figures["loop"]["gm_us"] * 1e-6,
        "FU_A": figures["loop_a"]["fu_hz"],
        "FU_B": figures["loop_b"]["fu_hz"],
        "ILEAK": leak["i_sum_zero_fa"] * 1e-15,
        "IDUMP": sink["i_sum_dump_fa"] * 1e-15,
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


def read_model_log(text):
    """The model bench's figures and its transfer curve; a missing figure or a garbled point raises ValueError"""
    points = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "point":
            if len(fields) != 4:
                raise ValueError(f"garbled point line: {line}")
            points.append((float(fields[1]), int(fields[2]), int(fields[3])))
    if not points:
        raise ValueError("the model bench printed no transfer curve")
    return read_figures(text, MODEL_FIGURES), points


def run_model(work, parameters):
    """The model bench in Icarus: both ranges' codes, N0 and fractions, and the range A transfer curve"""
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
    return read_model_log(result.stdout)


def main(argv):
    conversions = "--blocks" not in argv[1:]
    unknown = [arg for arg in argv[1:] if arg != "--blocks"]
    if unknown:
        raise ValueError(f"unknown arguments: {' '.join(unknown)}")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])

    figures = run_blocks(work, header, netlist, conversions)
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

    printed = {
        "cf_a_ff": figures["cap_bank"]["cf_a_ff"],
        "cf_b_ff": figures["cap_bank"]["cf_b_ff"],
        "a0_db": figures["loop"]["a0_db"],
        "gm_us": figures["loop"]["gm_us"],
        "fu_a_mhz": parameters["FU_A"] * 1e-6,
        "fu_b_mhz": parameters["FU_B"] * 1e-6,
        "ileak_fa": (parameters["ILEAK"] + parameters["IDUMP"]) * 1e15,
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
        "model_frac_100": model["model_frac"],
        "model_code_9p5": model["model_code_b"],
        "model_n0_b": model["model_n0_b"],
        "model_frac_9p5": model["model_frac_b"],
        "inl_lsb": abs(worst(inl)),
        "dnl_lsb": abs(worst(dnl)),
    }
    if conversions:
        printed.update(agreement(model, figures["convert"], figures["convert_b"]))
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


def agreement(model, transistor, transistor_b):
    """The model's codes and fractions less the transistors', in each range"""
    return {
        "transistor_code": transistor["code_100"],
        "transistor_n0": transistor["n0"],
        "code_diff": model["model_code"] - transistor["code_100"],
        "n0_diff": model["model_n0"] - transistor["n0"],
        "transistor_frac_100": transistor["frac_err_100"],
        "frac_diff_a": model["model_frac"] - transistor["frac_err_100"],
        "transistor_code_9p5": transistor_b["code_9p5"],
        "transistor_n0_b": transistor_b["n0"],
        "code_diff_b": model["model_code_b"] - transistor_b["code_9p5"],
        "transistor_frac_9p5": transistor_b["frac_err_9p5"],
        "frac_diff_b": model["model_frac_b"] - transistor_b["frac_err_9p5"],
    }


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

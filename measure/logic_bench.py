"""Logic bench and reset test of the sequencer in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT = 300

LOGIC_SOURCES = ["rtl/sequencer.sv", "model/channel.sv", "benches/logic_tb.sv"]
RESET_SOURCES = ["rtl/sequencer.sv", "benches/reset_tb.sv"]

# The zero_bad case moves the comparator threshold 40 mV below the reset level, and the dark case puts half an
# LSB of range B at IN as dark current.
CASES = {
    "logic": (LOGIC_SOURCES, []),
    "zero_bad": (LOGIC_SOURCES, ["-Plogic_tb.VOS_COMP=-0.1"]),
    "dark": (LOGIC_SOURCES, ["-Plogic_tb.DARK_LSB=0.5"]),
    "reset": (RESET_SOURCES, []),
}
SELF_CHECKING = ("logic", "zero_bad", "dark")


def read_count(text, name):
    """The count printed once as "name = N"; missing, repeated or garbled lines raise ValueError"""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise ValueError(f"{name} is not printed")
    if len(lines) > 1:
        raise ValueError(f"{name} is printed {len(lines)} times")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise ValueError(f"garbled line: {lines[0]}")
    return int(match.group(1))


def run_case(work, name, sources, overrides, timeout=TIMEOUT):
    """Compile and run one bench, return its output"""
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{name}.vvp"
    log = work / f"{name}.log"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *overrides, *sources],
        cwd=ROOT, capture_output=True, text=True, timeout=timeout,
    )
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise RuntimeError(f"{name} does not compile, see {log}")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{name} did not finish in {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name} exited with {result.returncode}, see {log}")
    return result.stdout


def logic_figures(outputs):
    """Figures from the outputs of every case, checked for consistency"""
    failures = checks = 0
    for name in SELF_CHECKING:
        text = outputs[name]
        count = read_count(text, "failures")
        made = read_count(text, "checks")
        listed = sum(line.startswith("FAIL") for line in text.splitlines())
        if made == 0:
            raise ValueError(f"{name} made no checks")
        if listed != count:
            raise ValueError(f"{name} lists {listed} failures but counts {count}")
        failures += count
        checks += made

    reset = outputs["reset"]
    if read_count(reset, "start_unknowns") == 0:
        raise ValueError("the reset test did not start from unknown flops")
    return {
        "failures": failures,
        "checks": checks,
        "reset_unknowns": read_count(reset, "reset_unknowns"),
        "release_unknowns": read_count(reset, "release_unknowns"),
        "reset_not_idle": read_count(reset, "reset_not_idle"),
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    outputs = {name: run_case(work, name, sources, overrides) for name, (sources, overrides) in CASES.items()}
    figures = logic_figures(outputs)

    for name in CASES:
        for line in outputs[name].splitlines():
            if line.startswith("FAIL"):
                print(f"{name}: {line}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

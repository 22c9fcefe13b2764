"""Block decks of the project run inside a command bench, on signoff's header and netlist"""

import os
import re
import subprocess
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
STDCELL = "sg13g2_stdcell.spice"


def netlist_cells(netlist):
    """Names of the subcircuits that a netlist defines"""
    return {match.group(1).lower() for line in Path(netlist).read_text().splitlines() if (match := SUBCKT.match(line))}


def stdcell_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / STDCELL
    if not path.is_file():
        raise FileNotFoundError(path)
    return path


def _inline(path, root, cells, lines):
    for line in Path(path).read_text().splitlines():
        line = line.replace("$ROOT", str(root))
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = match.group(1).strip("\"'")
        name = Path(target).name
        if name == STDCELL:
            continue
        if Path(target).parent.name == "cells" and Path(target).stem.lower() in cells:
            continue
        else:
            included = Path(target) if Path(target).is_absolute() else Path(path).parent / target
            if not included.is_file():
                raise FileNotFoundError(f"{path} includes {target}, which is missing")
            _inline(included, root, cells, lines)


def compose(deck, root, header, netlist, params=None, stdcell=None):
    """A deck's text with signoff's header, netlist and the given parameters after its title line.

    Includes of the project are inlined with $ROOT replaced, includes of cells that the netlist defines are
    dropped, and the kit's standard cells are included from the PDK.
    """
    cells = netlist_cells(netlist)
    lines = []
    _inline(deck, root, cells, lines)
    if not lines or lines[0].lstrip().startswith("."):
        raise ValueError(f"{deck} has no title line")
    head = [lines[0], f".include {header}", f".include {netlist}", f".include {stdcell or stdcell_path()}"]
    head += [f".param {name} = {value}" for name, value in (params or {}).items()]
    return "\n".join(head + lines[1:]) + "\n"


def start(deck, work, root, header, netlist, params=None):
    """Write the composed deck into its own folder and start ngspice on it"""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(compose(deck, root, header, netlist, params))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(work / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT, env=env)


def finish(process, work, timeout):
    """Wait for a run and return its log, raising on a failed or stuck run"""
    try:
        code = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        raise RuntimeError(f"{work} did not finish in {timeout} s") from None
    text = (Path(work) / "run.log").read_text(errors="replace")
    if code != 0:
        raise RuntimeError(f"ngspice exited with {code} in {work}")
    for marker in ("ERROR:", "d_cosim failed", "Error: ", "simulation(s) aborted"):
        if marker in text:
            raise RuntimeError(f"{work}: '{marker}' in the log")
    return text

#!/usr/bin/env python3

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ROOT / "rtl" / "solcim_sar.sv"
SYNTHESIS = ROOT / "flow" / "synth.tcl"
KIT = "sky130_fd_sc_hd__"
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
TIME_LIMIT = 600                     # s for each compile or run
SHOWN_LINES = 20

# top module, its sources, the figures that it prints
RUNS = [
    ("sar_bench", [HERE / "sar_bench.sv", HERE / "column_model.sv", RTL], ["failures", "reset_spacing_ns"]),
    ("sar_reset", [HERE / "sar_reset.sv", RTL], ["reset_unknowns"]),
]

FIGURE = re.compile(r"^(\w+) = (-?[0-9]+(?:\.[0-9]+)?)$")


class CheckError(Exception):
    pass


def cell_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set, so the clock-gate cell has no model")
    folder = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / name for name in CELL_FILES]


def run_tool(command, log, folder):
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{log.stem} ran past {TIME_LIMIT} s")
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-SHOWN_LINES:])
        raise CheckError(f"{log.stem} exited with {result.returncode}:\n{tail}")
    return result.stdout


def simulate(top, sources, names, folder):
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise CheckError("missing source: " + ", ".join(missing))
    program = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top, "-o", str(program)]
    command += [str(path) for path in sources]
    for library in cell_models():
        command += ["-l", str(library)]
    run_tool(command, folder / f"{top}.compile.log", folder)
    output = run_tool(["vvp", "-n", str(program)], folder / f"{top}.log", folder)

    lines = output.splitlines()
    if f"{top}: end of run" not in lines:
        tail = "\n".join(lines[-SHOWN_LINES:])
        raise CheckError(f"{top} stopped before its end:\n{tail}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in figures:
                raise CheckError(f"{top} printed {match.group(1)} twice")
            figures[match.group(1)] = match.group(2)
    absent = [name for name in names if name not in figures]
    if absent:
        raise CheckError(f"{top} printed no {', '.join(absent)}")
    for line in lines:
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)
    return figures


def driver(module, bit):
    """The cell and its type that drive one bit of the synthesised module, or None for a port."""
    for name, cell in module["cells"].items():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "output" and bit in cell["connections"].get(pin, []):
                return name, cell
    return None


def done_gates(netlist):
    """Cells other than buffers between done and the flop that drives it, in Yosys's JSON netlist."""
    try:
        module = json.loads(Path(netlist).read_text())["modules"]["solcim_sar"]
        bit = module["ports"]["done"]["bits"][0]
    except (OSError, ValueError, KeyError, IndexError) as error:
        raise CheckError(f"no done port in {netlist}: {error}") from None
    gates = 0
    for _ in range(len(module["cells"]) + 1):
        found = driver(module, bit)
        if found is None:
            raise CheckError(f"done reaches no flop in {netlist}")
        name, cell = found
        kind = cell["type"].removeprefix(KIT)
        if kind.startswith("df"):
            return gates
        if not kind.startswith(("buf_", "clkbuf_")):
            gates += 1
        inputs = [pin for pin, direction in cell["port_directions"].items() if direction == "input"]
        if len(inputs) != 1:
            raise CheckError(f"done passes {name}, a {kind} with {len(inputs)} inputs, before any flop")
        bit = cell["connections"][inputs[0]][0]
    raise CheckError(f"done goes round a loop in {netlist}")


def synthesise(folder):
    """The logic through the synthesis that the standby bench uses, into folder."""
    if shutil.which("yosys") is None:
        raise CheckError("yosys is not on the path")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(folder / "synth.log"), "-c", str(SYNTHESIS)],
                                cwd=ROOT, env=os.environ | {"SYNTH_DIR": str(folder)}, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"synthesis ran past {TIME_LIMIT} s")
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-SHOWN_LINES:])
        raise CheckError(f"synthesis exited with {result.returncode}:\n{tail}")
    return folder / "solcim_sar.json"


def run_all(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CheckError(f"{tool} is not on the path")
    figures = {}
    for top, sources, names in RUNS:
        figures.update(simulate(top, sources, names, folder))
    figures["done_gates"] = str(done_gates(synthesise(folder / "synth")))
    return figures


def main():
    given = os.environ.get("SIGNOFF_DIR")
    try:
        if given:
            folder = Path(given)
            folder.mkdir(parents=True, exist_ok=True)
            figures = run_all(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="sar_logic_") as scratch:
                figures = run_all(Path(scratch))
    except CheckError as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

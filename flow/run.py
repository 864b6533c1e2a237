#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PERIODS = 8                          # 10 us each
WORKLOADS = {"binary": 1, "fourbit": 4}   # conversions a period
GROUPS = ("clock", "sequential", "combinational")


class Failed(Exception):
    pass


def run(command, log, **options):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        raise Failed(f"{command[0]} exited with {done.returncode}; see {log}")
    return log.read_text()


def number(pattern, text, source):
    found = re.findall(pattern, text, re.M)
    if not found or not math.isfinite(value := float(found[-1])):
        raise Failed(f"no finite number for {pattern!r} in {source}")
    return value


def main():
    if missing := [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]:
        raise Failed(f"{' and '.join(missing)} not set")
    flow_home = os.environ["FLOW_HOME"]
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # FLOW
    # make lvs is left out because it fails as installed. KLayout stops reading the platform's CDL at a
    # pin-count mismatch (conb_1 called from macro_sparecell), before it compares anything.
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work / 'orfs'}",
            f"SOLCIM_ROOT={ROOT}", "NUM_CORES=2"]
    run([*make, "finish"], work / "orfs.log")
    libraries = {}
    for corner in ("slow", "fast"):
        log = work / f"print_{corner}.log"
        found = re.search(rf"^{corner.upper()}_LIB_FILES: *(\S+) *$", run([*make, f"print-{corner.upper()}_LIB_FILES"], log), re.M)
        if not found:
            raise Failed(f"the flow names no single {corner} Liberty; see {log}")
        libraries[corner] = found[1]
    results = work / "orfs/results/sky130hd/solcim_sar/base"
    logs = work / "orfs/logs/sky130hd/solcim_sar/base"

    # ROUTING
    try:
        routed = json.loads((logs / "5_2_route.json").read_text())
        violations = float(routed["detailedroute__route__drc_errors"])
    except (OSError, ValueError, KeyError) as error:
        raise Failed(f"no routing violations in {logs}/5_2_route.json: {error}") from None

    # TIMING
    # One OpenSTA session for each corner, on the routed netlist and its parasitics. The derates come with the SDC.
    design = {"NETLIST": str(results / "6_final.v"), "SDC": str(results / "6_final.sdc"),
              "SPEF": str(results / "6_final.spef")}
    setup, hold = [], []
    for corner, library in libraries.items():
        log = work / f"sta_{corner}.log"
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")], log,
                   env=os.environ | design | {"LIBERTY": library})
        setup.append(number(r"^worst slack max (\S+)", text, log))
        hold.append(number(r"^worst slack min (\S+)", text, log))

    # WORKLOADS
    # Zero-delay cells and a unit delay in every flop, so the clock tree's buffers cannot race the data.
    models = kit / "verilog"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(work / "power_bench.vvp"),
         str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"), design["NETLIST"],
         str(FLOW / "power_bench.sv")], work / "iverilog.log")
    powers = {}
    for workload, planes in WORKLOADS.items():
        vcd = work / f"power_{workload}.vcd"
        log = work / f"vvp_{workload}.log"
        text = run(["vvp", "-n", str(work / "power_bench.vvp"), f"+vcd={vcd}", f"+planes={planes}"], log)
        if number(r"^conversions = (\d+)", text, log) != PERIODS * planes:
            raise Failed(f"the {workload} workload finished the wrong number of conversions; see {log}")

        # POWER
        log = work / f"sta_power_{workload}.log"
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")], log,
                   env=os.environ | design | {"LIBERTY": str(kit / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
                                              "VCD": str(vcd)})
        if number(r"^Annotated (\d+) pin activities", text, log) == 0:
            raise Failed(f"the {workload} workload annotated no pin; see {log}")
        powers[workload] = {group: number(rf"^{group.capitalize()}\s+\S+\s+\S+\s+\S+\s+(\S+)", text, log)
                            for group in GROUPS}
        powers[workload]["total"] = number(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, log)

    print(f"route_violations = {violations:g}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"logic_power_uw = {powers['binary']['total'] * 1e6:.4f}")
    for group in GROUPS:
        print(f"logic_{group}_uw = {powers['binary'][group] * 1e6:.4f}")
    print(f"logic_power_fourbit_uw = {powers['fourbit']['total'] * 1e6:.4f}")
    # cells of the routed netlist: flops, latches, clock gates (the RTL's OR gates) and delay cells
    netlist = Path(design["NETLIST"]).read_text()
    for kind, pattern in (("flops", r"df\w+"), ("latches", r"dlx\w+"), ("clock_gates", r"or2b\w+"),
                          ("delay_cells", r"(?:clkdly|dlygate|dlymetal)\w+")):
        cells = re.findall(rf"^\s*sky130_fd_sc_hd__{pattern}\s", netlist, re.M)
        print(f"logic_{kind} = {len(cells)}")


if __name__ == "__main__":
    try:
        main()
    except Failed as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)

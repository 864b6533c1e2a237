import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))

import run_logic  # noqa: E402


def module(folder, name, body):
    path = folder / f"{name}.sv"
    path.write_text(f"module {name};\n    initial begin\n{body}\n    end\nendmodule\n")
    return path


def test_figures_of_a_finished_run(tmp_path):
    source = module(tmp_path, "good", '$display("failures = 0");\n$display("good: end of run");')
    assert run_logic.simulate("good", [source], ["failures"], tmp_path) == {"failures": "0"}


def test_a_run_that_stops_early_fails(tmp_path):
    source = module(tmp_path, "early", '$display("failures = 0");\n$finish;')
    with pytest.raises(run_logic.CheckError, match="before its end"):
        run_logic.simulate("early", [source], ["failures"], tmp_path)


def test_a_missing_figure_fails(tmp_path):
    source = module(tmp_path, "silent", '$display("silent: end of run");')
    with pytest.raises(run_logic.CheckError, match="printed no failures"):
        run_logic.simulate("silent", [source], ["failures"], tmp_path)


def test_a_figure_printed_twice_fails(tmp_path):
    source = module(tmp_path, "twice", '$display("failures = 0");\n$display("failures = 3");\n$display("twice: end of run");')
    with pytest.raises(run_logic.CheckError, match="twice"):
        run_logic.simulate("twice", [source], ["failures"], tmp_path)


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(run_logic.CheckError, match="missing source"):
        run_logic.simulate("absent", [tmp_path / "absent.sv"], ["failures"], tmp_path)


def test_a_source_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n    initial begin\nendmodule\n")
    with pytest.raises(run_logic.CheckError, match="exited"):
        run_logic.simulate("broken", [source], ["failures"], tmp_path)


# DONE IN THE SYNTHESISED NETLIST

KIT = "sky130_fd_sc_hd__"


def netlist(folder, cells, done_bit=10):
    """A Yosys JSON netlist of solcim_sar whose done port is net done_bit; cells: name -> (type, pins)."""
    module = {"ports": {"done": {"direction": "output", "bits": [done_bit]}}, "cells": {}}
    for name, (kind, pins) in cells.items():
        module["cells"][name] = {
            "type": KIT + kind,
            "port_directions": {pin: direction for pin, (direction, _) in pins.items()},
            "connections": {pin: [bit] for pin, (_, bit) in pins.items()},
        }
    path = folder / "solcim_sar.json"
    path.write_text(json.dumps({"modules": {"solcim_sar": module}}))
    return path


FLOP = ("dfrtp_1", {"CLK": ("input", 2), "D": ("input", 3), "RESET_B": ("input", 4), "Q": ("output", 5)})


def test_done_straight_from_a_flop_has_no_gate(tmp_path):
    assert run_logic.done_gates(netlist(tmp_path, {"done_flop": FLOP}, done_bit=5)) == 0


def test_buffers_after_the_flop_are_not_gates(tmp_path):
    cells = {"done_flop": FLOP, "port_buffer": ("buf_1", {"A": ("input", 5), "X": ("output", 10)})}
    assert run_logic.done_gates(netlist(tmp_path, cells)) == 0


def test_a_decode_before_done_counts(tmp_path):
    cells = {"done_flop": FLOP, "inverter": ("inv_1", {"A": ("input", 5), "Y": ("output", 6)}),
             "port_buffer": ("buf_1", {"A": ("input", 6), "X": ("output", 10)})}
    assert run_logic.done_gates(netlist(tmp_path, cells)) == 1


def test_a_gate_of_several_inputs_before_done_fails(tmp_path):
    cells = {"step_decode": ("and4_1", {"A": ("input", 1), "B": ("input", 2), "C": ("input", 3),
                                        "D": ("input", 4), "X": ("output", 10)})}
    with pytest.raises(run_logic.CheckError, match="4 inputs"):
        run_logic.done_gates(netlist(tmp_path, cells))


def test_done_from_a_port_fails(tmp_path):
    with pytest.raises(run_logic.CheckError, match="no flop"):
        run_logic.done_gates(netlist(tmp_path, {}))


def test_a_netlist_without_done_fails(tmp_path):
    path = tmp_path / "solcim_sar.json"
    path.write_text(json.dumps({"modules": {"solcim_sar": {"ports": {}, "cells": {}}}}))
    with pytest.raises(run_logic.CheckError, match="no done port"):
        run_logic.done_gates(path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(run_logic.CheckError):
        run_logic.done_gates(tmp_path / "absent.json")

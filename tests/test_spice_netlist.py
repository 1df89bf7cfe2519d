import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "spice_netlist.py"

KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def design(cells):
    return {
        "modules": {
            "top": {
                "ports": {
                    "CLK": {"direction": "input", "bits": [2]},
                    "D": {"direction": "input", "bits": [3, 4]},
                    "Q": {"direction": "output", "bits": [5, 6]},
                    "ECHO": {"direction": "output", "bits": [2]},
                },
                "cells": cells,
                "netnames": {"inner": {"bits": [7], "hide_name": 0}},
            }
        }
    }


def run(tmp_path, cells):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "top.json").write_text(json.dumps(design(cells)))
    out = tmp_path / "top.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "top.json"), "top", "--kit", str(tmp_path / "kit.spice"), "-o", str(out)],
        capture_output=True,
        text=True,
    )
    return result, out


def test_ports_follow_the_kit_and_buses_run_msb_first(tmp_path):
    # yosys lists a bus least significant bit first
    cells = {
        "u1": {"type": "sg13g2_inv_1", "connections": {"A": [3], "Y": [7]}},
        "u2": {"type": "sg13g2_dfrbpq_1", "connections": {"D": [7], "CLK": [2], "RESET_B": ["1"], "Q": [6]}},
        "u3": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [5]}},
    }
    result, out = run(tmp_path, cells)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[1] == ".subckt top CLK D_1 D_0 Q_1 Q_0 ECHO VDDL VSS"
    assert "x1 inner D_0 VDDL VSS sg13g2_inv_1" in lines
    assert "x2 Q_1 CLK inner VDDL VDDL VSS sg13g2_dfrbpq_1" in lines
    assert "x3 Q_0 D_1 VDDL VSS sg13g2_inv_1" in lines


def test_output_tied_to_input_gets_a_buffer(tmp_path):
    result, out = run(tmp_path, {})
    assert result.returncode == 0, result.stderr
    assert "xport_ECHO ECHO CLK VDDL VSS sg13g2_buf_1" in out.read_text()


def test_unknown_cell_fails(tmp_path):
    result, _ = run(tmp_path, {"u1": {"type": "sg13g2_nand9_1", "connections": {"A": [3]}}})
    assert result.returncode != 0
    assert "not a kit cell" in result.stderr


def test_unconnected_pin_fails(tmp_path):
    result, _ = run(tmp_path, {"u1": {"type": "sg13g2_inv_1", "connections": {"A": [3]}}})
    assert result.returncode != 0
    assert "unconnected" in result.stderr


def test_garbled_json_fails(tmp_path):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "top.json").write_text("{ not json")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "top.json"), "top", "--kit", str(tmp_path / "kit.spice"), "-o", str(tmp_path / "o.spice")],
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gates_to_spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def load():
    return json.loads((CASES / "two_gates.json").read_text())


def pins():
    return gates_to_spice.cell_pins(CASES / "cells.spice")


def test_pins_follow_the_cell_order():
    text = gates_to_spice.convert(load(), "pair", ["a", "q1", "q0"], pins())
    lines = text.splitlines()
    assert lines[0] == ".subckt pair a q1 q0 vdd vss"
    assert "x0 q0 a vdd vss sg13g2_inv_1" in lines
    assert "x1 q1 vdd vss sg13g2_tielo" in lines


def test_port_order_is_the_callers():
    text = gates_to_spice.convert(load(), "pair", ["q0", "q1", "a"], pins())
    assert text.splitlines()[0] == ".subckt pair q0 q1 a vdd vss"


def test_missing_port_fails():
    with pytest.raises(ValueError, match="port list differs"):
        gates_to_spice.convert(load(), "pair", ["a", "q1"], pins())


def test_unknown_cell_fails():
    netlist = load()
    netlist["modules"]["pair"]["cells"]["$inv"]["type"] = "nokit_inv"
    with pytest.raises(ValueError, match="does not have"):
        gates_to_spice.convert(netlist, "pair", ["a", "q1", "q0"], pins())


def test_constant_fails():
    netlist = load()
    netlist["modules"]["pair"]["cells"]["$inv"]["connections"]["A"] = ["0"]
    with pytest.raises(ValueError, match="constant"):
        gates_to_spice.convert(netlist, "pair", ["a", "q1", "q0"], pins())


def test_garbled_json_fails(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text('{"modules": ')
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "gates_to_spice.py"), str(bad),
         str(CASES / "cells.spice"), str(tmp_path / "out.spice"), "--top", "pair", "--ports", "a"],
        capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "gates_to_spice" in result.stderr


def test_port_bits_follow_the_callers_order():
    module = load()["modules"]["pair"]
    bits = gates_to_spice.port_bits(module, ["q0", "a", "q1"])
    assert list(bits) == ["q0", "a", "q1"]
    assert bits["q1"] == ("q", 1, 4, "output")
    assert bits["a"] == ("a", 0, 2, "input")


def test_instances_are_the_subcircuit_body():
    text = gates_to_spice.convert(load(), "pair", ["a", "q1", "q0"], pins())
    body = gates_to_spice.instances(load()["modules"]["pair"], pins())
    assert text.splitlines()[1:-1] == body

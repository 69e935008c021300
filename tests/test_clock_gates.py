"""The mapped controller's gated clocks: every flip-flop clock is clk, its inverse, or a gate of
clk and a latch that is open only while that gate holds its output inactive."""

import json
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import liberty  # noqa: E402

NETLIST = ROOT / "build" / "horde_ctrl.json"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def evaluate(function, values):
    """A Liberty function of one output with the pins in values."""
    text = re.sub(r"\s+", " ", function.strip())
    text = re.sub(r"(?<=[\w)])\s+(?=[\w(!])", " & ", text)
    text = text.replace("*", "&").replace("+", "|")
    text = re.sub(r"\b([A-Za-z_]\w*)\b", lambda match: str(int(values[match[1]])), text)
    text = text.replace("!", "1 ^ ")
    return int(eval(text, {"__builtins__": {}})) & 1  # noqa: S307


def outputs(library, kind):
    return {pin: group.attrs["function"] for pin, group in library.pins(kind).items()
            if group.attrs.get("direction") == "output" and "function" in group.attrs}


@pytest.fixture(scope="module")
def mapped():
    if not NETLIST.exists() or not LIBERTY.exists():
        pytest.skip("needs make build and the kit's Liberty")
    module = json.loads(NETLIST.read_text())["modules"]["horde_ctrl"]
    library = liberty.Library(LIBERTY)
    driver = {}
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if library.direction(cell["type"], pin) == "output":
                driver[bits[0]] = (name, cell, pin)
    return module, library, driver


def clk_phase(module, library, driver, bit):
    """True if bit is clk, False if it is an inverter of clk, None otherwise."""
    clk = module["ports"]["clk"]["bits"][0]
    if bit == clk:
        return True
    if bit in driver:
        _, cell, pin = driver[bit]
        inputs = {p: b[0] for p, b in cell["connections"].items() if p != pin}
        if list(inputs.values()) == [clk] and evaluate(outputs(library, cell["type"])[pin], {next(iter(inputs)): 1}) == 0:
            return False
    return None


def latch_open_at(module, library, driver, bit):
    """The clk level at which the latch that drives bit is open."""
    name, cell, _ = driver[bit]
    group = library.cell(cell["type"]).each("latch")
    assert group, f"{name} ({cell['type']}) is no latch"
    enable = group[0].attrs["enable"]
    gate_pins = [pin for pin in cell["connections"] if re.search(rf"\b{pin}\b", enable)]
    assert len(gate_pins) == 1, f"{name}: enable {enable}"
    phase = clk_phase(module, library, driver, cell["connections"][gate_pins[0]][0])
    assert phase is not None, f"latch {name} is not opened by clk"
    for level in (0, 1):
        if evaluate(enable, {gate_pins[0]: level if phase else 1 - level}):
            return level
    raise AssertionError(f"latch {name} never opens")


def test_every_flip_flop_clock_is_clk_or_a_safe_gate(mapped):
    module, library, driver = mapped
    clk = module["ports"]["clk"]["bits"][0]
    gates = set()
    for name, cell in module["cells"].items():
        ff = library.cell(cell["type"]).each("ff")
        if not ff:
            continue
        assert ff[0].attrs["clocked_on"] == "CLK", f"{name} is no rising-edge flip-flop"
        bit = cell["connections"]["CLK"][0]
        if clk_phase(module, library, driver, bit) is not None:
            continue
        gate, gcell, out = driver[bit]
        inputs = {p: b[0] for p, b in gcell["connections"].items() if p != out}
        clk_pins = [p for p, b in inputs.items() if b == clk]
        assert len(inputs) == 2 and len(clk_pins) == 1, f"clock of {name} comes from {gate} ({gcell['type']})"
        en_pin = next(p for p in inputs if p not in clk_pins)
        open_level = latch_open_at(module, library, driver, inputs[en_pin])
        function = outputs(library, gcell["type"])[out]
        # while the latch is open, the gated clock is held low whatever it passes
        held = {evaluate(function, {clk_pins[0]: open_level, en_pin: en}) for en in (0, 1)}
        assert held == {0}, f"{gate} is not held low while its latch is open"
        closed = [evaluate(function, {clk_pins[0]: 1 - open_level, en_pin: en}) for en in (0, 1)]
        assert closed == [0, 1], f"{gate} does not pass its clk edge while enabled"
        gates.add(gate)
    # the SAR register, the counters and the run counters of both edges
    assert len(gates) == 4


def test_evaluate_reads_the_kit_forms():
    assert evaluate("!(A+!B_N)", {"A": 0, "B_N": 1}) == 1
    assert evaluate("!(A+!B_N)", {"A": 1, "B_N": 1}) == 0
    assert evaluate("(A*B)", {"A": 1, "B": 1}) == 1
    assert evaluate("A B", {"A": 1, "B": 0}) == 0
    assert evaluate("!GATE_N", {"GATE_N": 0}) == 1

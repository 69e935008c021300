import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ctrl_views  # noqa: E402
import gates_to_spice  # noqa: E402
import liberty  # noqa: E402

CASES = ROOT / "tests" / "cases"
PORTS = ["clk", "d", "q1", "q0"]


def approx(value):
    # pytest's default absolute tolerance of 1e-12 would pass any femtofarad
    return pytest.approx(value, rel=1e-6, abs=0)


def load():
    return json.loads((CASES / "ctl.json").read_text())


def module():
    return load()["modules"]["ctl"]


def tiny():
    return liberty.Library(CASES / "tiny.lib")


def pins():
    return gates_to_spice.cell_pins(CASES / "ctl_cells.spice")


def build(netlist=None, ports=PORTS, library=None):
    return ctrl_views.views(netlist or load(), "ctl", ports, pins(), library or tiny(), "$ROOT/build/ctl.vvp", "t_buf")


def test_liberty_units_and_pins():
    library = tiny()
    assert library.farad == 1e-12
    assert library.second == 1e-9
    assert library.capacitance("t_dff", "CLK") == approx(3e-15)
    assert library.direction("t_dff", "Q") == "output"
    assert library.functional("t_dff")
    assert not library.functional("t_gate")


def test_femtofarad_unit_scales(tmp_path):
    text = (CASES / "tiny.lib").read_text().replace("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)")
    (tmp_path / "ff.lib").write_text(text)
    assert liberty.Library(tmp_path / "ff.lib").capacitance("t_dff", "CLK") == approx(3e-18)


def test_clock_load_counts_every_flip_flop():
    loads = ctrl_views.pin_loads(module(), tiny(), PORTS)
    assert loads["clk"] == approx(6e-15)
    assert loads["d"] == approx(3.5e-15)
    assert set(loads) == {"clk", "d"}


def test_buffer_edges_are_full_swing():
    edges, pin_in, pin_out = ctrl_views.buffer_edges(tiny(), "t_buf")
    assert (pin_in, pin_out) == ("A", "X")
    # 20-80 % transitions of 15 and 9 ps into 2.5 fF
    assert edges["rise"] == approx(25e-12)
    assert edges["fall"] == approx(15e-12)


def test_wrapper_puts_the_first_port_on_the_top_bit():
    text, ins, outs = ctrl_views.wrapper(module(), "ctl", PORTS, "ctl_cosim")
    assert ins == ["clk", "d"] and outs == ["q1", "q0"]
    assert "input [1:0] din," in text and "output [1:0] dout" in text
    assert ".clk(din[1])" in text and ".d(din[0])" in text
    assert ".\\q[1] (dout[1])" in text and ".\\q[0] (dout[0])" in text


def test_wrapper_follows_a_swapped_port_order():
    text, ins, outs = ctrl_views.wrapper(module(), "ctl", ["d", "clk", "q0", "q1"], "ctl_cosim")
    assert ".d(din[1])" in text and ".clk(din[0])" in text
    assert ".\\q[0] (dout[1])" in text and ".\\q[1] (dout[0])" in text


def test_wrapper_joins_a_vector_port_top_bit_first():
    netlist = load()
    ports = netlist["modules"]["ctl"]["ports"]
    ports["q"] = {"direction": "output", "bits": ports.pop("q[0]")["bits"] + ports.pop("q[1]")["bits"]}
    text, _, outs = ctrl_views.wrapper(netlist["modules"]["ctl"], "ctl", ["clk", "d", "q0", "q1"], "ctl_cosim")
    assert outs == ["q0", "q1"]
    assert ".q({dout[0], dout[1]})" in text


def test_spice_holds_both_views():
    text, _, loads, _ = build()
    lines = text.splitlines()
    assert ".option xtrtol=7" in lines[:lines.index(".subckt ctl clk d q1 q0 vdd vss")]
    top = lines.index(".subckt ctl clk d q1 q0 vdd vss")
    assert lines[top + 1] == ".if (1==logic_gates)"
    els, end = lines.index(".else"), lines.index(".endif")
    kit = lines[top + 2:els]
    assert "x0 q0 clk d vdd vss t_dff" in kit and len(kit) == 3
    cosim = lines[els + 1:end]
    assert "cpin_clk clk vss 6f" in cosim
    assert "cpin_d d vss 3.5f" in cosim
    assert "abridge_in [clk d] [d_clk d_d] ctrl_adc" in cosim
    assert "agates [d_clk d_d] [q_q1 q_q0] ctrl_gates" in cosim
    assert "abridge_out [q_q1 q_q0] [a_q1 a_q0] ctrl_dac" in cosim
    assert "xout_q1 q1 a_q1 vdd vss t_buf" in cosim
    assert any('sim_args=["$ROOT/build/ctl.vvp"] delay=10p' in line for line in cosim)
    assert any("in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p" in line for line in cosim)
    assert any("out_high={vdd}" in line and "t_rise=25p t_fall=15p" in line for line in cosim)
    assert lines[-1] == ".ends ctl"


def test_unknown_cell_in_liberty_fails():
    netlist = load()
    netlist["modules"]["ctl"]["cells"]["$inv"]["type"] = "t_missing"
    with pytest.raises(ValueError, match="t_missing"):
        ctrl_views.pin_loads(netlist["modules"]["ctl"], tiny(), PORTS)


def test_pin_without_capacitance_fails():
    netlist = load()
    netlist["modules"]["ctl"]["cells"]["$inv"]["type"] = "t_nocap"
    with pytest.raises(ValueError, match="no capacitance"):
        ctrl_views.pin_loads(netlist["modules"]["ctl"], tiny(), PORTS)


def test_cell_without_function_fails():
    netlist = load()
    netlist["modules"]["ctl"]["cells"]["$gate"] = {"type": "t_gate", "connections": {"CLK": [2], "GCLK": [7]}}
    with pytest.raises(ValueError, match="without a function"):
        ctrl_views.check_outputs(netlist["modules"]["ctl"], tiny(), PORTS)


def test_undriven_output_fails():
    netlist = load()
    del netlist["modules"]["ctl"]["cells"]["$ff1"]
    with pytest.raises(ValueError, match="q1 is driven by no cell"):
        ctrl_views.check_outputs(netlist["modules"]["ctl"], tiny(), PORTS)


def test_missing_port_fails():
    with pytest.raises(ValueError, match="port list differs"):
        build(ports=["clk", "d", "q1"])


def test_garbled_liberty_fails(tmp_path):
    text = (CASES / "tiny.lib").read_text()
    (tmp_path / "cut.lib").write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        liberty.Library(tmp_path / "cut.lib")


def test_liberty_without_load_unit_fails(tmp_path):
    text = (CASES / "tiny.lib").read_text().replace("capacitive_load_unit (1,pf);", "")
    (tmp_path / "nounit.lib").write_text(text)
    with pytest.raises(ValueError, match="capacitive_load_unit"):
        liberty.Library(tmp_path / "nounit.lib")


def test_verilog_needs_the_top_module():
    wrap, _, _ = ctrl_views.wrapper(module(), "ctl", PORTS, "ctl_cosim")
    with pytest.raises(ValueError, match="not in the functional"):
        ctrl_views.verilog("module other(); endmodule\n", wrap, "ctl")
    text = ctrl_views.verilog((CASES / "ctl_func.v").read_text(), wrap, "ctl")
    assert text.startswith("`timescale 1ns/1ps\n")


def run_main(tmp_path, liberty_path):
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "ctrl_views.py"), str(CASES / "ctl.json"), str(CASES / "ctl_cells.spice"),
         str(liberty_path), str(CASES / "ctl_func.v"), str(tmp_path / "ctl.spice"), str(tmp_path / "ctl.v"),
         "--top", "ctl", "--ports", " ".join(PORTS), "--vvp", str(tmp_path / "ctl.vvp"), "--buffer", "t_buf"],
        capture_output=True, text=True,
    )


def test_missing_liberty_exits_with_an_error(tmp_path):
    result = run_main(tmp_path, tmp_path / "absent.lib")
    assert result.returncode == 1
    assert "ctrl_views" in result.stderr
    assert not (tmp_path / "ctl.spice").exists()


def test_garbled_liberty_exits_with_an_error(tmp_path):
    (tmp_path / "bad.lib").write_text("library (x) { cell (a) { pin (A) { direction : input; }")
    result = run_main(tmp_path, tmp_path / "bad.lib")
    assert result.returncode == 1
    assert "ctrl_views" in result.stderr


def test_main_writes_both_files(tmp_path):
    result = run_main(tmp_path, CASES / "tiny.lib")
    assert result.returncode == 0, result.stderr
    assert "pin loads clk 6f, d 3.5f" in result.stdout
    assert (tmp_path / "ctl.spice").read_text().startswith("* generated by scripts/ctrl_views.py")
    assert "module ctl_cosim (" in (tmp_path / "ctl.v").read_text()


RESET_GATES = """module rctl(clk, rst_n, q0, q1);
  input clk;
  input rst_n;
  output q0;
  output q1;
  reg q0;
  reg q1;
  always @(posedge clk, negedge rst_n)
    if (!rst_n) q0 <= 1'b0;
    else q0 <= ~q0;
  always @(posedge clk, negedge rst_n)
    if (!rst_n) q1 <= 1'b1;
    else q1 <= ~q1;
endmodule
"""

RESET_PORTS = {"clk": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
               "q0": {"direction": "output", "bits": [4]}, "q1": {"direction": "output", "bits": [5]}}


def test_reset_probe_finds_the_outputs_high_in_reset():
    module = {"ports": RESET_PORTS, "cells": {}, "netnames": {}}
    values = ctrl_views.reset_probe(RESET_GATES, module, "rctl", ["clk", "rst_n", "q1", "q0"], "rst_n")
    assert values == {"q1": 1, "q0": 0}


def test_reset_probe_rejects_an_output_free_in_reset():
    module = {"ports": RESET_PORTS, "cells": {}, "netnames": {}}
    gates = RESET_GATES.replace("always @(posedge clk, negedge rst_n)\n    if (!rst_n) q1 <= 1'b1;\n    else q1 <= ~q1;",
                                "always @(*) q1 = clk;")
    assert gates != RESET_GATES
    with pytest.raises(ValueError, match="q1 has no fixed value in reset"):
        ctrl_views.reset_probe(gates, module, "rctl", ["clk", "rst_n", "q1", "q0"], "rst_n")


def test_reset_probe_needs_the_reset_port():
    module = {"ports": RESET_PORTS, "cells": {}, "netnames": {}}
    with pytest.raises(ValueError, match="reset rst is not an input"):
        ctrl_views.reset_probe(RESET_GATES, module, "rctl", ["clk", "rst_n", "q1", "q0"], "rst")


def test_output_high_in_reset_leaves_inverted():
    text, wrap, _, _ = ctrl_views.views(load(), "ctl", PORTS, pins(), tiny(), "x.vvp", "t_buf", "t_inv", {"q1": 1, "q0": 0})
    lines = text.splitlines()
    assert "agates [d_clk d_d] [qn_q1 q_q0] ctrl_gates" in lines
    assert "xout_q1 q1 an_q1 vdd vss t_inv" in lines
    assert "xout_q0 q0 a_q0 vdd vss t_buf" in lines
    assert "assign dout[1] = ~q1_true;" in wrap and ".\\q[1] (q1_true)" in wrap and ".\\q[0] (dout[0])" in wrap


def test_cosim_view_runs_in_ngspice(tmp_path):
    """q0 follows d and q1 its inverse, so swapped input or output bits show; q1 leaves inverted."""
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is needed for this test"
    text, wrap, _, _ = ctrl_views.views(load(), "ctl", PORTS, pins(), tiny(), str(tmp_path / "ctl.vvp"), "t_buf", "t_inv",
                                        {"q1": 1, "q0": 0})
    (tmp_path / "ctl.spice").write_text(text)
    (tmp_path / "ctl.v").write_text(ctrl_views.verilog((CASES / "ctl_func.v").read_text(), wrap, "ctl"))
    subprocess.run(["iverilog", "-g2012", "-s", "ctl_cosim", "-o", str(tmp_path / "ctl.vvp"), str(tmp_path / "ctl.v")], check=True)
    # ngspice expands the branch that .if leaves out too, so the kit cells need stand-ins
    cells = ".subckt t_buf X A VDD VSS\nb1 X 0 v=v(A)\n.ends\n.subckt t_inv Y A VDD VSS\nb1 Y 0 v=1.2-v(A)\n.ends\n"
    cells += ".subckt t_dff Q CLK D VDD VSS\nr1 Q 0 1meg\n.ends\n"
    deck = f"""cosim pin order
.param vdd=1.2 logic_gates=0
{cells}.include {tmp_path / 'ctl.spice'}
vclk clk 0 pulse(0 1.2 10n 100p 100p 9.9n 20n)
vd d 0 pwl(0 0 25n 0 25.1n 1.2 45n 1.2 45.1n 0)
x1 clk d q1 q0 0 0 ctl
.tran 0.1n 80n
.control
run
meas tran q1z find v(q1) at=0
meas tran q0a find v(q0) at=40n
meas tran q1a find v(q1) at=40n
meas tran q0b find v(q0) at=60n
meas tran q1b find v(q1) at=60n
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    names = ("q1z", "q0a", "q1a", "q0b", "q1b")
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0] in names:
            values[words[0]] = float(words[2])
    assert set(values) == set(names), result.stdout + result.stderr
    # d_cosim's outputs are 0 at the operating point, so only the inverted path starts high
    assert values["q1z"] > 1.1
    # clk rises at 30 ns with d high and at 50 ns with d low
    assert values["q0a"] > 1.1 and values["q1a"] < 0.1
    assert values["q0b"] < 0.1 and values["q1b"] > 1.1


def gated():
    """ctl with q0's flip-flop on clk gated by a latch open while clk is low and an and2."""
    netlist = load()
    cells = netlist["modules"]["ctl"]["cells"]
    cells["$latch"] = {"type": "t_latch", "connections": {"D": [3], "GATE_N": [2], "Q": [7]}}
    cells["$and"] = {"type": "t_and", "connections": {"A": [2], "B": [7], "X": [8]}}
    cells["$ff0"]["connections"]["CLK"] = [8]
    netlist["modules"]["ctl"]["netnames"] |= {"en_l": {"bits": [7]}, "gclk": {"bits": [8]}}
    return netlist


def test_latch_cell_has_a_function():
    library = tiny()
    assert library.functional("t_latch")
    assert library.direction("t_latch", "GATE_N") == "input"


def test_clock_gate_passes_both_views():
    netlist = gated()
    ctrl_views.check_outputs(netlist["modules"]["ctl"], tiny(), PORTS)
    loads = ctrl_views.pin_loads(netlist["modules"]["ctl"], tiny(), PORTS)
    # one flip-flop, the latch gate and the and2 on clk; d reaches the latch too
    assert loads["clk"] == approx(3e-15 + 1.8e-15 + 1.6e-15)
    assert loads["d"] == approx(3.5e-15 + 1.2e-15)
    text, _, _, _ = build(netlist)
    lines = text.splitlines()
    kit = lines[lines.index(".if (1==logic_gates)") + 1:lines.index(".else")]
    assert "x4 en_l d clk vdd vss t_latch" in kit
    assert "x0 gclk clk en_l vdd vss t_and" in kit
    assert "x1 q0 gclk d vdd vss t_dff" in kit

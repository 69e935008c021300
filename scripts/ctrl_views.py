#!/usr/bin/env python3
"""Write both views of a mapped gate netlist into one SPICE subcircuit, chosen by a parameter.

The first view is the netlist as kit standard cells (gates_to_spice). The second runs the
same netlist in ngspice's d_cosim under Icarus: every input keeps its summed Liberty pin load
and enters through an adc bridge, every output leaves through a dac bridge with a kit
buffer's edges into a kit buffer, or into a kit inverter where the output is high in reset.
"""

import argparse
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gates_to_spice  # noqa: E402
from liberty import Library  # noqa: E402

COSIM_DELAY = 10e-12
ADC_DELAY = 1e-12
SLEW_STEPS = 20
# ngspice's default trtol, which it drops to 1 for the whole circuit once an A device is in it
XTRTOL = 7


def pin_loads(module, library, ports):
    """Summed input pin capacitance (F) that the gate netlist hangs on each input port."""
    bits = gates_to_spice.port_bits(module, ports)
    wanted = {bit: label for label, (_, _, bit, direction) in bits.items() if direction == "input"}
    loads = dict.fromkeys(wanted.values(), 0.0)
    for name, cell in sorted(module["cells"].items()):
        for pin, nets in cell["connections"].items():
            hit = [wanted[bit] for bit in nets if bit in wanted]
            if not hit:
                continue
            if library.direction(cell["type"], pin) != "input":
                raise ValueError(f"cell {name} drives the input port {hit[0]} from its pin {pin}")
            for label in hit:
                loads[label] += library.capacitance(cell["type"], pin)
    return loads


def check_outputs(module, library, ports):
    """Every output port is driven by a cell output, and every cell has a function to simulate."""
    driven = set()
    for name, cell in module["cells"].items():
        if not library.functional(cell["type"]):
            raise ValueError(f"cell {name} is {cell['type']}, which has an output without a function")
        for pin, nets in cell["connections"].items():
            if library.direction(cell["type"], pin) == "output":
                driven.update(bit for bit in nets if not isinstance(bit, str))
    for label, (_, _, bit, direction) in gates_to_spice.port_bits(module, ports).items():
        if direction == "output" and bit not in driven:
            raise ValueError(f"output port {label} is driven by no cell")


def buffer_edges(library, buffer):
    """Full-swing ramp times (s) of a kit buffer that drives another one's input."""
    pins = library.pins(buffer)
    inputs = [pin for pin, group in pins.items() if group.attrs.get("direction") == "input"]
    outputs = [pin for pin, group in pins.items() if group.attrs.get("direction") == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise ValueError(f"{buffer} is not a buffer with one input and one output")
    load = library.capacitance(buffer, inputs[0])
    edges = {}
    for edge in ("rise", "fall"):
        span = library.slew_span(edge)
        ramp = 0.0
        # its input edge is another buffer's, so iterate to the fixed point
        for _ in range(SLEW_STEPS):
            slew = library.transition(buffer, outputs[0], inputs[0], edge, ramp * span, load)
            ramp = slew / span
        edges[edge] = ramp
    return edges, inputs[0], outputs[0]


def one_way(library, pins, cell):
    """The input and output pin of a one-input cell, in the order of its kit SPICE."""
    if cell not in pins:
        raise ValueError(f"the kit has no {cell} in its SPICE")
    ins = [pin for pin in pins[cell] if pin not in ("VDD", "VSS") and library.direction(cell, pin) == "input"]
    outs = [pin for pin in pins[cell] if pin not in ("VDD", "VSS") and library.direction(cell, pin) == "output"]
    if len(ins) != 1 or len(outs) != 1:
        raise ValueError(f"{cell} is not a cell with one input and one output")
    return ins[0], outs[0]


def reset_probe(gates_text, module, top, ports, reset, active=0):
    """Each output's value with the reset input held active, from Icarus, under two input patterns."""
    text, ins, outs = wrapper(module, top, ports, "probe_dut")
    if reset not in ins:
        raise ValueError(f"reset {reset} is not an input port")
    bit = len(ins) - 1 - ins.index(reset)
    patterns = []
    for level in (0, 1):
        value = "".join(str(active) if len(ins) - 1 - index == bit else str(level) for index in range(len(ins)))
        patterns.append(f"    din = {len(ins)}'b{value}; #1 $display(\"probe %b\", dout);")
    bench = ["module probe;", f"  reg [{len(ins) - 1}:0] din;", f"  wire [{len(outs) - 1}:0] dout;",
             "  probe_dut dut (.din(din), .dout(dout));", "  initial begin", *patterns, "    $finish;", "  end", "endmodule"]
    with tempfile.TemporaryDirectory() as folder:
        source = Path(folder) / "probe.v"
        source.write_text(verilog(gates_text, text, top) + "\n".join(bench) + "\n")
        build = subprocess.run(["iverilog", "-g2012", "-s", "probe", "-o", str(Path(folder) / "probe.vvp"), str(source)],
                               capture_output=True, text=True)
        if build.returncode:
            raise ValueError(f"iverilog failed on the reset probe: {build.stderr.strip()}")
        run = subprocess.run(["vvp", "-n", str(Path(folder) / "probe.vvp")], capture_output=True, text=True)
    words = [line.split()[1] for line in run.stdout.splitlines() if line.startswith("probe ")]
    if run.returncode or len(words) != 2:
        raise ValueError(f"the reset probe did not run: {run.stdout.strip()} {run.stderr.strip()}")
    values = {}
    for index, label in enumerate(outs):
        seen = {word[index] for word in words}
        if len(seen) != 1 or seen - {"0", "1"}:
            raise ValueError(f"output {label} has no fixed value in reset ({'/'.join(sorted(seen))})")
        values[label] = int(seen.pop())
    return values


def verilog_name(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def wrapper(module, top, ports, name, inverted=()):
    """A module with one input and one output vector; the first port in a list is its top bit.

    The outputs named in inverted leave the vector inverted."""
    bits = gates_to_spice.port_bits(module, ports)
    ins = [label for label, entry in bits.items() if entry[3] == "input"]
    outs = [label for label, entry in bits.items() if entry[3] == "output"]
    if [entry[3] for entry in bits.values() if entry[3] not in ("input", "output")]:
        raise ValueError("inout ports have no place in the co-simulated view")
    place = {label: f"din[{len(ins) - 1 - index}]" for index, label in enumerate(ins)}
    place |= {label: f"dout[{len(outs) - 1 - index}]" for index, label in enumerate(outs)}
    if unknown := sorted(set(inverted) - set(outs)):
        raise ValueError(f"cannot invert {unknown}: not outputs")
    flipped = [label for label in outs if label in inverted]
    for label in flipped:
        place[label] = f"{label}_true"
    connections = []
    for port, entry in module["ports"].items():
        labels = {(bit_index): label for label, (owner, bit_index, _, _) in bits.items() if owner == port}
        wires = [place[labels[index]] for index in reversed(range(len(entry["bits"])))]
        wire = wires[0] if len(wires) == 1 else "{" + ", ".join(wires) + "}"
        connections.append(f"    .{verilog_name(port)}({wire})")
    lines = [f"module {name} (", f"    input [{len(ins) - 1}:0] din,", f"    output [{len(outs) - 1}:0] dout", ");"]
    lines += [f"  wire {label}_true;" for label in flipped]
    lines += [f"  assign dout[{len(outs) - 1 - outs.index(label)}] = ~{label}_true;" for label in flipped]
    lines += [f"  {top} gates (", ",\n".join(connections), "  );", "endmodule"]
    return "\n".join(lines) + "\n", ins, outs


def verilog(gates_text, wrapper_text, top):
    if not re.search(rf"(?m)^\s*module\s+{re.escape(top)}\b", gates_text):
        raise ValueError(f"module {top} is not in the functional gate netlist")
    if "`timescale" in gates_text:
        raise ValueError("the functional gate netlist has a timescale of its own")
    return "`timescale 1ns/1ps\n\n" + gates_text.rstrip() + "\n\n" + wrapper_text


def farads(value):
    return f"{value * 1e15:.4g}f"


def seconds(value):
    return f"{value * 1e12:.4g}p"


def cosim_lines(loads, ins, outs, edges, cells, vvp):
    """cells maps each output to (kit cell, its input pin, its output pin, its SPICE pin list, inverted)."""
    prefix = {label: "n_" if cells[label][4] else "_" for label in outs}
    digital = ["q" + prefix[label] + label for label in outs]
    analog = ["a" + prefix[label] + label for label in outs]
    lines = ["* pin loads of the gate netlist (typical Liberty)"]
    lines += [f"cpin_{label} {label} vss {farads(loads[label])}" for label in ins if loads[label] > 0]
    lines += [
        f"abridge_in [{' '.join(ins)}] [{' '.join('d_' + label for label in ins)}] ctrl_adc",
        f"agates [{' '.join('d_' + label for label in ins)}] [{' '.join(digital)}] ctrl_gates",
        f"abridge_out [{' '.join(digital)}] [{' '.join(analog)}] ctrl_dac",
    ]
    for label, node in zip(outs, analog):
        cell, pin_in, pin_out, order, _ = cells[label]
        nodes = {"VDD": "vdd", "VSS": "vss", pin_in: node, pin_out: label}
        lines.append(f"xout_{label} {' '.join(nodes[pin] for pin in order)} {cell}")
    lines += [
        f".model ctrl_adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={seconds(ADC_DELAY)} fall_delay={seconds(ADC_DELAY)})",
        f'.model ctrl_gates d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay={seconds(COSIM_DELAY)})',
        f".model ctrl_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 input_load=0"
        f" t_rise={seconds(edges['rise'])} t_fall={seconds(edges['fall'])})",
    ]
    return lines


def views(netlist, top, ports, pins, library, vvp, buffer="sg13g2_buf_1", inverter="sg13g2_inv_1", resets=None,
          selector="logic_gates", cosim_name=None):
    """The SPICE text with both views, the Verilog wrapper, the pin loads and the edges.

    d_cosim's outputs are 0 at the operating point, so an output that is high in reset (resets)
    leaves the model inverted and passes a kit inverter."""
    module = gates_to_spice.module_of(netlist, top)
    gates_to_spice.port_bits(module, ports)
    check_outputs(module, library, ports)
    loads = pin_loads(module, library, ports)
    edges, _, _ = buffer_edges(library, buffer)
    high = [label for label, value in (resets or {}).items() if value]
    wrap, ins, outs = wrapper(module, top, ports, cosim_name or f"{top}_cosim", high)
    cells = {}
    for label in outs:
        cell = inverter if label in high else buffer
        cells[label] = (cell, *one_way(library, pins, cell), pins[cell], label in high)
    # written 1==name so that signoff's scan for a parameter's use reads the name
    lines = ["* the analog blocks keep the step control that they have beside the kit-cell view",
             f".option xtrtol={XTRTOL}", f".subckt {top} {' '.join(ports)} vdd vss", f".if (1=={selector})"]
    lines += gates_to_spice.instances(module, pins)
    lines.append(".else")
    lines += cosim_lines(loads, ins, outs, edges, cells, vvp)
    lines += [".endif", f".ends {top}"]
    return "\n".join(lines) + "\n", wrap, loads, edges


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("json", help="mapped gate netlist written by Yosys")
    parser.add_argument("cells", help="the kit's standard-cell SPICE")
    parser.add_argument("liberty", help="the kit's typical Liberty")
    parser.add_argument("gates", help="functional Verilog of the same netlist, written by Yosys")
    parser.add_argument("spice", help="SPICE output")
    parser.add_argument("verilog", help="Verilog output for iverilog")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="port order, blank-separated")
    parser.add_argument("--vvp", required=True, help="the compiled Verilog as d_cosim reads it")
    parser.add_argument("--buffer", default="sg13g2_buf_1")
    parser.add_argument("--inverter", default="sg13g2_inv_1")
    parser.add_argument("--reset", help="active-low reset input; outputs high in reset leave through the inverter")
    parser.add_argument("--selector", default="logic_gates")
    args = parser.parse_args(argv)

    with open(args.json) as handle:
        netlist = json.load(handle)
    with open(args.gates) as handle:
        gates_text = handle.read()
    library = Library(args.liberty)
    ports = args.ports.split()
    module = gates_to_spice.module_of(netlist, args.top)
    gates_to_spice.port_bits(module, ports)
    resets = reset_probe(gates_text, module, args.top, ports, args.reset) if args.reset else None
    text, wrap, loads, edges = views(netlist, args.top, ports, gates_to_spice.cell_pins(args.cells), library, args.vvp,
                                     args.buffer, args.inverter, resets, args.selector)
    source = verilog(gates_text, wrap, args.top)
    with open(args.verilog, "w") as handle:
        handle.write(source)
    with open(args.spice, "w") as handle:
        handle.write(f"* generated by scripts/ctrl_views.py from {args.json} and {args.liberty}\n")
        handle.write(f"* {args.selector} = 1: kit cells; otherwise the gates in d_cosim ({args.verilog})\n")
        handle.write(text)
    summary = ", ".join(f"{label} {farads(value)}" for label, value in loads.items())
    print(f"ctrl_views: pin loads {summary}; edges {seconds(edges['rise'])} rise, {seconds(edges['fall'])} fall")
    if resets:
        print("ctrl_views: high in reset, through the inverter: " + (", ".join(label for label, value in resets.items() if value) or "none"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, KeyError, json.JSONDecodeError, OSError) as error:
        print(f"ctrl_views: {error}", file=sys.stderr)
        sys.exit(1)

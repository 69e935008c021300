# HORDE

HORDE is a supply-droop capture macro on IHP SG13G2. It records the lowest voltage that a
1.0 V digital-LDO rail reaches after a load step and returns it as an 8-bit code of 4 mV LSB
against a 1.024 V reference, read as `(code + 0.5) * 4 mV`. A toggle-type peak hold samples the
rail on both edges of the 50 MHz capture clock (every 10 ns) into two matched 3 pF branches,
a StrongARM comparator keeps the lower one, and after three successive higher samples the same
comparator converts the held minimum with an 8-bit charge-redistribution SAR. It uses sg13_lv
devices from one 1.2 V supply (1.14 to 1.26 V) over -40 to 85 C.

Each sampling switch is a bootstrapped NMOS in parallel with a small long PMOS, with half-size
dummies of both. The NMOS dummy has its own antiphase bootstrap, referred to the rail and frozen
once it is on, so that it cancels the main switch's charge at every rail level. Switch wells sit on
`vdd` and the hold capacitor is sized against the hot off-leakage of the switch.

```
 rail ----+--> sample_hold ---hold_a/hold_b---> comparator (capture pair)
          |    bootstrapped NMOS + PMOS           |
          |    switches, half-size dummies        | out, valid
          |    3 pF cmim per branch               v
          |         |                       capture_timing <--- clk (both edges)
          |     buffer mux (sel_a)            track_a/b, cmp_clk,
          |         v                         sel_a, higher
          |      buffer (Miller, NMOS in)          |
          |         v                              v
 vref ----+----> dac (256 x 2x2 um cmim) --top--> comparator (SAR pair) <-- top_ref replica
                                                   |
 bias (constant-gm, start-up) --> buffer       horde_ctrl (SystemVerilog, kit cells)
 clk, rst_n, enable, arm, trig ---------------> droop_done, ready, timeout, code[7:0]
```

## Results

`sample_hold` and `comparator` are drawn (`make layout`, `doc/layout_sample_hold.rst`,
`doc/layout_comparator.rst`), and every bench that holds them simulates their extraction; the
other blocks are simulated from their schematics (signoff's tables call such a run "schematic").
`signoff/core.toml` judges the two drawn blocks alone: DRC, LVS, extraction and its rows
`hold_step` (0.164, 0.149 and 0.178 mV at tt, ss_cold and ff_hot against 0.25 mV) and
`decision_time` (2.24 ns at most against 2.5 ns), and it catches the planted hold wire beside the
rail.

At tt every whole-circuit run has the controller as kit-cell transistors, so the supply current
includes it. At ss_cold and ff_hot the controller runs as its mapped gate netlist in `d_cosim`
under Icarus with every analog block on transistors (`doc/notes/controller_views.rst`), and the
supply current there leaves the controller out.

The figures below come from the clean-clone `.ci/run` of commit cc0bca3 (empty HOME). core
gave SIGNOFF PASS; horde gave SIGNOFF FAIL, because two droop runs stopped in ngspice with
timestep too small (tt, 30 mA and ff_hot, 60 mA; `doc/notes/hold_bench_timestep.rst`). Those
rows stand in `signoff/pending` since; the clean-clone run of 55d3bf2 that followed gave the
same figures and exited 0 (CI time below).

| Row | Limit | tt | ss_cold | ff_hot | Run |
| --- | --- | --- | --- | --- | --- |
| code error, 10/30/60 mA | 8 mV | 1.42, stopped, 3.07 | 2.61, 3.88, 0.74 | 2.48, 3.63, stopped | droop |
| stored-droop error, 10/30/60 mA | 3 mV | 0.67, stopped, 0.57 | 0.10, 0.17, 0.30 | 1.61, 1.37, stopped | droop |
| droop_done after the minimum, 10/30/60 mA | 0 to 60 ns | 40.5, stopped, 40.5 | 40.3, 40.3, 40.3 | 40.2, 40.2, stopped | droop |
| supply current, 10/30/60 mA | 430 uA | 291, stopped, 288 | | | droop |
| code error, 30 mA, falling-edge minimum | 8 mV | 1.76 | | | droop, `dldo_fall` = 1 |
| droop_done, falling-edge minimum | 0 to 60 ns | 40.3 | | | droop, `dldo_fall` = 1 |
| hold drift, 2 us at 85 C, 0.65/0.955 V held | 1 mV | 0.058, 0.170 | 0.020, 0.099 | 0.164, 0.192 | hold |
| hold drift at 1.14 V, 85 C, 0.65/0.955 V | 1 mV | | | 0.166, 0.289 | hold |
| hold drift, 2 us at 125 C (stretch), 0.65/0.955 V | 3 mV | 0.197, 0.042 | 0.233, stopped | 0.445, 0.725 | hold |
| comparator offset sigma, 30 samples | 4 mV | 1.89 to 2.84 | | | offset |
| buffer offset sigma, 30 samples | 1.5 mV | 1.20 | | | buffer_dc |
| pedestal over mismatch, 30 samples, 0.955 V | 0.5 mV | 0.140 | | | pedestal |
| buffer phase margin, 0.65/0.955 V | 55 deg | 64.4, 64.3 | 67.4, 66.3 | 61.4, 61.8 | buffer_loop |
| bias start-up | 5 us | 1.88 | 2.08 | 1.83 | startup |

The offset sigma spans both modes and both common modes (capture pair 2.25 and 2.84 mV, SAR
pair 1.89 and 2.66 mV at 0.65 and 1.0 V).

Own figures of the droop bench in the same run, 10/30/60 mA:

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| bench droop (mV) | 52.6, stopped, 338.9 | 52.6, 157.9, 338.7 | 52.5, 157.6, stopped |
| conversion error, code against the held value (mV) | -0.81, stopped, -2.63 | 2.63, 3.98, 0.98 | 3.95, 4.86, stopped |
| hold loss until the DAC samples (mV) | 0.414, stopped, 0.368 | 0.324, 0.413, 0.294 | 0.322, 0.363, stopped |

Rows that are not met, and parts not built yet, stand in `signoff/pending`, which `.ci/run`
prints.

### CI time

The clean-clone `.ci/run` of commit 55d3bf2 (empty HOME; the same circuits and benches as
cc0bca3, with the stopped droop runs on `signoff/pending`) exited 0: core SIGNOFF PASS, horde
SIGNOFF OPEN, the same runs stopping at the same points. It took 2682 s on 8 cores and 222
CPU-minutes of user time: within the 240 core-minutes allowed but over the 150 aimed at, so a
2-core machine would need about 111 minutes against CI's 120 (`ci_time` in `signoff/pending`).
The runs of each bench in that run, with their wall time from the run folders (other runs shared
the cores, so each is somewhat above its CPU time; two droop runs and one hold run are cut short
by their stops):

| Configuration | Bench | Runs | Minutes, all runs | Longest run |
| --- | --- | --- | --- | --- |
| horde | droop, tt, kit-cell controller | 4 | 66.9 | 20.6 |
| horde | droop, ss_cold and ff_hot, co-simulated controller | 6 | 23.6 | 4.4 |
| horde | hold | 14 | 94.3 | 8.0 |
| horde | offset (30 samples in each of four cases) | 120 | 17.3 | 0.2 |
| horde | pedestal (30 samples) | 30 | 5.3 | 0.2 |
| horde | buffer_dc (30 samples) | 30 | 3.7 | 0.2 |
| horde | startup | 3 | 0.6 | 0.2 |
| horde | buffer_loop, and the planted fault miller_tenth | 6 + 6 | 0.3 | 0.0 |
| core | hold_step, and the planted fault hold_wire_rail | 3 + 3 | 8.7 | 1.6 |
| core | decision | 6 | 1.4 | 0.3 |

The cc0bca3 run before it took 257 CPU-minutes for the same runs on a more loaded machine.

## Use

Capture a droop at the typical corner and print the code beside the rail's true minimum
(`STEP` is the load step in A, `CORNER` one of tt, ss_cold, ff_hot):

    make capture STEP=0.03

Outside CI, `make views CORNER=ss_cold` runs the 60 mA case with both controller views, and
`make rail` runs the bench DLDO alone at every corner and step (a tuning bench), and
`make crossings` runs each block's shortest bench at the crossings of the specification's
ranges (`doc/crossings.rst`, 84 CPU-minutes), and `make rail-shapes` drives the whole circuit
from a PWL rail with its minimum between samples (`doc/rail_shapes.rst`).

Build everything from source and run every test and the sign-off:

    make test

`.ci/run` installs what the project uses and calls `make test`.

## Tools

The project needs the `signoff` command, which judges every row of the specification from the
project's benches (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands on the pending list, `signoff/pending`, which
`.ci/run` prints. It also needs ngspice, Yosys with `read_slang`, Icarus Verilog and the IHP SG13G2
kit under `PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `spice/` | one subcircuit a file, the top `horde.spice` |
| `rtl/` | the controller and its synthesis script |
| `bench/` | ngspice decks, the bench DLDO and its tuning deck |
| `signoff/` | the configuration, the copy of the locked limits, the pending list |
| `doc/` | the reference manual: blocks, design review, design-failure notes |
| `scripts/` | the gate-netlist writer, the controller views, the DAC netlist writer |
| `tests/` | unit tests, the controller's edge sequences, test inputs, planted faults |

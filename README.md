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

sample_hold and comparator are now drawn (`make layout`, `doc/layout_sample_hold.rst`, `doc/layout_comparator.rst`) and every bench that holds them simulates their extraction; `signoff/core.toml` judges them alone. The clean-clone `.ci/run` of commit f2a02ac (empty HOME) took 2644 s on 8 cores and 229 CPU-minutes: core SIGNOFF OPEN (hold_step 0.263 mV at ff_hot against 0.25), horde SIGNOFF FAIL on one hold-drift run that stopped with timestep too small (ss_cold, 85 C, 0.65 V); that row is on `signoff/pending` since, and CI has not been rerun. Extracted-core figures of that run: code error at most 3.89 mV, stored error at most 1.63 mV, droop_done 40.1 to 40.5 ns, supply current 287 to 290 uA at tt, hold drift 0.058 to 0.192 mV in the runs that finished. The table below is of the schematic, from the earlier run.

Every figure comes from a simulation of the schematic (no layout is drawn yet). At tt every
whole-circuit run has the controller as kit-cell transistors, so the supply current includes
it. At ss_cold and ff_hot the controller runs as its mapped gate netlist in `d_cosim` under
Icarus with every analog block on transistors (`doc/notes/controller_views.rst`), and the supply
current there leaves the controller out. The row figures below come from the `signoff run` of
`.ci/run` in a clean clone of commit a1f0cc1 with an empty HOME; the commits after it change
only documents, the pending list's own items and the crossings configuration outside CI. The
droop bench's own figures come from `signoff sim` runs of the same blocks.

| Row | Limit | tt | ss_cold | ff_hot | Run |
| --- | --- | --- | --- | --- | --- |
| code error, 10/30/60 mA | 8 mV | 1.44, 0.24, 3.06 | 2.60, 3.84, 0.82 | 2.46, 3.57, 0.86 | droop |
| stored-droop error, 10/30/60 mA | 3 mV | 0.10, 0.70, 0.59 | 0.35, 0.40, 0.32 | 1.24, 0.99, 0.78 | droop |
| droop_done after the minimum, 10/30/60 mA | 0 to 60 ns | 30.5, 40.5, 40.4 | 30.3, 40.4, 40.3 | 40.2, 40.2, 40.2 | droop |
| supply current, 10/30/60 mA | 430 uA | 271, 270, 269 | | | droop |
| code error, 30 mA, falling-edge minimum | 8 mV | 1.80 | | | droop, `dldo_fall` = 1 |
| droop_done, falling-edge minimum | 0 to 60 ns | 40.3 | | | droop, `dldo_fall` = 1 |
| hold drift, 2 us at 85 C, 0.65/0.955 V held | 1 mV | 0.097, 0.090 | 0.059, 0.035 | 0.338, 0.403 | hold |
| hold drift at 1.14 V, 85 C, 0.65/0.955 V | 1 mV | | | 0.302, 0.351 | hold |
| hold drift, 2 us at 125 C (stretch), 0.65/0.955 V | 3 mV | 0.140, 0.202 | 0.006, 0.016 | 1.101, 1.288 | hold |
| comparator offset sigma, 30 samples | 4 mV | 1.91 to 2.76 | | | offset |
| buffer offset sigma, 30 samples | 1.5 mV | 1.20 | | | buffer_dc |
| buffer phase margin | 55 deg | 64.3, 64.4 | 66.3, 67.4 | 61.4, 61.8 | buffer_loop |
| bias start-up | 5 us | 1.83 to 2.08 over the three corners | | | startup |

The offset sigma spans both modes and both common modes (capture pair 2.20 and 2.56 mV, SAR
pair 1.91 and 2.76 mV at 0.65 and 1.0 V).

The row `pedestal_mismatch` (pedestal after dummy cancellation over 30 mismatch samples at tt and
0.955 V, limit 0.5 mV) came after that run. Its `signoff sim` gave 0.183 mV for the worst sample
(sigma 0.018 mV), schematic, in 5.3 CPU-minutes.

Own figures of the droop bench, 10/30/60 mA; the first three rows from `signoff sim` runs of the schematic before the core was drawn, the last two from the clean-clone run of f2a02ac with both core blocks extracted:

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| bench droop (mV) | 52.6, 157.8, 338.9 | 52.6, 157.8, 338.8 | 52.5, 157.6, 338.9 |
| conversion error, code against the held value (mV) | -1.42, 0.41, -2.49 | 2.19, 4.20, 1.12 | 3.63, 4.52, 1.63 |
| hold loss until the DAC samples (mV) | 0.068, 0.042, 0.005 | 0.090, 0.054, 0.013 | 0.029, 0.027, -0.015 |
| conversion error, extracted core (mV) | -0.81, 0.42, 1.31 | 2.58, 3.95, 0.91 | 3.96, 4.82, 1.44 |
| hold loss until the DAC samples, extracted core (mV) | 0.426, 0.386, 0.436 | 0.392, 0.447, 0.356 | 0.337, 0.407, 0.405 |

Rows that are not met, and parts not built yet, stand in `signoff/pending`, which `.ci/run`
prints.

### CI time

The last clean-clone `.ci/run` (commit f2a02ac, empty HOME, both core blocks extracted) exited 2:
core SIGNOFF OPEN, horde SIGNOFF FAIL on one hold-drift run that stopped in ngspice (its row is on
`signoff/pending` since, not rerun). It took 2644 s on 8 cores and 229 CPU-minutes of user time:
within the 240 core-minutes allowed but over the 150 aimed at, so a 2-core machine would need about
115 minutes against CI's 120 (`ci_time` in `signoff/pending`). The runs of each bench in that run,
with their wall time from the run folders (other runs shared the cores, so each is somewhat above
its CPU time):

| Configuration | Bench | Runs | Minutes, all runs | Longest run |
| --- | --- | --- | --- | --- |
| horde | droop, tt, kit-cell controller | 4 | 71.8 | 19.0 |
| horde | droop, ss_cold and ff_hot, co-simulated controller | 6 | 30.1 | 5.2 |
| horde | hold | 14 | 91.4 | 9.8 |
| horde | offset (30 samples in each of four cases) | 120 | 19.7 | 0.3 |
| horde | pedestal (30 samples) | 30 | 8.4 | 0.4 |
| horde | buffer_dc (30 samples) | 30 | 4.3 | 0.2 |
| horde | startup | 3 | 0.7 | 0.3 |
| horde | buffer_loop, and the planted fault miller_tenth | 6 + 6 | 0.3 | 0.0 |
| core | hold_step, and the planted fault hold_wire_rail | 3 + 3 | 8.4 | 1.5 |
| core | decision | 6 | 1.0 | 0.2 |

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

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
 bias (constant-gm, start-up) --> buffer       horde_ctrl (SystemVerilog, kit cells):
                                               cap_en, sar, conv to capture_timing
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

The rows `function_tt`, `code_error`, `stored_error`, `done_delay` and `supply_current` at tt
run the controller as kit-cell transistors, so the supply current includes it. The
falling-edge rows at tt and every whole-circuit run at ss_cold and ff_hot run the controller as
its mapped gate netlist in `d_cosim` under Icarus with every analog block on transistors
(`doc/notes/controller_views.rst`); the supply current there leaves the controller out. The
controller strobes the SAR pair only for the eight decisions that it reads (its `conv` output,
`doc/notes/capture_timing_sar_strobe.rst`), and its idle registers have gated clocks.

The figures below come from the clean-clone `.ci/run` of commit 834fcbd (empty HOME, `CI=true`),
which exited 0: core SIGNOFF PASS, horde SIGNOFF OPEN, with every open item on
`signoff/pending`. No run stopped, and every figure is the same as in the run of 40301da. Every
figure comes from runs with `sample_hold` and `comparator` extracted and the other blocks from
their schematics.

| Row | Limit | tt | ss_cold | ff_hot | Run |
| --- | --- | --- | --- | --- | --- |
| code error, 10/30/60 mA | 8 mV | 1.41, 0.15, 1.02 | 1.36, 0.08, 0.83 | 1.53, 0.38, 0.84 | droop |
| stored-droop error, 10/30/60 mA | 3 mV | 0.08, 0.73, 0.57 | 0.09, 0.18, 0.31 | 1.60, 1.38, 0.75 | droop |
| droop_done after the minimum, 10/30/60 mA | 0 to 60 ns | 40.5, 40.5, 40.5 | 30.2, 40.3, 40.2 | 40.2, 40.2, 40.1 | droop |
| supply current, 10/30/60 mA | 430 uA | 273, 271, 271 | | | droop |
| code error, 30 mA, falling-edge minimum | 8 mV | 1.76 | | | droop, `dldo_fall` = 1, co-simulated |
| droop_done, falling-edge minimum | 0 to 60 ns | 40.0 | | | droop, `dldo_fall` = 1, co-simulated |
| SAR strobes a conversion, 10/30/60 mA (own row) | 8 | 8, 8, 8 | 8, 8, 8 | 8, 8, 8 | droop |
| hold drift, 2 us at 85 C, 0.65/0.955 V held | 1 mV | 0.043, 0.362 | 0.068, 0.289 | 0.011, 0.245 | hold |
| hold drift at 1.14 V, 85 C, 0.65/0.955 V | 1 mV | | | 0.011, 0.291 | hold |
| hold drift, 2 us at 125 C (stretch), 0.65/0.955 V | 3 mV | 0.239, 0.477 | 0.153, 0.219 | 0.328, 0.219 | hold |
| hold drift in capture, 2 us at 85 C, 0.65/0.955 V (own row) | 1 mV | | | 0.131, 0.275 | capture_hold |
| comparator offset sigma, 30 samples | 4 mV | 1.89 to 2.84 | | | offset |
| buffer offset sigma, 30 samples | 1.5 mV | 1.20 | | | buffer_dc |
| pedestal over mismatch, 30 samples, 0.955 V | 0.5 mV | 0.140 | | | pedestal |
| buffer phase margin, 0.65/0.955 V | 55 deg | 64.4, 64.3 | 67.4, 66.3 | 61.4, 61.8 | buffer_loop |
| bias start-up | 5 us | 1.88 | 2.08 | 1.83 | startup |
| hold step, 350 mV recovery (core) | 0.25 mV | 0.164 | 0.149 | 0.178 | hold_step |
| decision time, 1 mV, 0.65/1.0 V (core) | 2.5 ns | 1.80, 1.83 | 2.12, 2.24 | 1.67, 1.66 | decision |

The offset sigma spans both modes and both common modes (capture pair 2.25 and 2.84 mV, SAR
pair 1.89 and 2.66 mV at 0.65 and 1.0 V). The hold benches hold as the product does: `hold`
runs the handover, the settle cycles and one conversion, then holds with `sar` high and no
strobe; `capture_hold` holds while the capture pair decides on both edges. Both open their
window at the end of the holder's own slot, just before the next comparator clock
(`doc/notes/hold_bench_timestep.rst`, `doc/notes/capture_hold_drift.rst`).

Own figures of the droop bench in the same run, 10/30/60 mA (tt kit-cell controller, ss_cold and
ff_hot co-simulated):

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| bench droop (mV) | 52.6, 157.8, 339.0 | 52.6, 157.9, 338.8 | 52.4, 157.6, 338.8 |
| conversion error, code against the held value at DAC sampling (mV) | -1.55, +0.50, +1.45 | -1.36, +0.02, +1.06 | -0.06, +0.85, +1.44 |
| buffer part, `ain` against the holder (mV) | -0.09, -0.05, -0.05 | -0.17, -0.13, -0.09 | -0.10, -0.07, -0.04 |
| converter part, code against `ain` (mV) | -1.46, +0.55, +1.50 | -1.19, +0.15, +1.15 | +0.04, +0.92, +1.48 |
| hold loss until the DAC samples (mV) | 0.400, 0.334, 0.355 | 0.550, 0.468, 0.294 | 0.312, 0.346, 0.308 |
| first SAR strobe after the DAC samples (ns) | 20.3 | 20.8 | 20.4 |

The conversion error is within the 2 mV of quantisation at every corner; the earlier +2.6 to
+4.9 mV came from the bench reading the code on the edge that clears its last bit
(`doc/notes/droop_bench_code_read.rst`). `swap_mv` of the hold bench, read at the end of the
holder's slot, is +0.86 to +2.14 mV over the three corners.

Rows that are not met, and parts not built yet, stand in `signoff/pending`, which `.ci/run`
prints.

### CI time

The clean-clone `.ci/run` of 834fcbd took 4144 s on 8 cores and 404.0 CPU-minutes of user time
(`/usr/bin/time`); that of 40301da, the same benches and runs on a faster machine, took 1989 s
and 194.4 CPU-minutes. Both are over the 150 aimed at, the 170 set for this work and the 180
that CI may take in all: the CI-time item stays open (`ci_time` in `signoff/pending`). On a
2-core machine 194.4 CPU-minutes is about 102 minutes against CI's 120, and 404.0 about 202.
The droop and capture-hold benches allow 60 minutes a run, since the tt kit-cell droop runs
passed 30 on the slower machine (`doc/notes/droop_run_timeout.rst`). The budget of each bench was set from single timed runs before the
clean-clone run of 40301da. The minutes of each bench are the wall time of its runs from their
folders, with eight runs sharing the eight cores, so they sum a little above the CPU time.

| Configuration | Bench | Runs | Budget | Minutes, 40301da | Longest | Minutes, 834fcbd | Longest |
| --- | --- | --- | --- | --- | --- | --- | --- |
| horde | droop, tt, kit-cell controller | 3 | 54 | 60.2 | 20.8 | 120.9 | 41.8 |
| horde | droop, tt falling edge, co-simulated | 1 | 5 | 5.5 | 5.5 | 11.1 | 11.1 |
| horde | droop, ss_cold, co-simulated | 3 | 13 | 14.3 | 5.2 | 28.4 | 10.0 |
| horde | droop, ff_hot, co-simulated | 3 | 18 | 19.2 | 6.5 | 40.5 | 14.7 |
| horde | hold | 14 | 38 | 41.8 | 3.5 | 93.3 | 7.8 |
| horde | capture_hold, ff_hot | 2 | 22 | 22.3 | 11.2 | 45.9 | 23.1 |
| horde | offset (30 samples in each of four cases) | 120 | 18 | 17.6 | 0.2 | 33.3 | 0.4 |
| horde | pedestal (30 samples) | 30 | 6 | 6.2 | 0.3 | 14.6 | 0.6 |
| horde | buffer_dc (30 samples) | 30 | 4 | 3.5 | 0.1 | 8.2 | 0.3 |
| horde | startup | 3 | 1 | 0.6 | 0.2 | 1.0 | 0.4 |
| horde | buffer_loop, and the planted fault miller_tenth | 6 + 6 | 0.5 | 0.2 | 0.0 | 0.4 | 0.1 |
| core | hold_step, and the planted fault hold_wire_rail with its layout | 3 + 3 | 2.5 | 1.9 | 0.3 | 4.1 | 0.8 |
| core | decision | 6 | 2 | 1.4 | 0.3 | 3.5 | 0.7 |
| | sum | | 184 | 195.0 | | 405.2 | |

The hold-step deck now lets the edges set its steps (a 0.1 ns ceiling in place of 10 ps, the
same figures within 1 uV, `doc/notes/hold_step_run_time.rst`), which took its six runs from 13.6
to 1.9 minutes; every other bench is as in the clean-clone run of d9ab14d (211.4 CPU-minutes).
In the hold bench each clock edge took about 30 accepted steps, set by the edge's way through
`capture_timing`'s delay line of about forty inverting stages
(`doc/notes/hold_bench_timestep.rst`). Parallel delay taps in its place cut a hold run's
Newton iterations by about a quarter and the capture-hold run's time not at all, and let droop
runs stop inside the comparator's regeneration unless the largest step is held near 0.1 ns,
at nine tenths of the line's cost; they were not kept (`doc/notes/capture_timing_delay_taps.rst`). A
larger step or a looser `trtol` on the droop deck saved little or moved the stored error by
0.41 mV (`doc/notes/droop_run_time.rst`), and `reltol` 1e-3 on the hold deck moved its drift
by 3.7 mV. The device models' load takes 84 % of a hold run at 5 to 6 Newton iterations a
time point (a copy of the ss_cold, 85 C, 0.65 V hold run folder of d9ab14d, extracted
sample_hold and comparator, timed alone).

## Use

Capture a droop and print the code, the rail's true minimum and the code error in one line
(`STEP` is the load step in A, `CORNER` one of tt, ss_cold, ff_hot). The controller runs
co-simulated in Icarus, so a run takes about 5 CPU-minutes; `LOGIC_GATES=1` runs it as
kit-cell transistors instead (about 18 minutes at tt):

    make capture STEP=0.03

Every target that simulates builds the controller and the layouts first. Outside CI:

| Command | What it runs |
| --- | --- |
| `make views CORNER=ss_cold` | the 60 mA droop with both controller views at one corner |
| `make rail` | the bench DLDO alone at every corner and step (a tuning bench) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`doc/crossings.rst`) |
| `make rail-shapes` | the whole circuit on a PWL rail with its minimum between samples, tt with both views (`doc/rail_shapes.rst`) |
| `make rail-shapes-flat` | the flat-bottomed PWL rails at every corner (`doc/rail_shapes.rst`) |

Build everything from source and run every test and the sign-off:

    make test

`.ci/run` installs what the project uses and calls `make test`.

### README commands on a fresh clone

Each command above was run once on a fresh clone with an empty HOME, after `.ci/run` of
d9ab14d (`make test`, above); `make capture` and `make rail-shapes-flat` on a clone of d9ab14d,
the others on a clone of a9521e5, which differs only in the rail-shape deck's flat cases and
in how `make capture` reads its result. The clone of a9521e5 was held stopped while CI ran,
and the runs that passed their 30-minute time-out through that were run again on it.

| Command | Result |
| --- | --- |
| `make capture STEP=0.03` | ran, 5.0 CPU-minutes: "code 210, rail minimum 0.8422 V, code error 0.18 mV" (an earlier form of the target found no code in the run's summary and was mended) |
| `make views CORNER=ss_cold` | ran again after its first try passed the time-out while held stopped, 24 CPU-minutes: codes 165 and 165, code error 0.91 and 0.83 mV, stored error 0.30 and 0.31 mV, kit-cell and co-simulated, 8 SAR strobes in both |
| `make views CORNER=tt` | ran, 24 CPU-minutes: codes 165 and 165, code error 1.02 and 1.00 mV, 8 SAR strobes in both views |
| `make rail` | ran, exit 0 |
| `make crossings` | ran; exits non-zero because the hold run at ff_125, 0.65 V stops in ngspice (`doc/crossings.rst`, Drawn core) |
| `make rail-shapes` | ran, 44 CPU-minutes; exits non-zero: no operating point at ss_cold and at tt co-simulated, three runs stop during the conversion (`doc/rail_shapes.rst`) |
| `make rail-shapes-flat` | ran, 24 CPU-minutes; exits non-zero: no operating point at tt and ss_cold; `droop_done` early at ff_hot (`doc/rail_shapes.rst`) |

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

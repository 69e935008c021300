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

Figures from simulations of the schematic (no layout is drawn yet). The whole-circuit
figures come from the droop bench at tt in a `signoff run` of a clean clone; the block figures
come from `signoff sim` runs and name their bench and corner.

| Row | Limit | Figure | Run |
| --- | --- | --- | --- |
| code error, whole circuit | 8 mV | 0.97, 0.60, 6.14 mV at 10, 30, 60 mA | droop, tt |
| stored-droop error | 3 mV | 1.39, 1.92, 2.38 mV | droop, tt |
| droop_done after the true minimum | 0 to 60 ns | 40.2, 40.3, 40.0 ns | droop, tt |
| average supply current | 430 uA | 222, 221, 220 uA | droop, tt |
| code error at 30 mA, other corners | 8 mV | 0.28 mV (ss_cold), 0.37 mV (ff_hot) | droop |
| bench droop | 45-60, 45-350, 330-350 mV | 53.9, 150.3, 344.8 mV (tt); 24.8, 118.3, 315.6 mV (ss_cold) | droop |
| comparator offset sigma | 4 mV | 3.8 to 4.0 mV (30 samples) | offset, tt |
| hold drift, 2 us at 85 C | 1 mV | 1.02 mV at 0.65 V, 0.08 mV at 0.955 V (tt); 0.82 and 0.34 mV (ff_hot) | hold |
| buffer phase margin | 55 deg | 71.8 to 74.5 deg | buffer_loop, all three corners |
| bias start-up | 5 us | 1.28, 1.47, 1.31 us | startup, tt, ss_cold, ff_hot |
| pedestal | 0.5 mV budget | -0.05 to -0.15 mV over 0.65 to 0.955 V | pedestal, all three corners |

Rows that are not met, and parts not built yet, stand in `signoff/pending`. A droop run takes
about 17 minutes at tt and ss_cold with eight runs sharing eight cores
(`doc/notes/droop_run_time.rst`). The whole `.ci/run` took 4400 s on 8 cores in a clean clone
with an empty HOME (verdict SIGNOFF OPEN), over the 30-minute aim; the offset bench's 120
mismatch runs and the 9 droop runs take most of it.

## Use

Capture a droop at the typical corner and print the code beside the rail's true minimum
(`STEP` is the load step in A, `CORNER` one of tt, ss_cold, ff_hot):

    make capture STEP=0.03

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
| `bench/` | ngspice decks, the bench DLDO |
| `signoff/` | the configuration, the copy of the locked limits, the pending list |
| `doc/` | the reference manual: blocks, design review, design-failure notes |
| `scripts/` | the gate-netlist writer |
| `tests/` | unit tests, the controller's edge sequences, test inputs |

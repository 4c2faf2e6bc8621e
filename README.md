# Asadel

Asadel is a 12-bit two-step incremental sigma-delta ADC hard macro for the housekeeping channel of a 2.4 GHz radio on SKY130. It converts a single-ended input of 0.5 V to 1.3 V at 100 kS/s from an 8 MHz clock, runs from 1.62 V to 1.98 V and -40 C to 105 C, and carries offset and gain trim words that a production test sets once per die. One second-order feed-forward modulator converts the input for 32 cycles, its residue is held and converted by the same hardware for 32 more cycles, and a SystemVerilog sequencer forms the code from the two counts. The amplifiers are inverters auto-zeroed against vmid = 0.9 V, built of units with a standard pfet under an lvt starving pfet, a feed pfet from the supply to the output and an nfet self-cascode pull-down. A replica in the bias block servoes their trip point onto a DC vmid at both ends of the supply range, and each integrator's summing node is set to vmid in auto-zero. Every mid-rail switch is an lvt transmission gate with plate-side dummies against its channel charge, and every capacitor is built from 50 fF cap_mim_m3_1 units. The first integrator is drawn in Magic, and every bench of the converter simulates its extracted netlist.

```
 vrefp vrefn                                          iref
   |     |                                              |
   v     v                                            [bias]--> vbn, vbp
vin --[integ1]--v1--[integ2]--v2--[hold]--res, res0
   ^    ^   ^                               |
   |    |   +--- dac_p, dac_n --+           |
   |    +---- res, res0 (step 2) ------------+
   |                            |
   +--x--[adder]<-- v1, v2      |
            |                   |
            y--[comparator]-----+--bit--> sequencer (Verilator in d_cosim) --> code[11:0], valid
                                            |
clk --[clkgen]<-- reset_int, step2, hold_en, run
         +--> switch phases to every block
```

## Results

The figures below come from `signoff sim signoff/asadel.toml BENCH --corner CORNER` on the design of this tree, one bench and corner at a time, with the first integrator extracted from its layout, every other block as its schematic, and the sequencer's RTL acting in the conversions through d_cosim. The settle figures are the worst of the 400 mV steps in the first transfer after a reset, where v1 steps from vmid, and of the 400 mV steps in either polarity in the middle of a conversion at 8 MHz. The comparator figures come from the same command on the comparator bench, which holds no integrator. The mismatch rows come from `signoff sim signoff/asadel.toml convert --corner tt --samples 5`. trimmed_error comes from the trim bench of a clean-clone `.ci/run` of this design. A bold figure misses its limit.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| settle | at most 0.05 % | 0.0347 % | **1.14 %** | **0.0719 %** | 0.0316 % | settle |
| settle_450 (own) | at most 0.05 % | 0.0313 % | **1.02 %** | **0.0747 %** | 0.0283 % | settle |
| settle_largest (own) | at most 0.05 % | 0.0311 % | **0.994 %** | **0.0745 %** | 0.0293 % | settle |
| transfer (own) | at least 55 ns | 60.2 ns | 59.4 ns | 58.9 ns | 60.6 ns | settle |
| integ1_zero (own) | within 10 mV | -9.97 mV | -8.58 mV | -7.21 mV | **-11.0 mV** | settle |
| integ2_zero (own) | within 10 mV | **-10.5 mV** | -7.30 mV | -8.00 mV | **-13.7 mV** | settle |
| decision | at most 8 ns | 2.39 ns | 2.85 ns | 3.89 ns | 2.26 ns | comparator |
| window (own) | at least 8 ns | 25.3 ns | 35.0 ns | 45.6 ns | 21.3 ns | comparator |
| offset | within 20 mV | -17.8 mV | -16.8 mV | -11.5 mV | -19.4 mV | convert |
| gain | within 4 % | 0.29 % | 0.15 % | 0.15 % | 0.34 % | convert |
| supply_current | at most 360 uA | 169 uA |  |  |  | convert |
| function_tt | at most 2 LSB | **3.62 LSB** |  |  |  | convert |
| function | at most 2 LSB | **3.62 LSB** | **3.14 LSB** | **6.44 LSB** | **5.73 LSB** | convert |
| frames (own) | within 1 LSB | 0 LSB | 1 LSB | **-5 LSB** | -1 LSB | convert |
| offset_mismatch, worst of 5 | within 20 mV | -19.7 mV |  |  |  | convert |
| gain_mismatch, worst of 5 | within 4 % | 0.31 % |  |  |  | convert |
| trimmed_error | at most 0.5 % FS | **0.85 %** | **0.76 %** |  | **1.05 %** | trim |
| stability | at least 60 deg | 85.4 deg | 70.2 deg | 80.1 deg | 88.4 deg | stability |
| integ1_window (own) | at least 0 mV | 211 mV | 121 mV | 14.8 mV | 143 mV | stability |
| integ2_window (own) | at least 0 mV | 234 mV | 218 mV | 112 mV | 166 mV | stability |
| startup | at most 5 us | 1.5 us | 1.875 us | 2 us | 1.125 us | startup |
| phase_gap (own) | at least 0.2 ns | 0.757 ns | 1.08 ns | 1.41 ns | 0.683 ns | clkgen |
| hold_settle (own) | at most 0.5 % | 0.0087 % | 0.040 % | 0.040 % | 0.0043 % | hold |
| hold_settle_zero (own) | at most 0.5 % | 0.012 % | 0.019 % | 0.0100 % | 0.0093 % | hold |
| hold_droop (own) | within 1 mV | 0.006 mV | -0.105 mV | -0.070 mV | 0.042 mV | hold |
| residue_scale (own) | -3 % to 0 % | **-4.44 %** | **-3.22 %** | **-5.95 %** | **-5.89 %** | hold |
| logic_bench, logic_reset | 0 | 0 and 0 |  |  |  | logic |
| sndr, model_agreement, flow rows |  | not built |  |  |  |  |

startup reads the time after the end of the 1 us ramp until every node stays within 5 mV of its final value. The extracted first integrator settles at ss_cold to 1.14 %, and doc/failures.rst gives the experiments and attempts at the slow corners. frames reads -5 LSB at ss_hot, where the design before the present decoupling of vmid_clamp read 0 LSB. With the 80 units on vmid_clamp the first frame after the operating point reads high there (doc/failures.rst, frames at ss_hot). The drawn first integrator passes DRC and LVS in `signoff run signoff/asadel_integ1.toml --only drc,lvs` (30,464 um2, 1695 fF of wiring in the extraction of the settle bench). The settle deck at the crossed corners is in doc/corners.rst, and the codes of make edges in doc/records/edges.txt, where 1.32 V clamps to 4095 at tt and ff_hot.

## Building and testing

`make sim` converts five DC inputs at the typical corner and prints the codes. `make test` is the test that CI runs: the unit tests of the trim procedure, the measurements, the benches and the sequencer, then `signoff run` on each configuration in `signoff/`. `.ci/run` installs what it needs, runs `make test` and prints `signoff/pending`.

The project needs these tools on the machine: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, netgen and KLayout, Python 3 with pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` with its reason.

| target | what it does |
|---|---|
| `make cosim` | builds the sequencer library `build/cosim/asadel_cosim.so` for d_cosim with `ngspice vlnggen` |
| `make layout` | draws the first integrator with Magic into `build/layout/asadel_integ1.gds` |
| `make layout-png` | renders `doc/asadel_integ1_layout.png` from the GDS |
| `make sim` | converts 5 %, 25 %, 50 %, 75 % and 95 % of full scale at tt |
| `make logic-test` | lints the RTL, runs the sequencer testbench in Icarus and the d_cosim smoke test |
| `make test` | unit tests, then `signoff run` on every configuration |
| `make linearity` | converts 1 % steps from 5 % to 95 % at tt and records the codes in `doc/records/linearity_tt.txt` (outside CI) |
| `make edges` | converts 0.5 V, 1.3 V and 1.32 V at tt and ff_hot and records the codes in `doc/records/edges.txt` (outside CI) |
| `make crossed` | runs the short decks at the crossed corners of `signoff/crossed/asadel_crossed.toml` (outside CI), with the results in `doc/corners.rst` |

## Conversion cost

One frame of the worst input at tt (25 % of full scale, extracted first integrator) takes about 145,000 iterations. On the machine of the last clean-clone run it used 737 s of CPU with nine simulations on the eight cores, 5.1 ms an iteration, and 4.5 ms an iteration alone over its first 2.2 us. An earlier machine ran the same deck at 1.88 ms an iteration with one other simulation beside it and about 2.5 times as much with every core busy, so a frame costs 11 to 12 CPU-minutes on a full machine of either kind. ngspice spends about 70 % of an iteration loading the matrix, where the transistor models are evaluated, and the clock generator holds 242 of the 538 transistors. No solver setting tried gave the same code at a lower cost (doc/failures.rst, cost of an iteration and solver tolerance of the conversion).

A CI run needs 64 frames for the locked rows (convert at four corners, five mismatch samples at tt, trim at three process corners) and the other benches at the four corners, some of them more than once. The table gives the CPU of one run of each at tt, from `signoff sim signoff/asadel.toml BENCH --corner tt` with nine simulations on the eight cores of that machine, the first integrator extracted wherever a bench holds it and every other block as its schematic. The frame is the worst-input deck that the convert bench writes, run by hand with ngspice.

| run | CPU at tt | runs a CI run | CPU-hours |
|---|---|---|---|
| one frame | 737 s | 64 | 13.1 |
| settle | 621 s | 12 (the converter's, its planted fault, the drawn integrator's) | 2.1 |
| hold | 687 s | 8 (the converter's and its planted fault) | 1.5 |
| comparator | 490 s | 4 | 0.5 |
| startup | 342 s | 4 | 0.4 |
| stability | 229 s | 4 | 0.3 |
| clkgen | 144 s | 4 | 0.2 |

The sum, about 18 CPU-hours, takes at least 135 minutes on eight cores, past both the plan's budget of about 85 minutes and CI's limit of 120. `make signoff` runs the drawn integrator's configuration beside the converter's, instead of after it, which takes its run alone, 747 s in an earlier clean clone, off the end of CI.

A clean-clone `.ci/run` on that machine, of a netlist that differed from this tree only in drawing each group of bias decoupling units as one instance, ran for 8409 s and failed. Its `signoff run signoff/asadel.toml` took 7410 s for the rows, with no bench timed out, and 959 s for the planted faults, and the drawn integrator's configuration ended SIGNOFF OPEN beside it in its first 30 minutes. Every row gave the figures of the table above or stood in signoff/pending, except offset_mismatch, whose samples that netlist changed (doc/failures.rst, offset with mismatch). With the separate units of this tree the five samples read -19.7 mV to -13.1 mV again (`signoff sim signoff/asadel.toml convert --corner tt --samples 5`, extracted). The last `.ci/run` that landed passed in 5315 s, on the design before the present bias followers and decoupling, and no `.ci/run` has passed on this design.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit per leaf cell, and `asadel_core.spice`, which connects them |
| `layout/` | the Magic script of the drawn first integrator and its renderer |
| `rtl/` | the sequencer and its wrapper for d_cosim |
| `benches/` | ngspice decks (settle, comparator, hold, clkgen, stability, startup, integ_offset), the conversion deck and the command benches (convert, trim, linearity, edges) |
| `python/asadel/` | the production trim procedure, the conversion runner and the figures of the convert and trim benches |
| `signoff/` | the sign-off configurations, the locked specification limits, the crossed-corner configuration and the pending list |
| `tests/` | unit tests, known-answer tests that run each deck's own measurements on ideal sources, the sequencer testbench, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the reference pages of the blocks, the layout, timing, the crossed corners, design review and design failures, and recorded runs in `doc/records/` |

The plan's source documents are the thesis "Study and design of high-resolution ADCs for imaging" (chapters 4 and 5) and the paper "A pseudo-12-bit successive approximation ADC for CMOS image sensors".

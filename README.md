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

The figures below come from the clean-clone `.ci/run` of this design (`signoff run signoff/asadel.toml`), with the first integrator extracted from its layout, every other block as its schematic, and the sequencer's RTL acting in the conversions through d_cosim. `signoff sim signoff/asadel.toml BENCH --corner CORNER` runs one bench at one corner. The settle figures are the worst of the 400 mV steps in the first transfer after a reset, where v1 steps from vmid, and of the 400 mV steps in either polarity in the middle of a conversion at 8 MHz. The comparator figures come from the comparator bench, which holds no integrator, and the mismatch rows from five samples at tt. A bold figure misses its limit.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| settle | at most 0.05 % | 0.0260 % | **1.10 %** | **0.0818 %** | 0.0238 % | settle |
| settle_450 (own) | at most 0.05 % | 0.0127 % | **0.982 %** | **0.0806 %** | 0.0220 % | settle |
| settle_largest (own) | at most 0.05 % | 0.0127 % | **0.934 %** | **0.0809 %** | 0.0216 % | settle |
| transfer (own) | at least 55 ns | 60.4 ns | 58.8 ns | 58.8 ns | 61.0 ns | settle |
| integ1_zero (own) | within 10 mV | -1.13 mV | -1.06 mV | -0.53 mV | -0.77 mV | settle |
| integ2_zero (own) | within 10 mV | -0.97 mV | -1.84 mV | -3.88 mV | +0.32 mV | settle |
| decision | at most 8 ns | 2.34 ns | 2.77 ns | 3.82 ns | 2.23 ns | comparator |
| window (own) | at least 8 ns | 25.9 ns | 35.6 ns | 49.0 ns | 21.7 ns | comparator |
| offset | within 20 mV | +2.30 mV | -0.18 mV | +3.84 mV | +5.40 mV | convert |
| gain | within 4 % | 0.21 % | 0.07 % | 0.23 % | 0.23 % | convert |
| supply_current | at most 360 uA | 169 uA |  |  |  | convert |
| function_tt | at most 2 LSB | 0.11 LSB |  |  |  | convert |
| function | at most 2 LSB | 0.11 LSB | 1.20 LSB | 1.89 LSB | 1.51 LSB | convert |
| frames (own) | within 1 LSB | +1 LSB | 0 LSB | 0 LSB | -1 LSB | convert |
| offset_mismatch, worst of 5 | within 20 mV | +4.65 mV |  |  |  | convert |
| gain_mismatch, worst of 5 | within 4 % | 0.21 % |  |  |  | convert |
| trimmed_error | at most 0.5 % FS | **0.73 %** | **0.59 %** |  | **0.88 %** | trim |
| stability | at least 60 deg | 85.5 deg | 70.2 deg | 80.2 deg | 88.5 deg | stability |
| integ1_window (own) | at least 0 mV | 211 mV | 121 mV | 14.8 mV | 143 mV | stability |
| integ2_window (own) | at least 0 mV | 234 mV | 218 mV | 112 mV | 166 mV | stability |
| startup | at most 5 us | 1.5 us | 1.875 us | 2 us | 1.125 us | startup |
| phase_gap (own) | at least 0.2 ns | 0.713 ns | 0.760 ns | 2.28 ns | 0.728 ns | clkgen |
| hold_settle (own) | at most 0.5 % | 0.0065 % | 0.072 % | 0.055 % | 0.0063 % | hold |
| hold_settle_zero (own) | at most 0.5 % | 0.0037 % | 0.0017 % | 0.0076 % | 0.032 % | hold |
| hold_droop (own) | within 1 mV | -0.018 mV | -0.060 mV | -0.021 mV | 0.013 mV | hold |
| residue_scale (own) | -3 % to 0 % | **-3.91 %** | -2.92 % | **-6.55 %** | **-5.35 %** | hold |
| logic_bench, logic_reset | 0 | 0 and 0 |  |  |  | logic |
| sndr, model_agreement, flow rows |  | not built |  |  |  |  |

startup reads the time after the end of the 1 us ramp until every node stays within 5 mV of its final value. The extracted first integrator settles at ss_cold to 1.10 %, and doc/failures.rst gives the experiments and attempts at the slow corners. function is the largest distance of the inner codes from the line through the outer two (doc/failures.rst, bow of the inner codes). The drawn first integrator passes DRC and LVS in `signoff run signoff/asadel_integ1.toml` (30,464 um2). The settle deck at the crossed corners, on the design before integ2's summing-node dummies, is in doc/corners.rst, where ff_slow_hot and ff_cold miss the settle row, and the codes of make edges, on an earlier design, in doc/records/edges.txt, where 1.32 V clamps to 4095 at tt and ff_hot.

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

ngspice evaluates every transistor of the converter at every solver iteration, and about 70 % of an iteration goes to loading the matrix, where the transistor models are evaluated. The clock generator holds 160 of the converter's 500 transistors. In the clean-clone `.ci/run` of the design before integ2's three summing-node dummies the worst-input deck at tt (25 % of full scale, one frame, extracted first integrator) took 124,176 iterations and 1192 s of transient analysis with the machine full, against 145,306 iterations and 1728 s with the clock generator of 242 transistors in the run before. The first 2.2 us of the same deck, run by hand side by side, took 25,682 iterations and 96 s against 30,934 and 144 s. No solver setting tried gave the same code at a lower cost (doc/failures.rst, cost of an iteration and solver tolerance of the conversion).

A CI run needs 64 frames for the locked rows (convert at four corners, five mismatch samples at tt, trim at three process corners) and the other benches at the four corners, some of them more than once. `make signoff` runs the drawn integrator's configuration beside the converter's.

| clean-clone `.ci/run` on the eight cores of this machine | clock generator of 242 transistors | clock generator of 160 transistors | DAC gates beside br's switches |
|---|---|---|---|
| `signoff run signoff/asadel.toml`, rows | 7410 s | 5245 s | 1594 s |
| `signoff run signoff/asadel.toml`, planted faults | 959 s | 726 s | 252 s |
| `signoff run signoff/asadel_integ1.toml`, beside it | 1545 s | 529 s | 220 s |
| whole `.ci/run` | 8409 s | 6008 s | 1865 s |

The first two runs came before integ2's summing-node dummies, and the third came after them, with the first integrator's DAC gates still in the middle of its nfet row. The third took less than a third of the time of the second, and the cause of that difference has not been run apart. In the clean-clone run of the present design the rows took 2011 s. The second run aimed the starved-integrator fault at integ1_window. That fault is aimed at settle again in this tree (doc/failures.rst, fault on a row that fails elsewhere), where the faults check runs the settle deck instead of the stability deck at four corners, and the faults check took 959 s in the run before. The plan's budget is about 85 minutes and CI's limit 120.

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

# Asadel

Asadel is a 12-bit two-step incremental sigma-delta ADC hard macro for the housekeeping channel of a 2.4 GHz radio on SKY130. It converts a single-ended input of 0.5 V to 1.3 V at 100 kS/s from an 8 MHz clock, runs from 1.62 V to 1.98 V and -40 C to 105 C, and carries offset and gain trim words that a production test sets once per die. One second-order feed-forward modulator converts the input for 32 cycles, its residue is held and converted by the same hardware for 32 more cycles, and a SystemVerilog sequencer forms the code from the two counts. The amplifiers are inverters auto-zeroed against vmid = 0.9 V, built of units with an lvt pull-up on a starving pfet and an nfet self-cascode pull-down, with their trip point servoed onto a DC vmid by a replica in the bias block. Every mid-rail switch is an lvt transmission gate with plate-side dummies against its channel charge, and every capacitor is built from 50 fF cap_mim_m3_1 units. The first integrator is drawn in Magic, and every bench of the converter simulates its extracted netlist.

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

Every figure below comes from one run of `.ci/run` on a clean clone of this design (`signoff run signoff/asadel.toml`), with the first integrator extracted from its layout and every other block as its schematic, and the sequencer's RTL acting in the conversions through d_cosim. The limits are the specification's, except for the own rows, which hold design checks of this configuration. Rows that are not met stand in `signoff/pending` with their reasons. A bold figure misses its limit.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| settle | at most 0.05 % | 0.0155 % | **0.203 %** | **0.0985 %** | 0.0249 % | settle |
| settle_450 (own) | at most 0.05 % | 0.0125 % | **0.312 %** | **0.0975 %** | 0.0276 % | settle |
| settle_largest (own) | at most 0.05 % | 0.0124 % | **0.488 %** | **0.0868 %** | 0.0478 % | settle |
| transfer (own) | at least 55 ns | 61.5 ns | 61.0 ns | 60.9 ns | 61.6 ns | settle |
| integ1_zero (own) | within 10 mV | **-13.0 mV** | **-12.4 mV** | **-28.7 mV** | **+17.0 mV** | settle |
| integ2_zero (own) | within 10 mV | -9.6 mV | -1.7 mV | **-27.2 mV** | **+38.0 mV** | settle |
| decision | at most 8 ns | 2.41 ns | 2.87 ns | 3.88 ns | 2.26 ns | comparator |
| window (own) | at least 8 ns | 23.6 ns | 33.0 ns | 43.7 ns | 20.2 ns | comparator |
| offset | within 20 mV | -17.6 mV | **-40.0 mV** | **-27.9 mV** | **+30.3 mV** | convert |
| gain | within 4 % | 0.07 % | -0.96 % | 0.37 % | -0.55 % | convert |
| offset_mismatch, 5 samples at tt | within 20 mV | -17.8 mV to -15.3 mV | | | | convert |
| gain_mismatch, 5 samples at tt | within 4 % | -0.28 % to 0.12 % | | | | convert |
| supply_current | at most 360 uA | 117.1 uA | | | | convert |
| function_tt | at most 2 LSB | 1.80 LSB | | | | convert |
| function | at most 2 LSB | 1.80 LSB | **24.3 LSB** | **12.7 LSB** | **15.5 LSB** | convert |
| frames (own) | within 1 LSB | **2 LSB** | 0 LSB | **12 LSB** | **-24 LSB** | convert |
| trimmed_error | at most 0.5 % FS | **4.77 %** | **3.88 %** | | **5.50 %** | trim |
| stability | at least 60 deg | 87.3 deg | 75.8 deg | **none** | **none** | stability |
| integ1_window (own) | at least 0 mV | **-68.1 mV** | 9.8 mV | **-204.7 mV** | **-244.9 mV** | stability |
| integ2_window (own) | at least 0 mV | 27.0 mV | 108.4 mV | **-110.1 mV** | **-222.7 mV** | stability |
| startup | at most 5 us | 0 us | 0 us | 0.125 us | 0 us | startup |
| phase_gap (own) | at least 0.2 ns | **-2.04 ns** | **-3.43 ns** | **-3.06 ns** | **-1.55 ns** | clkgen |
| hold_settle (own) | at most 0.5 % | **1.06 %** | **1.11 %** | **0.68 %** | 0.48 % | hold |
| hold_settle_zero (own) | at most 0.5 % | 0.25 % | 0.20 % | 0.20 % | 0.002 % | hold |
| hold_droop (own) | within 1 mV | 0.94 mV | 0.70 mV | 0.93 mV | **1.24 mV** | hold |
| residue_scale (own) | -3 % to 0 % | **-12.6 %** | **-11.4 %** | **-15.6 %** | **-17.1 %** | hold |
| logic_bench, logic_reset | 0 | 0 and 0 | | | | logic |
| sndr, dnl, model_agreement, flow rows | | not built | | | | |

At ss_cold both 5 % codes clip at 0, so frames reads 0 there without meaning. The stability deck finds no operating point at ss_hot and ff_hot with the servoed bias, so it prints no phase margin there. startup reads 0 where every node is within 5 mV of its final value at the end of the 1 us ramp.

The drawn first integrator passes DRC and LVS in `signoff run signoff/asadel_integ1.toml` (extracted, 24,250 um2, 1293 fF of wiring), and its settle row misses at ss_cold (0.203 %) and ss_hot, with four values from 0.0153 % to 0.203 %. On the schematic without wire estimates the same bench meets settle at every corner. The converter meets its main function at tt with the extracted integrator and misses it at the other corners. The schematic alone met function at tt, ss_cold and ss_hot (1.09 LSB, 1.09 LSB and 1.36 LSB, `signoff sim ... convert`), so the drawn integrator is the largest open item, followed by the amplifier window at the hot corners and the drift after trim (doc/failures.rst).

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

One frame of the worst input at tt (25 % of full scale, extracted first integrator) takes 145,832 iterations. In `signoff sim signoff/asadel.toml convert --corner tt --samples 0`, with its three decks side by side and other runs on the machine, it took 384 s, 2.6 ms an iteration. Run by hand from the same deck with one other simulation beside it, it used 275 s of CPU, 1.88 ms an iteration. The first circuit took 0.59 ms an iteration on an idle machine, and its own deck took 1.39 ms and 1.69 ms of CPU an iteration here, so most of the rise is the load on the machine. The rest is the size of the circuit, 538 transistors against 432, which costs 1.2 to 1.3 times as much an iteration. ngspice spends 70 % of an iteration loading the matrix, where the transistor models are evaluated, and 17 % factoring it, and less than 0.2 % in d_cosim and the bridges. No solver setting tried gave the same code at a lower cost, and the deck keeps the trtol of 1 that ngspice sets for decks with XSPICE devices, because looser settings moved the codes (doc/failures.rst, cost of an iteration and solver tolerance of the conversion).

`.ci/run` on a clean clone built everything, ran the unit tests and the logic tests, and ran `signoff run signoff/asadel.toml` with its three planted faults in 51 minutes on 8 cores, against the aim of 30 minutes. That run stopped there with SIGNOFF FAIL, because the pending list of that tree was older than its figures, and the list now carries every failing row and fault of it. `signoff run signoff/asadel_integ1.toml` took 16 minutes in a separate run, mostly its four settle simulations, so a whole CI run takes about 67 minutes.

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

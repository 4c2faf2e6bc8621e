# Asadel

Asadel is a 12-bit two-step incremental sigma-delta ADC hard macro for the housekeeping channel of a 2.4 GHz radio on SKY130. It converts a single-ended input of 0.5 V to 1.3 V at 100 kS/s from an 8 MHz clock, runs from 1.62 V to 1.98 V and -40 C to 105 C, and carries offset and gain trim words that a production test sets once per die. One second-order feed-forward modulator converts the input for 32 cycles, its residue is held and converted by the same hardware for 32 more cycles, and a SystemVerilog sequencer forms the code from the two counts. The amplifiers are current-starved lvt inverters auto-zeroed against vmid = 0.9 V, built of units of L = 1.5 um, with their trip point servoed onto a DC vmid by a replica in the bias block. Every mid-rail switch is an lvt transmission gate with plate-side dummies against its channel charge, and every capacitor is built from 50 fF cap_mim_m3_1 units. The first integrator is drawn in Magic, and every bench of the converter simulates its extracted netlist.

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

Every figure below comes from the transistor schematic in one run of `signoff run signoff/asadel.toml`, in the bench named beside it, with the sequencer's RTL acting in the conversions through d_cosim. The limits are the specification's, except for the rows marked as own rows, which hold design checks of this configuration. Rows that are not met stand in `signoff/pending` with their reasons.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| settle: integ1 error 55 ns into a 400 mV step | at most 0.05 % | 0.0068 % | 14.8 % | 0.027 % | 0.042 % | settle |
| decision: comparator at 1 mV overdrive | at most 8 ns | 2.40 ns | 2.92 ns | 3.89 ns | 2.26 ns | comparator |
| offset: untrimmed, input referred | within 20 mV | -3.7 mV | 29.4 mV | -3.0 mV | 6.2 mV | convert |
| gain: untrimmed gain error | within 4 % | -0.01 % | 1.32 % | -0.66 % | -0.74 % | convert |
| offset_mismatch: 5 samples at tt | within 20 mV | -4.4 mV to -2.6 mV | | | | convert |
| gain_mismatch: 5 samples at tt | within 4 % | -0.20 % to 0.02 % | | | | convert |
| trimmed_error: worst of 1.62 V and 1.98 V, -40 C and 105 C | at most 0.5 % FS | 3.83 % | 4.98 % | | 1.37 % | trim |
| supply_current | at most 360 uA | 105.4 uA | | | | convert |
| function_tt: inner codes against the end line | at most 2 LSB | 0.54 LSB | | | | convert |
| function | at most 2 LSB | 0.54 LSB | 384.6 LSB | 13.7 LSB | 4.39 LSB | convert |
| logic_bench, logic_reset | 0 | 0 and 0 | | | | logic |
| transfer: length of integ1's transfer (own row) | at least 55 ns | 62.2 ns | 62.2 ns | 62.0 ns | 62.3 ns | settle |
| window: comparator firing to the adder's reset (own row) | at least 8 ns | 22.6 ns | 31.7 ns | 42.3 ns | 19.5 ns | comparator |
| hold_settle, hold_settle_zero: followers on Cr in one phase (own rows) | at most 0.5 % | below 0.001 % | below 0.001 % | 0.003 % | 0.005 % | hold |
| hold_droop: res - res0 over step 2 (own row) | within 1 mV | 0.03 mV | 0.00 mV | -0.17 mV | 0.02 mV | hold |
| sndr, dnl, model_agreement, stability, startup, flow rows | | not built | | | | |

The trim bench takes the words at 1.8 V and 27 C on the process corner named in its column, then converts 5 % and 95 % of full scale at the four corners of supply and temperature. The four DC codes at tt are 186, 1834, 2223 and 3872 for 5 %, 45.25 %, 54.75 % and 95 % of full scale.

The converter meets its main function at tt. The open rows are worst at 1.62 V and -40 C, where the first integrator does not settle and both integrators' zeros lie 80 mV to 95 mV from vmid. This points to the inverter amplifiers, whose gain windows no bench measures yet.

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
| `make crossed` | runs the short decks at the crossed corners of `signoff/crossed/asadel_crossed.toml` (outside CI) |

## Conversion cost

One conversion of the schematic at tt (54.75 % of full scale, 10.2 us of transient, run by hand with the conversion deck) took 68.4 s of CPU on an otherwise idle machine, of which 65.8 s were the transient analysis with 116,696 iterations. That is within the budget of 90 s for one conversion. The deck keeps the trtol of 1 that ngspice sets for decks with XSPICE devices, because looser settings moved the codes (doc/failures.rst, solver tolerance of the conversion).

`.ci/run` on a clean clone, which builds everything and runs the unit tests and the whole `signoff run` with its three planted faults, took 14 minutes 38 s on 8 cores (106 minutes of CPU).

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit per leaf cell, and `asadel_core.spice`, which connects them |
| `layout/` | the Magic script of the drawn first integrator and its renderer |
| `rtl/` | the sequencer and its wrapper for d_cosim |
| `benches/` | ngspice decks (settle, comparator, hold, clkgen, stability, startup, integ_offset), the conversion deck and the command benches (convert, trim, linearity, edges) |
| `python/asadel/` | the production trim procedure, the conversion runner and the figures of the convert and trim benches |
| `signoff/` | the sign-off configurations, the locked specification limits, the crossed-corner configuration and the pending list |
| `tests/` | unit tests, the sequencer testbench, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the reference pages of the blocks, the layout, timing, design review and design failures, and recorded sweeps in `doc/records/` |

The plan's source documents are the thesis "Study and design of high-resolution ADCs for imaging" (chapters 4 and 5) and the paper "A pseudo-12-bit successive approximation ADC for CMOS image sensors".

Clock generator
===============

Design
------

asadel_clkgen turns the 8 MHz clock into two non-overlapping phases, one in each half of the clock, and gates them with the sequencer's controls into the switch phases of every block. The phases are the timing of doc/timing.rst, which names each switch phase and its logic.

A nand and a nor of clk and a delayed copy of it, clk_late, make the halves. Phase 1 is high while both are high and phase 2 while both are low, so each half begins one delay after its clock edge and ends at the next edge. The delay is one 50 fF unit charged by a long lvt pfet and discharged by a long nfet, then an inverter, about 2 ns at tt. It covers a gated line and the DAC gate that integ1 builds from tr1, which turn off up to four loaded stages after their raw phase, since every such line must be off before a line of the other phase turns on. In the drawn integ1 the DAC lines carry 60 fF to 90 fF of wiring each. The pull-up is lvt because a standard pfet slowed far more in the cold than the stages it has to cover. The nand gives the early complement p1eb and the nor the early phase p2e, and each drives a chain of three inverters for the rest of its lines, so an early phase falls two gate delays before its late phase.

Each gated phase is a gate of a raw phase and a retimed control that drives the complement line, and an inverter for the true line. r01 and the adder's axr have the same logic and share one driver, joined to the second pair of ports by 10 Ohm, since two ports of a subcircuit cannot share a node. hd follows hde through two inverters, as p1 follows p1e.

Auto-zero and transfer of each integrator share the top plates of Ci, Cx and Cs, so each pair excludes the other in the gates themselves. The auto-zero gate is an and-or-invert whose or input is the true transfer line, so auto-zero starts only after the transfer's true line, the last of its pair to fall, has fallen. The transfer gate is a three-input nand whose third input is the complement auto-zero line, so a transfer starts only after that line, the last of its pair to rise, has risen. The gaps then hold whatever the corner or the load on either line. The other pairs, such as the sampling and DAC switches on a bottom plate of Cs1, run on opposite raw phases and are kept apart by the clock delay.

Each control passes through two latches. The first is open during phase 2 and the second, fed from the first through an inverter, during phase 1, so a control only changes while the phase that it gates is low. Because the sequencer launches the values of a clock at the falling edge in the clock before, every control is at its latch well before the latch opens. The latches are transmission gates that hold their value on the gates behind them for one phase, so the clock must keep running while the converter is in use, and before the first phase 1 the second latches hold no defined value. A held node drives only devices whose source is on a rail, since a channel that swings under a held node moved it by up to 0.7 V at ff_hot.

p1d is phase 1 with its rise held back about 20 ns at tt. A pfet charges a node of three 50 fF units at once and an nfet of L = 8 um discharges it slowly. The adder waits for p1d before it disturbs the comparator's inputs.

The cell has 160 transistors, four 50 fF units and the two 10 Ohm joins. The converter's conversion deck evaluates every transistor at every solver iteration, so the clock generator's size sets much of the cost of a frame (README, conversion cost).

Figures
-------

The phase lengths and gaps at each corner come from the clean-clone ``.ci/run`` of this design (``signoff run signoff/asadel.toml``, the clock generator as its schematic, the first integrator extracted). The transfer is integ1's tr1 from rise to fall (settle bench), the window runs from the rise of the comparator's fire line to the rise of p1d (comparator bench), and the phase gap is the smallest gap between mid-supply crossings of two phases whose switches share a node (clkgen bench).

=========================================  =======  =======  =======  =======
quantity                                   tt       ss_cold  ss_hot   ff_hot
=========================================  =======  =======  =======  =======
integ1 transfer (settle, transfer_ns)      60.4 ns  58.8 ns  58.8 ns  61.0 ns
comparator window (comparator, window_ns)  25.9 ns  35.6 ns  49.0 ns  21.7 ns
phase gap (clkgen, gap_ns)                 0.71 ns  0.76 ns  2.28 ns  0.73 ns
=========================================  =======  =======  =======  =======

The rows transfer, window and phase_gap of signoff/asadel.toml hold the transfer to 55 ns, the window to 8 ns and the gap to 0.2 ns at least.

The offset deck (``signoff sim signoff/asadel.toml integ_offset --corner tt``, extracted) measures the gaps between auto-zero and transfer of each integrator in clock 18, between the crossings of the true lines through half the supply. A negative gap would be an overlap.

=========================  ========
gap                        tt
=========================  ========
az1 falls to tr1 rises     2.91 ns
tr1 falls to az1 rises     1.86 ns
az2 falls to tr2 rises     2.84 ns
tr2 falls to az2 rises     1.98 ns
=========================  ========

The same run reads 15.8 uA for the clock generator, against its budget of 40 uA.

Ports
-----

======================  =========  ===================================================
port                    direction  function
======================  =========  ===================================================
avdd, avss              supply     analog supply and ground
clk                     input      8 MHz clock
reset_int, step2,       input      sequencer controls, launched at the falling edge
hold_en, run
p1, p2, p1e, p2e, p1d   output     raw phases, each with its complement
az1, rs, tr1, in1,      output     first integrator; rs and tr1 also serve integ2 and
md1, r01                           the adder
az2, tr2                output     second integrator
hd, hde                 output     hold
a2v, a2m, axm, axr0,    output     adder
axv, axr
======================  =========  ===================================================

Clock generator
===============

Design
------

asadel_clkgen turns the 8 MHz clock into two non-overlapping phases, one in each half of the clock, and gates them with the sequencer's controls into the switch phases of every block. The phases are the timing of doc/timing.rst, which names each switch phase and its logic.

Two cross-coupled nor gates, each held off by the other side's late phase, make the halves. The late phase reaches the other nor through four inverters of L = 1.1 um, about 2 ns at tt, because a gated line and the DAC gate that integ1 builds from tr1 turn off up to four loaded stages after their raw phase, and every such line must be off before a line of the other phase turns on. In the drawn integ1 the DAC lines carry 60 fF to 90 fF of wiring each, which two such inverters did not cover. Three inverters after each nor set the gap between the phases, the next two give the early phase and its complement, and four more give the late phase, so an early phase falls about two gate delays before its late phase. Each gated phase is a nand of a raw phase and a retimed control, which drives the complement line, and an inverter for the true line.

Auto-zero and transfer of each integrator share the top plates of Ci, Cx and Cs, so each pair excludes the other in the gates themselves. The auto-zero gate is an and-or-invert whose or input is the true transfer line, so auto-zero starts only after the transfer's true line, the last of its pair to fall, has fallen. The transfer gate is a three-input nand whose third input is the complement auto-zero line, so a transfer starts only after that line, the last of its pair to rise, has risen. The gaps then hold whatever the corner or the load on either line. The other pairs, such as the sampling and DAC switches on a bottom plate of Cs1, run on opposite raw phases and are kept apart by the delayed cross-coupling.

Each control passes through two static latches. The first is open during phase 2 and the second, fed from the first, during phase 1, so a control only changes while the phase that it gates is low. Because the sequencer launches the values of a clock at the falling edge in the clock before, every control is at its latch well before the latch opens.

p1d is phase 1 with its rise held back about 20 ns at tt. A pfet charges a node of three 50 fF units at once and an nfet of L = 8 um discharges it slowly. The adder waits for p1d before it disturbs the comparator's inputs.

Figures
-------

The phase lengths at each corner come from the settle and comparator benches in the sign-off run (``signoff run signoff/asadel.toml``, schematic), before the gating of auto-zero. The transfer is integ1's tr1 from rise to fall, and the window runs from the rise of the comparator's fire line to the rise of p1d.

=========================================  =======  =======  =======  =======
quantity                                   tt       ss_cold  ss_hot   ff_hot
=========================================  =======  =======  =======  =======
integ1 transfer (settle, transfer_ns)      62.2 ns  62.2 ns  62.0 ns  62.3 ns
comparator window (comparator, window_ns)  22.6 ns  31.7 ns  42.3 ns  19.5 ns
=========================================  =======  =======  =======  =======

The rows transfer and window of signoff/asadel.toml hold the transfer to 55 ns and the window to 8 ns at least. The figures in this section predate the four-inverter cross-coupling, which shortens the transfer by about 1.5 ns (59.4 ns at ss_cold, settle bench, extracted integ1). With the gating, settle gives transfers of 62.3 ns, 62.2 ns, 62.1 ns and 62.4 ns at tt, ss_cold, ss_hot and ff_hot (``signoff sim signoff/asadel.toml settle --corner CORNER``, schematic).

The offset deck (``signoff sim signoff/asadel.toml integ_offset --corner CORNER``, schematic) measures the gaps between auto-zero and transfer of each integrator in clock 18, between the crossings of the true lines through half the supply. A negative gap is an overlap.

=========================  ========  ========  ========  ========
gap                        tt        ss_cold   ss_hot    ff_hot
=========================  ========  ========  ========  ========
az1 falls to tr1 rises     1.13 ns   1.66 ns   1.67 ns   0.86 ns
tr1 falls to az1 rises     0.24 ns   0.40 ns   0.31 ns   0.17 ns
az2 falls to tr2 rises     1.03 ns   1.57 ns   1.45 ns   0.78 ns
tr2 falls to az2 rises     0.21 ns   0.36 ns   0.28 ns   0.15 ns
=========================  ========  ========  ========  ========

Before the gating the same deck measured tr1 falling to az1 rising at -0.18 ns, -0.26 ns, -0.26 ns and -0.18 ns at the four corners, so auto-zero of integ1 began while its transfer was still on. The clock generator draws 11.7 uA at tt in that deck, against its budget of 40 uA.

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

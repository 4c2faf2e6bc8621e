Comparator
==========

Design
------

asadel_comparator is a double-tail dynamic comparator on y and ycm followed by a set-reset latch that holds the decision for a whole clock. It fires on fire, which is p2b in the core, so it decides at the start of phase 1 on the sample that the adder took at the end of phase 2.

The input stage is an nfet pair of W = 8 um and L = 1 um on a tail of L = 2 um, which keeps the pair near threshold for gain and little kickback. While fire is low, pfets precharge both drains to avdd. When fire rises, the drains fall at rates set by the two inputs. The second stage is a cross-coupled pair with its own pfet tail, switched by the inverse of fire, and two nfets that release each output as its drain falls, so the first stage steers the regeneration. The set-reset latch of two nand gates keeps the decision while the comparator precharges in phase 2.

The latch drives dac_n directly, and dac_p and bit are both inverses of dac_n. Exactly one reference of integ1 is therefore selected at all times, even if the comparator has not resolved, and the bit that the sequencer counts is the reference that was applied (design review R12).

Ports
-----

============  =========  ===============================================
port          direction  function
============  =========  ===============================================
avdd, avss    supply     analog supply and ground
y, ycm        input      adder outputs
fire          input      p2b from the clock generator, high to decide
bit           output     decision to the sequencer, high for y above ycm
dac_p, dac_n  output     reference selects of integ1, exactly one high
============  =========  ===============================================

Devices
-------

================  ==============================================  =========================================================
devices           size                                            reason
================  ==============================================  =========================================================
tail              nfet_01v8 0.42/2                                starved, the pair stays near threshold
input pair        nfet_01v8 8/1                                   8 um2 each for about 3 mV of offset sigma
precharge         pfet_01v8 1/0.15                                restores the drains within phase 2
second tail       pfet_01v8 2/0.15                                feeds the latch once the pair has pulled apart
regeneration      pfet 1/0.15, nfet 0.5/0.15                      cross-coupled pair
release           nfet_01v8 1/0.15                                clears each output in precharge
set-reset latch   nand gates of 0.84/0.15                         holds the decision through phase 2
output inverters  1/0.15 and 0.42/0.15 nfets with twice the pfet  dac_n, dac_p and the wire to integ1, bit to the sequencer
================  ==============================================  =========================================================

Figures
-------

The comparator bench (benches/comparator.sp) runs the clock generator, the adder and the comparator with vin swept about vmid. The first clock clears the adder, and every figure comes from the decision of the third clock. A bisection on that decision finds the trip point, which gives the offset at y - ycm. Two decisions at 1 mV of overdrive on y - ycm, each from the opposite previous decision, then give the decision time from the rise of fire to the last crossing of bit. A decision counts only if bit crosses before p1d rises and ends the clock on the right side. The bench also prints the window from fire to the rise of p1d, when the adder next disturbs y, and checks at the trip point that dac_p and dac_n are one-hot.

The bench runs with a step ceiling of 0.2 ns and reltol 1e-5. Looser settings moved the trip point at ff_hot by more than the overdrive, and longer steps flipped the latch when p1d reset y (doc/failures.rst, decision time at ff_hot).

The figures below come from ``signoff sim signoff/asadel.toml comparator --corner CORNER`` on the schematic. The offset is y - ycm at the trip point, so it includes the switch charge of the adder, and the supply current is that of the adder and the comparator together. dac_p and dac_n were one-hot at the trip point at every corner.

=======  ========  ================  =======  ======
corner   offset    decision at 1 mV  window   supply
=======  ========  ================  =======  ======
tt       -2.06 mV  2.39 ns           25.3 ns  4.5 uA
ss_cold  0.26 mV   2.85 ns           35.0 ns  3.3 uA
ss_hot   -1.35 mV  3.89 ns           45.6 ns  3.9 uA
ff_hot   -3.90 mV  2.26 ns           21.3 ns  5.6 uA
=======  ========  ================  =======  ======

At the crossed corner ff_cold the same bench gives a decision time of 1.57 ns with an offset of -4.24 mV and a window of 13.6 ns (``signoff sim signoff/crossed/asadel_crossed.toml comparator --corner ff_cold``, schematic).

Mismatch is not yet part of this bench.

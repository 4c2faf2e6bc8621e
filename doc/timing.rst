Timing and switch phases
========================

Frame
-----

One conversion takes 80 clocks of the 8 MHz clock. Clock k of the frame starts with the rising edge of clk. Phase 1 lies in the high half of each clock and phase 2 in the low half, separated by non-overlap gaps of a few gate delays.

===========  ==========  =========  =====  =======  ========================================================
clocks       reset_int   run        step2  hold_en  action
===========  ==========  =========  =====  =======  ========================================================
0 to 5       1           0          0      0        integrators and adder cleared, amplifiers auto-zeroed, comparator fired on X alone at the end of clock 5
6 to 36      0           1          0      0        step 1 cycles 0 to 30
37           0           1          0      1        step 1 cycle 31, the hold tracks v2 during integ2's 32nd transfer
38 to 43     1           0          1      0        integrators cleared, follower settles, comparator fired on the residue at the end of clock 43
44 to 75     0           1          1      0        step 2 cycles 0 to 31
76 to 79     1           0          0      0        code formed, valid high for clock 77
===========  ==========  =========  =====  =======  ========================================================

While enable is low the sequencer idles with the outputs of clock 0 and valid low. A low enable aborts a conversion at once, without valid. The first falling clk edge with enable high starts clock 0, and conversions then follow each other without a gap.

Launch and capture edges
------------------------

The sequencer registers on the falling edge of clk. The values for clock k are launched at the falling edge inside clock k-1, half a clock before the phases that they gate. The comparator decision of cycle n is made during phase 1 of its clock and is read from the decision latch at the falling edge that ends that phase.

The clock generator never gates a phase with a raw sequencer output. Each control passes through two latches. The first is open during phase 2 and holds the value through the following phase 1 (suffix 1). The second is fed from the first, is open during phase 1 and holds the value through the following phase 2 (suffix 2). A gated phase therefore changes only while the phase that it gates is low, whatever the routed delay of the sequencer.

Cycle of the modulator
----------------------

=======================  ==========================================  ==========================================
block                    phase 1                                     phase 2
=======================  ==========================================  ==========================================
asadel_integ1            auto-zero, Cs1 samples vin (step 1) or      transfer, Cs1 bottom plate to the reference
                         vmid (step 2), Cr samples res               chosen by dac_p and dac_n, Cr takes res0
asadel_integ2            transfer of the v1 sample, output valid     auto-zero, Cs2 samples v1
asadel_adder             after the decision, clears y and ycm and    v1 and X (vin or res against res0) added
                         samples v2                                  on y, v2 on ycm, held at the end
asadel_comparator        fired at the start, decides, latch holds    precharged, latch holds the decision
asadel_hold              tracks v2 in clock 37 only                  holds
=======================  ==========================================  ==========================================

Switch phases
-------------

Every phase is a rail-to-rail level from asadel_clkgen with its complement (suffix b) for transmission gates. Early phases (suffix e) fall about two gate delays before their late phase, so top-plate and auto-zero switches open before bottom-plate switches.

=========  ====================================  ======================================================
phase      logic                                 use
=========  ====================================  ======================================================
p1, p2     non-overlapping clock halves          raw phases, late edge
p1e, p2e   as p1 and p2, falling earlier         raw phases, early edge
p1d        p1 with its rise delayed about 15 ns  adder actions that must wait for the decision
az1        (p1e or (p2e and reset_int2))         integ1 auto-zero, Ci across the inverter, Cx, Cs1 and
           and not tr1                           Cr halves on vrefp and vrefn
rs1        (p1e and reset_int1) or               integ1 inverter input shorted to its output, which
           (p2e and reset_int2)                  clears Ci
tr1        p2 and run2 and not az1               integ1 transfer, DAC switches, Ci on the output
in1        p1 and not step2_1                    Cs1 bottom plate on vin
md1        p1 and step2_1                        Cs1 halves on vrefp and vrefn, Cr bottom plate on res
r01        p2 and step2_2                        Cr bottom plate on res0
az2        (p2e or (p1e and reset_int1))         integ2 auto-zero, Ci across the inverter, Cx and Cs2
           and not tr2                           halves on vrefp and vrefn
rs2        (p2e and reset_int2) or               integ2 inverter input shorted to its output, which
           (p1e and reset_int1)                  clears Ci
tr2        p1 and run1 and not az2               integ2 transfer, Ci on the output
sm2        p2 and run2                           Cs2 bottom plate on v1 (on vmid halves during p1)
hd, hde    p1 and hold_en1, p1e and hold_en1     hold tracks v2 (late and early edges)
a2v        p1d and run1                          adder C2 bottom plate on v2
a2m        p2 or (p1d and not run1)              adder C2 bottom plate on vmid halves
a1v        p2 and run2                           adder C1 bottom plate on v1
axm        p1d and not step2_1                   adder CX bottom plate on vmid halves
axr0       p1d and step2_1                       adder CX bottom plate on res0
axv        p2 and not step2_2                    adder CX bottom plate on vin
axr        p2 and step2_2                        adder CX bottom plate on res
=========  ====================================  ======================================================

The comparator is fired by p2b, so it evaluates from the end of phase 2 to the start of the next phase 2 and precharges during phase 2.

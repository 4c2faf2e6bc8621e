Design failures
===============

Each entry is a failure met while the design was brought up, with its cause and the fix that the design now carries. Where no fix holds yet, the entry lists the attempts and the row stays in signoff/pending.

Integrators
-----------

Saturated starving devices
   With the starving devices of the first integrator at the quiescent 20 uA, the inverter's sources were degenerated and the transfer slewed and settled with a time constant near 18 ns, still moving 55 ns into the phase. The starving devices are now eight bias units, in triode at the quiescent current and limiting only large transfers, so both input devices give their full gm and the transfer settles in about 25 ns at tt.

Leak of the second integrator
   A closed-loop fit of the second integrator's cycles gave a leak of 0.4 % a cycle and a gain 6.7 % low, because it still had the degenerated amplifier and its gate capacitance was large against the 0.2 pF Ci. With the triode-limited amplifier of the first integrator at three quarters of its width the fit gives no leak (0.05 %) and a gain 4.4 % low.

Residue switches at ss_cold
   The standard-threshold gates on Cr barely conduct near res0 = 1.1 V at 1.62 V and -40 C, and settled to 23 % of a step within a phase. They are lvt devices now.

Auto-zero against transfer
   The offset deck (benches/integ_offset.sp, schematic) measured tr1 falling 0.18 ns after az1 rose at tt, so auto-zero began while the transfer still conducted. The gates now exclude each other. The auto-zero line is an and-or-invert with the true transfer line as one input, and the transfer line is a three-input nand with the complement auto-zero line as one input.

Charge of the lvt switches
   With every mid-rail switch an lvt transmission gate, the plate switches left their channel charge on the plates they reset, and the offset deck gave +10.7 mV of offset per cycle at ff_hot. Half-size dummy devices on each plate, driven by the auto-zero phase, bring it to +0.66 mV.

Servo against the pull-ups
   The trip-point servo first weakened the integrators' pfet starving devices without a floor. At ff_hot they became current sources and settle read 1.14 %. A half-unit floor keeps every pull-up at least twice the vbp convention, and settle reads 0.012 % there.

Servo on the pull-downs
   Starving the nfet side instead left integ1 at 5 uA at tt, 1.62 V and -40 C, with a transfer gain of 0.32 and 93 % settling error at ss_cold. That servo was removed.

Wide inverter pfets
   Inverter pfets of W = 4 um and L = 2 um raised the settling error at tt to 1.7 %. The inverters are now built of units with pfets of W = 2 um and L = 1.5 um.

First frame after the operating point
   Cause: the summing node x floated outside the transfer, and after the operating point it sat 45 mV (integ1) and 112 mV (integ2) above where a running frame leaves it, so the first frame's transfers parted by 2.4 mV on v1 and 7.8 mV on v2 and frames missed by 3 LSB at tt (convert deck run by hand with waveforms, extracted). Fix: an lvt gate from x to vmid_clamp on the auto-zero phase in both integrators, on a divider of its own, because on the servo's vmid its charge raised the settling error at tt from 0.0165 % to 0.0404 %. Half-size dummies on x took only 10 mV of the 59 mV move and were not kept. The gates uncovered integ2's offset of -9.33 mV a cycle at tt (integ_offset, extracted), whose cause is not yet known.

Zero of the second integrator
   Cause: tr2b leads tr2 by about 0.2 ns at both edges, so the transfer pfets switch while the transfer nfets still join x to every plate, and only the nfets open with x alone on their far side. x fell by about 100 mV each time tr2 opened, and the summing-node clamp threw that charge away in every auto-zero. integ_offset read -9.33 mV a cycle at tt, and -1.0 mV on a copy of the deck without the clamp (``signoff sim signoff/asadel.toml integ_offset --corner tt``, first integrator extracted). Fix: three nfet dummies on x, gated by tr2b and together half the width of the transfer nfets, hold that charge through the auto-zero and return it as the transfer closes. integ_offset then reads +0.24 mV a cycle at tt, and the settle bench reads integ2_zero -0.98 mV, -1.74 mV, -3.69 mV and +0.33 mV at tt, ss_cold, ss_hot and ff_hot (``signoff sim signoff/asadel.toml settle --corner CORNER``, first integrator extracted), with settle at 0.0360 %, 1.108 %, 0.1091 % and 0.0342 %. Attempt:

   #. The same nfet dummies with pfet dummies on tr2 beside them read -9.06 mV a cycle, because a pfet dummy turns on only after the transfer pfets are off and takes its charge from x alone.

Windows at the hot corners
   Cause: the first amplifier, lvt units over nfet starving devices on vbn, ran in strong inversion (gm/ID near 3 at ff_hot), and its windows missed integ1's swing by 207.0 mV at ss_hot and 243.9 mV at ff_hot (stability, schematic). Fix: the third attempt of trip point at the supply ends, which meets both windows at every corner. Of nine amplifier tries (``signoff sim signoff/asadel.toml stability --corner CORNER --schematic``, and settle where the windows improved):

   #. Limiting the pull-up current opened the window at ff_hot but cut the unity-gain frequency to 10 MHz to 20 MHz, and settle read 0.177 % to 2.76 % at the hot corners.
   #. lvt 2/0.5 units over nfet_01v8 0.75/1 with the first servo reached 29.3 MHz and 54.5 MHz, and left integ1's window at -128.9 mV at ss_hot.
   #. Self-cascode units brought integ1's window at ss_hot to -80.6 mV to -49.1 mV, but settle at ss_cold read 0.0474 % to 0.0613 % for a reason not yet known, and function at tt went from 1.09 LSB to 2.70 LSB (convert, schematic).

Drift after trim
   Over supply and temperature at tt, integ1's offset per cycle moves 7.9 mV against the 1.4 mV that the drift budget allows (offset deck, schematic). At 1.62 V and -40 C the servo reaches its strong limit and at 1.98 V it rests on its floor, so the trip point leaves vmid by -124 mV to +139 mV. A further -2 mV to -4 mV at -40 C at either supply has a cause not yet known. trimmed_error reads 1.61 % of full scale at tt, 1.40 % at ss_cold and 1.70 % at ff_hot against 0.5 % and stays in signoff/pending.

Trip point at the supply ends
   Cause: with the servo on the starving pfets alone, integ1's trip point rested at an end of the servo's range at 1.62 V, -40 C and at 1.98 V (start gap +53.8 mV at tt, -76.6 mV at ss_cold, +189.5 mV at ff_hot, extracted), since the pull-ups drew 3 uA at ss_cold and 153 uA at ff_hot against 27 uA to 35 uA of pull-down (DC deck of the replica and one inverter). Fix: attempt 3, which holds the trip point between +3.7 mV and +5.8 mV (``integ_offset --schematic``) and meets both windows at every corner. Attempts, schematic:

   #. Nine units with an lvt pfet on g and a feed pfet on the servoed line missed integ1's window at ss_hot by 42.2 mV.
   #. Twelve units with a standard pfet on g met the windows, but settle read 0.271 % at ss_cold from a 1.7 mV kick on vbp_integ that the servo answered over about 100 ns.
   #. As 2, with its own follower for the replica, sixteen units on vmid, starving pfets of 1/1 and feed pfets of 4.5/1.5 on an undecoupled line, met settle at every corner (0.021 % or less).

Settling inside a conversion
   Cause: a 400 mV fall in the middle of a conversion read 0.0948 % at tt against 0.0286 % for the first transfer, while vmid_clamp and vbp_integ were still recovering from the kicks of the cycle before (copies of the deck with each made ideal, ``signoff sim signoff/asadel.toml settle --corner tt``, extracted). Fix: ground between x and vmid in the layout, 80 units on vmid_clamp, 32 on vmid and four followers on vbp_integ, which give 0.0347 % at tt and 0.0316 % at ff_hot. Attempts at tt:

   #. Ground between x and vmid alone (12.5 fF to 1.3 fF), 0.0764 %.
   #. A clamp divider of 2 x 40 kOhm as well, 0.0522 %, with the converter's offset at ff_hot moved to -21.8 mV.
   #. Four followers on vbp_integ as well, 0.0181 %, with the first transfer's rise at 0.0516 % until vmid had 32 units.

   With 8 units on vmid_clamp instead of 80 the design read 0.0461 % at tt. With this design frames reads -5 LSB at ss_hot, where it read 0 LSB before (frames at ss_hot).

Frames at ss_hot
   Cause: with 80 units on vmid_clamp the first frame after the operating point read 4 codes above the same input with 8 units, -5 LSB in all (outer chain of the convert deck at ss_hot run by hand, extracted, clock generator before the present one). Fix: the summing-node dummies of integ2 (zero of the second integrator), which bring frames to -1 LSB at ss_hot and 0 LSB at tt with the 80 units kept for the settling inside a conversion.

Rise of the first transfer at ff_slow_hot
   At ff, 1.62 V, 105 C the first transfer's rise read 0.116 % (``signoff sim signoff/crossed/asadel_crossed.toml settle --corner ff_slow_hot``, extracted) on the design before the present clock generator and half-plate balance, where the design before that read 0.0449 %. The design before integ2's summing-node dummies read 0.0591 % there and 0.0535 % at ff_cold, and no crossing has been run on the present design. On the design with the 40 kOhm clamp divider, vmid and v1 sat 0.11 mV and 0.49 mV above their final values 55 ns into the transfer. Attempts, on a copy of the deck:

   #. 16 units on vmid instead of 32, 0.0706 %.
   #. The servo's divider at 2 x 800 kOhm, 0.339 %.
   #. The followers fed from control through 400 kOhm and 16 units, 0.388 %.

Clock generator
---------------

Phase gaps
   The clkgen bench found overlaps of up to 0.29 ns at tt and 0.39 ns at ss_cold between phases that share a node, for example tr1 against p1 at integ2's Cs2 and the DAC switches against in1 at Cs1. The cross-coupled nor gates were fed from the late phases, while a gated line and integ1's DAC gate turn off up to four loaded stages later. Two inverters of L = 1.1 um in each cross-coupling add about 1 ns at tt, and the smallest gap is now 0.72 ns at tt, 1.01 ns at ss_cold and 0.57 ns at ff_hot, at a cost of about 1 ns of transfer.

Converter
---------

Residue weight
   The sequencer first assumed a residue gain GR of 1.0, while the product of the follower gain and the two integrators' transfer gains is 0.894 at tt. The inner codes then sat 2.6 LSB off the end line. STEP2_WEIGHT now assumes 0.90, the top of the spread, and the same inputs give 0.5 LSB.

Bow of the inner codes
   Cause: the first integrator's DAC gates stood in its nfet row beside br's switches and under the x track. The node between each NAND's series nfets (dpm, dnm) floats while tr1 and the decision line are low, so it swung by about 1.2 V in the first transfer after a decision change, and that charge reached x through br. Hand conversions at tt through python/asadel/conversion.py, extracted, put the 25 % and 50 % codes 2.38 and 2.01 LSB below the end line, and 1.15 and 0.94 LSB with only the 0.68 fF from br to dpm deleted. Fix: the DAC gates' nfets stand at the end of the nfet row, away from br and x, and the clean-clone ``.ci/run`` of the present design, extracted, gives function 0.11, 1.20, 1.89 and 1.51 LSB at tt, ss_cold, ss_hot and ff_hot. Attempts, extracted netlist edited by hand:

   #. br joined to res0 by an lvt gate on in1 in the sampling phases of step 1, 5.93 LSB.
   #. Cr's top plates joined to x on r01 instead of tr1, keeping Cr out of step 1, 4.51 LSB.
   #. The NAND's series nfets swapped so that the decision nfet sits on top, +2.55 and +4.15 LSB at 25 % and 50 %.

Solver tolerance of the conversion
   ngspice holds trtol at 1 in any deck that holds an XSPICE device, which doubles the timepoints, and the conversion deck first restored the analog default with set xtrtol=7. Hand runs of the four convert inputs at tt on the schematic, eight conversions side by side, then compared trtol = 1, 3 and 7 with a reference at trtol = 1 and reltol = 1e-4. They took 84 s, 46 s and 40 s of transient analysis. trtol = 7 moved the codes by up to 3 LSB and trtol = 3 by 1 LSB, and with trtol = 7 the inner codes read 1.5 LSB off their line instead of 0.5 LSB. trtol = 1 matched the reference code for code, so the deck keeps it.

Cost of the sweep
   make linearity ran the 91 inputs at tt as eight chains of 11 or 12 back-to-back frames on the redesigned schematic. After 54 minutes, with other runs sharing the machine, each chain had used 41 to 43 minutes of CPU and none had finished, so a frame of this circuit costs more than 3.5 minutes of CPU against 68 s for the first circuit. The sweep was stopped and nothing is recorded. Cost of an iteration gives the measured cost of a frame and where it goes.

Cost of an iteration
   Cause: a frame takes about 145,000 iterations, 73 % of its accepted timepoints lie within 5 ns after a clock edge while the phases ripple through the clock generator, and about 70 % of an iteration evaluates the kit's transistor models, so the cost follows the transistor count (242 of the converter's 538 in the clock generator). Fix: none within the solver. The deck's settings matched a reference at reltol = 1e-4 code for code (913, on the design before the present bias). The clock generator of 160 transistors took the frame to 124,176 iterations (clock generator size, clean-clone ``.ci/run``, extracted). Attempts on the worst-input deck of ``signoff sim signoff/asadel.toml convert --corner tt``, extracted, run by hand with ngspice:

   #. bypass = 1 cut the load time by a quarter and moved the code to 925, and gear took 33 % more iterations.
   #. chgtol = 1e-13 took 54 % of the iterations and moved the code by -1 to +2 LSB at the four corners (934, 938, 962 and 927 at tt, ss_cold, ss_hot and ff_hot, against 933, 939, 960 and 926).
   #. A step ceiling of 10 ns or 25 ns, no output bridges, or the bias decoupling as multiplier instances left the iterations within 1 %, and the last changed the mismatch samples (offset with mismatch).

Offset with mismatch
   Cause: the untrimmed offset stood near -18 mV (half-plate offset), so mismatch samples fell on either side of 20 mV, and a netlist that drew each group of bias decoupling units as one instance read -23.4 mV and -26.0 mV in two of five samples in a clean-clone run. Fix: the half-plate balance. The clean-clone ``.ci/run`` of the present design, extracted, reads samples from -0.04 mV to +4.65 mV.

Clock generator size
   The first clock generator drove every phase through its own two-inverter driver and had 328 transistors, half the converter, which set the cost of a conversion. Each gated phase took its complement straight from its nand and lines with the same logic shared one driver, which left 218, and later 242 with static retiming latches and slow cross-coupling chains. The halves now come from a nand and a nor of clk and one delayed copy, three inverters make each phase's lines, and the latches are transmission gates, which leaves 160. The first 2.2 us of the worst-input conversion deck at tt then took 25,682 iterations and 96 s of transient analysis against 30,934 and 144 s, run side by side by hand, extracted.

Amplifier units as one instance
   Cause: integ2's six amplifier units drawn as one instance each (mult = 6, m = 6) are not the same circuit in ngspice as six instances. Over the first 2.2 us of the worst-input deck at tt, extracted, v1 moved by up to 0.55 mV and v2 by up to 1.8 mV against the separate units, and the iterations rose by 1.3 %. Fix: none, the units stay separate instances.

Rows moved with the leaner clock generator
   Cause: not yet known. The clock generator of 160 transistors came with the present half-plate balance, and together they moved integ2_zero at ss_hot from -8.00 mV to -10.39 mV and frames at tt from 0 LSB to +2 LSB, both past their limits, and function from 3.62, 3.14, 6.44 and 5.73 LSB to 4.83, 4.25, 3.51 and 9.73 LSB at tt, ss_cold, ss_hot and ff_hot (clean-clone ``.ci/run``, extracted). The settle bench at tt gave integ2_zero -11.21 mV with the new clock generator both with and without the balance, and the balance alone left frames at 0 LSB at ss_cold and -1 LSB at ff_hot, but the two changes have not been run apart at tt and ss_hot. The clock generator's gap now follows the clock edge instead of the other phase, the early lines and axr switch up to 100 ps later, and phase 1 and tr2 are 0.9 ns shorter at ss_hot (clock generator bench, schematic). Fix: the summing-node dummies of integ2 (zero of the second integrator). With them the convert bench reads frames 0, 0, -1 and -1 LSB at tt, ss_cold, ss_hot and ff_hot (``signoff sim signoff/asadel.toml convert --corner CORNER``, first integrator extracted), and the settle bench reads integ2_zero within 3.7 mV at the four corners.

Decision time at ff_hot
   Cause: the bench, not the comparator. It read 21.6 ns at ff_hot because one long time step let the latch flip 0.6 ns after p1d, a flip that a 0.02 ns step ceiling removed, and the deck took the last crossing of bit without regard to p1d (deck rerun by hand with the latch nodes saved). Its bisection's trip point also moved with the solver settings by up to 3.7 mV, more than the overdrive. Fix: a decision counts only when bit last crosses between fire and p1d and ends on the right side, with a 0.2 ns ceiling, reltol 1e-5 and the bisection in the third clock. decision now reads 2.26 ns to 3.89 ns (``signoff sim signoff/asadel.toml comparator --corner CORNER``, schematic). Attempts:

   #. A 0.2 ns ceiling alone, no decision at ff_hot.
   #. With reltol 1e-4 as well, no decision at ff_hot.
   #. With reltol 1e-5, met except at ss_hot, where the second and third clocks' trip points differed by 1.1 mV. The bisection now decides in the third clock.

Decision at ff_cold
   In make crossed the comparator deck printed no decision time at ff_cold, and ``signoff sim signoff/crossed/asadel_crossed.toml comparator --corner ff_cold`` gave the same (schematic). With its waveforms saved by hand, the run 1 mV below the trip point decided low, and bit fell 1.5 ns after fire. The latch then flipped high in a time step of 1.2 ns as p1d reset y, 13.6 ns after fire, and the deck found bit on the wrong side at the end of the clock. The cause is the time step of the entry above. The third attempt there gave a decision of 1.57 ns at ff_cold, and the bench as it now stands gives 1.57 ns with an offset of -4.24 mV (same command).

Conversions under load
   Cause: signoff runs eight bench-corner jobs at once and the convert bench starts three decks in each, so up to twenty simulations share the eight cores, and the outer chain of three frames outlasted the bench's time-out. In a clean-clone ``.ci/run`` with 75 minutes a frame took about 27 minutes (1635 s of transient analysis for the worst input at tt, extracted), and the chains at tt and ss_cold did not finish. Fix: the convert bench has 100 minutes. In a later clean-clone run, with the drawn integrator's configuration beside the converter's, the convert chains took 67 to 73 minutes and the trim benches 70 to 71.

Hold
----

Bias pin at ss_cold
   An nfet joining iref to vbn with its gate on avdd stayed off at ss_cold, and the pin rose to 6.4 V. An lvt pfet in its own well with its gate on avss replaces it.

Follower range
   A pfet follower straight on the held v2 clipped at ss_cold. Half of the bottom plates now move from vrefp to vrefn for the hold, lowering the held level by about 0.49 V.

Signal-dependent charge
   Large top-plate switches, a bottom plate shared by the residue and the zero, and a follower gate on the top plate each carried signal-dependent charge into the hold, up to 27 mV. Minimum lvt gates, separate bottom plates and a follower gate that rests on vrefn until the hold fix them.

Follower length
   A follower of L = 0.35 um had a gain of 0.91 to 0.95 over corners from drain-induced barrier lowering. L = 1 um and W = 48 um give 0.982.

Hold edge order
   The clock generator's complement of hd rises one gate delay before hd falls, so switches driven by hdb closed while the top-plate gates still conducted, and g fell to 0.947 with a 6.8 mV zero at ff_hot. The hold switches run from a local inversion of hd.

Leak of the top-plate pfets
   Cause: at ff silicon, 1.62 V and 105 C hold_droop read -47.0 mV over step 2 (``make crossed``, ff_slow_hot, extracted). A DC deck of the single devices at that corner gives 4.1 nA through the zero's lvt pfet, whose gate on avdd is only 0.22 V above its source, and 0.31 nA through each residue pfet, which fits the held zero's rise of 14.0 mV a microsecond in a cut copy of that run. Fix: each top-plate pfet is an lvt pair in series, inner 1.26/0.35 and outer 2.52/0.35, whose middle rests on vrefn through a minimum nfet, and hold_droop reads +0.0067 mV at ff_slow_hot (``signoff sim signoff/crossed/asadel_crossed.toml hold --corner ff_slow_hot``, extracted). Attempts:

   #. Standard-threshold pfets on the zero side alone left the residue's leak, +2.2 mV over 8 clocks in the cut deck.
   #. Standard-threshold pfets on both sides stopped the leak, but the residue gate then had 6.6 MOhm at ss_cold with v2 at 0.95 V (DC deck).
   #. A pair of 1.68/0.35 pfets raised g by 2.1 % at tt, and residue_scale read +0.39 %, past its limit of 0.

Residue scale over the corners
   Cause: on an earlier design residue_scale missed at ss_hot (-4.94 %) and ff_hot (-3.86 %), because the two integrators' gains lower the product by 3.1 % from tt to ss_hot and by 7.1 % from tt to ff_hot, where Cr/Cs1 makes up most of it, while the follower gain moves by 0.5 % (``signoff sim signoff/asadel.toml hold --corner CORNER``, extracted). Fix: the series pairs of top-plate pfets raise g by 1.4 % to 2.1 %, and gave -0.12 %, -1.48 %, -3.07 % and -1.77 % at tt, ss_cold, ss_hot and ff_hot. Attempts, inner and outer pfet of the pair:

   #. 1.68/0.35 and 1.68/0.35 gave +0.39 % at tt and -2.64 % at ss_hot.
   #. 1.26/0.35 and 2.52/0.35 gave the figures above.
   #. 1.34/0.35 and 2.25/0.35 gave -0.045 % at tt and -3.006 % at ss_hot.

Layout
------

First DRC errors
   The metal-1 strap that joins the gate pads sat 0.13 um from the source and drain strips, the risers were narrower than their vias, and metal 3 of other nets passed within 1.34 um of a MIM top plate. The strap now matches the pad's height, each via has a metal pad, and each top plate drops to metal 3 1.5 um past its bottom plate.

Track order
   With the channel tracks in alphabetical order, the DAC node dpn ran beside g with 17.8 fF between them, and the extracted integrator gave 0.17 % settling error and a zero of +93.6 mV at tt. The tracks now run switched nets first, then supplies, bias lines and references, then the charge nodes, with the p and n halves mirrored about g.

Risers of g
   In the drawn redesign the risers of g crossed every switched gate track, with 10.8 fF from g to switched nets, and integ1's offset per cycle read -8.81 mV extracted against +0.82 mV on the schematic (integ_offset, tt). Gate channels now fill from the charge nodes outward, which leaves 1.3 fF.

Unequal plate tracks
   The tracks of the n halves of Cs1, Cr and Cx were shorter than those of their p halves, up to 59.8 fF against 54.1 fF. They now start at their partner's trunk, and integ1's offset per cycle reads -7.15 mV and the converter's offset at tt -17.4 mV with the extracted integrator, against -0.011 mV on the schematic. The cause of the rest of the offset, and of the extracted transfer gain of 0.534 against 0.480, is not yet known.

Extracted settling at the slow corners
   Cause: not yet known. With the drawn integrator the settle bench misses at ss_cold, where the schematic meets it (``signoff sim signoff/asadel.toml settle --corner ss_cold``). Deleting groups of extracted capacitors from the netlist of one run (first amplifier, 1.13 %) brought the error to 0.14 % without the couplings of g to static nets and to 0.37 % without those of the summing-node nets. Fix: none yet. Attempts, extracted at ss_cold:

   #. Gate channels with the avdd shield alone took the coupling of g to static nets from 39 fF to 34 fF and the error to 0.99 %.
   #. The self-cascode amplifier gave 0.84 %.
   #. Transfer switches of Ci and Cx twice as wide gave 0.28 %, but 0.172 % at ss_hot, and four times as wide, with the plate switches of Cs1 and Cr doubled, 0.89 %.

DAC lines of the drawn integrator
   The extracted DAC lines dp, dpn, dn and dnn carry 60 fF to 90 fF of wiring each, where the minimum NAND gates and inverters that drive them were sized for a few fF of gates. In the clean-clone sign-off run the clkgen bench found them still on 2.04 ns at tt after in1 turned on. The gates are three times minimum now, and the clock generator's cross-coupling runs through four slow inverters instead of two. The smallest gap is then 0.80 ns at tt, 1.20 ns at ss_cold and 1.35 ns at ss_hot (signoff sim signoff/asadel.toml clkgen, extracted), at a cost of about 1.5 ns of transfer.

Plate couplings
   Cause: the first ordered tracks ran each bottom-plate track beside its top-plate track, which put 10.7 fF between the plates of each Cs1 unit against 2.5 fF for a unit drawn alone, and the hold bench read Gr as 0.746 at tt (clean-clone run). Fix: the summing-node nets run between the vrefp and vrefn shields, and every unit reads 2.8 fF to 3.0 fF.

   The hold bench then still read hold_cr_cs1 = 0.914 at tt extracted against 1.022 on the schematic. The extracted deck was run again with one group of couplings deleted at a time. Deleting the 16.4 fF from br to the Cs1 bottom plates lowered integ1_gain by 5.4 % and left the DAC step of step 2 unchanged, because br floats through step 1 and the bsn track beside it carries the DAC swing through Cr into the summing node. The bench now sets Gr against the DAC step of the step-2 transfers that carry the residue (integ1_step2_gain), and it then read a product error of -1.45 % at tt extracted and +1.81 % on the schematic. Of the remaining 5 % between the extracted and the schematic hold_cr_cs1, the couplings to g and the static ratio account for about 3.5 %, and the rest has a cause not yet known.

Bias kicks
   The extraction gave 5.1 fF from dac_n to vbp and 4.9 fF to vbn, whose gate tracks ran side by side. In the hold bench res and res0 moved together by up to 3 mV some 13 ns after each decision edge and recovered over tens of ns, and hold_settle read 0.99 % at tt. With shields in every channel and res and res0 beside avss, those couplings are below 0.2 fF and hold_settle reads 0.74 % at tt (hold bench, extracted). The rest of the miss was the bench's read inside the plate kick (follower level read inside the plate kick).

Half-plate offset
   Cause: the summing-node clamp resets x to vmid_clamp in every auto-zero and throws away the channel charge that the transfer switches leave on x. With the plate halves even, integ_offset read -6.54 mV a cycle at tt extracted and -6.33 mV on the schematic, +0.04 mV on the schematic without the clamp, and the converter -17.8 mV at tt, -8.0 mV without integ1's clamp (hand conversions, extracted). Fix: the tsn track runs 33 um past its partner instead of 18.5 um, and the wiring charge of the n half cancels the clamp's. Attempts at tt, extracted, on the clock generator before the present one:

   #. 30 um gave -1.00 mV a cycle.
   #. 33 um gave +0.55 mV a cycle and a converter offset of -2.59 mV (-1.84 mV at ff_hot).
   #. 40 um gave +3.43 mV a cycle.

Stability operating point
   With the servoed bias, the stability deck found no operating point at ss_hot and ff_hot (gmin and source stepping failed, schematic and extracted). The deck's servo set the inverter input to the input itself plus 100 times the output's error, so its equation depended on the input only through the inverter's output, and the matrix was singular wherever the inverter saturated. A hand run of the ff_hot operating point with that servo failed after gmin, source and transient stepping, and with the input set to the output plus 1000 times its error it converged in 2.5 s. The deck now uses that servo, which leaves the output within 0.3 mV of its target. With the first amplifier, ``signoff sim signoff/asadel.toml stability --corner CORNER --schematic`` then gave a phase margin of 84.3 deg at ss_hot and 91.9 deg at ff_hot.

Benches
-------

Library built by several benches at once
   The convert and trim benches run ``make -s cosim`` before their conversions. Four convert benches started together by hand in a fresh worktree each began to build the sequencer's library and failed with a make error. ``make signoff`` builds the library before it starts signoff, so the sign-off run and CI never meet it, and hand runs now build it with ``make cosim`` first.

Decks at 1.8 V
   The settle, comparator and hold decks set their own vdd, vrefp and vrefn after the sign-off header, so every corner of those benches ran at 1.8 V, and the 14.8 % once printed for ss_cold was a 1.8 V figure. The lines are gone, each deck prints the supply it measured, and tests/test_benches.py fails on any such line.

Measures that shadow their nodes
   The first deck of back-to-back frames named each measure after the bridge node that it read. The first frame's measure replaced the node's vector, and the second frame's measures failed as out of interval. The bridge nodes carry the suffix _out now.

Edge record folder
   The first run of make edges converted every input at tt and then stopped with a missing-file error, because benches/edges.py wrote doc/records/edges.txt without creating doc/records. The bench creates the folder now, and the record holds both corners.

Droop at the default tolerance
   The hold bench first changed reltol between a stop and a resume of one transient, which ngspice does not apply. It now runs two transients, the gains at reltol = 1e-4 and the droop and settling at the default.

Follower level read inside the plate kick
   The hold bench read the settled res and res0 0.5 ns before md1 and r01 fall at the end of the long phases of clock 57. In that clock Cr's top plates open on az1 0.25 ns to 0.8 ns before those edges, and the opening kicks res and res0 through Cr, by 1.5 mV at tt and 2.4 mV at ss_cold. hold_settle read 0.746 % at tt, 1.31 % at ss_cold and 0.86 % at ss_hot in the sign-off run of this tree, while res was within 0.032 % of its final level 59 ns after Cr joined it at tt, ss_cold, ss_hot and ff_hot. Those levels come from copies of the run folders of ``signoff sim signoff/asadel.toml hold --corner CORNER``, extracted, cut to the long clock and run by hand in ngspice. The charge on Cr is fixed when its top plates open, so the kick never reaches the residue. The bench now reads the settled levels 5 ns before the long phases end, and its figures are in hold.rst. On a copy patched with tests/faults/hold_follower_source_tenth.patch, ``signoff sim signoff/asadel.toml hold --corner tt`` still reads 2.47 %, extracted.

Integrator outputs read inside the kick of p2
   The hold bench read v1 0.5 ns before tr1 falls and v2_integ 0.5 ns before tr2 falls. In the cut first transient of the tt run folder (extracted), integ2's top plates open on az2 1.2 ns before tr1 falls, and from the fall of p2 0.2 ns later v1 is kicked by 23 mV. integ1_gain therefore read 3.7 % high and integ2_gain 3.6 % low, which cancel in the product, and hold_gr read 1.1 % high, which does not. The bench now reads v1 0.5 ns before az2 falls, where integ2 takes it, and v2_integ 0.5 ns before az1 falls, within 0.1 ns of the fall of hde, where the hold takes it. With the hold of that tree, residue_scale moved from -0.59 % to -1.67 % at tt, from -1.17 % to -2.45 % at ss_cold, from -4.37 % to -4.94 % at ss_hot and from -3.58 % to -3.86 % at ff_hot (``signoff sim signoff/asadel.toml hold --corner CORNER``, extracted).


Settle reference
   The settle bench first read its final value at the edge that ends the stretched transfer and picked up a 24 mV kick. It now reads 5 ns before that edge. Its measures were also lost between analyses, because each transient starts a new plot, so values that later lines use are carried in variables.

Comparator bench time step
   The latch of the comparator stalled at its balance point when ngspice stepped across the decision with a long time step at 1 mV of overdrive. Breakpoints every 0.2 ns for 10 ns after each firing edge cured the stall, but the longer steps after them flipped the latch at ff_hot and ff_cold (decision time at ff_hot). The bench now runs with a step ceiling of 0.2 ns and reltol 1e-5 throughout.

Delays in the comparator bench test
   The first ideal comparator of tests/test_comparator_measures.py delayed its decision through transmission lines, and ngspice crashed with a corrupted heap in 3 of 20 runs of the same deck. The delays now come from RC nodes, which ran 20 times without a crash.

False droop
   The hold bench showed 0.3 mV to 0.4 mV of droop even at -40 C, from ngspice's 1 pS gmin on every junction and the integration error of 76 load kicks. It sets gmin = 1e-15 and reltol = 1e-5.

Logic bench exit status
   The testbench returned a failing status whenever a check failed, so under the planted late hold_en the sign-off logic bench read as a crash and caught nothing. With +figures, which the logic-bench target passes, a finished run returns 0 and the printed failures carry the verdict. make logic-test still fails on any failed check.

Fault on a row that fails elsewhere
   The starved first integrator was planted against the settle row, which already fails at ss_cold, so the fault can catch nothing and stands in signoff/pending. Aimed at integ1_window, the stability deck stopped at every corner on the patched copy in the clean-clone ``.ci/run`` of the design before integ2's summing-node dummies, extracted, because integ1's output no longer falls to 0.35 V, and signoff's faults check counts a run without a value as an error rather than as a failure, so the fault stays on the settle row. The hold has a fault of its own against hold_settle.

Design checks as goals
   The transfer length, the comparator window and the hold's settling and droop were first goals on bench figures. Goals see only the row figures of a run, and a bench that no row uses is not run, so they were errors and the hold bench never ran. They are rows of signoff/asadel.toml now.

Settle deck with a still output
   Given a v1 that never moved, the settle deck divided by the zero step, printed the settling errors empty and final_drift_pct as 0, and left with status 0 (tests/test_settle_measures.py). It now stops when a step is under 1 mV.

Hold figures with a zero divisor
   Given a flat residue source, the hold deck could not form hold_gr or hold_gain, printed them empty with every other figure, and left with status 0 (tests/test_hold_measures.py). ngspice leaves a let unset when its divisor is zero, so each derived figure now starts missing and the deck stops if one stays missing. It also stops when a follower's step is zero.

Start-up of a missing or dead line
   The startup deck read a node that the netlist lacked as the node before it, because a failed let keeps the old trace, and printed integ1's gate figures as integ2's (tests/test_startup_measures.py). A line held at a rail from the ramp on, as a bias that never starts holds it, read as settled at 0 us. The deck now stops when a trace is missing or a line ends within 0.1 V of a rail. The lowest level seen on a working line is vbp at 0.318 V at ss_cold (signoff sim signoff/asadel.toml startup --corner ss_cold, first integrator extracted).

Unchecked offset deck
   The offset deck checked none of its measures. Without a v1 node it printed every other figure, left out the fit, and left with status 0, and without a tr2 edge it left out the gaps in the same way (tests/test_integ_offset_measures.py). Every measure now starts missing and is checked, and the fit stops when its input spreads over less than 1 mV rms.

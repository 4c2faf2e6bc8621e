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

Windows at the hot corners
   The first amplifier, lvt units of 0.5/1.5 and 2/1.5 over nfet starving devices on vbn, gave 35 dB windows that missed the swings by 70.8 mV at tt, 207.0 mV at ss_hot and 243.9 mV at ff_hot for integ1 and by 110.1 mV at ss_hot and 222.7 mV at ff_hot for integ2 (stability, schematic), and function read 10.3 LSB at ff_hot (convert, schematic). Its inverters ran in strong inversion, with gm/ID near 5 at tt and 3 at ff_hot, and the gain peaked at 35.4 dB at ff_hot, where the lvt pfet's threshold is 0.17 V (DC operating points with the bias, design runs). Two attempts with the first bias are recorded from before. A servo floor of a quarter unit gave 8.54 LSB at ff_hot with settle at 0.161 %, and inverters of L = 2 um gave 5.41 LSB with an offset of 20.8 mV.

   Each attempt below ran ``signoff sim signoff/asadel.toml stability --corner CORNER --schematic`` at ss_hot and ff_hot, and ``signoff sim signoff/asadel.toml settle --corner CORNER --schematic`` where its windows improved. The table gives each window margin and the transfer's unity-gain frequency of integ1.

   =====  ==============================================  ===============  ===============  =============  ==========================
   try    amplifier and servo                             integ1 ss_hot,   integ2 ss_hot,   unity gain     settle
                                                          ff_hot (mV)      ff_hot (mV)      (MHz)
   =====  ==============================================  ===============  ===============  =============  ==========================
   1      nfet_01v8 0.7/3, pfet 6/1.5, starving pfet      -10.2, +39.6     +86.0, +62.0     9.7, 11.2      2.76 % ss_hot,
          48/4, floor 0.42/8, control 0.42/4                                                               2.35 % ff_hot
   2      nfet_01v8 4/0.5 over nfet_01v8 2/2, pfet        -7.0, +197.1     +89.5, +219.6    17.7, 20.2     0.51 % ss_hot,
          10/1, starving pfet 192/4, as 1                                                                  0.22 % ff_hot
   3      lvt 2/0.5 over nfet_01v8 0.75/1 in each         -128.4, +151.4   -31.1, +172.6    28.4, 31.0     0.177 % ff_hot,
          unit, pfet 2/1.5, servo as 1                                                                     0.028 % tt
   4      as 3, starving pfet 24/1, floor 0.42/4,         not run,         not run,         30.6 ff_hot    0.319 % ff_hot
          control 0.42/2                                  +170.9           +187.7
   5      as 3 with the first servo                       -128.9, -81.1    -31.3, +15.0     29.3, 54.5     not run
   6      as 5, pfet 3/1.5                                -91.1, -20.9     +6.1, +19.4      30.5, 53.1     0.0525 % ss_cold
   7      lvt 2/0.5 over one nfet_01v8 of 0.6/1 a         -65.4, -1.7      +32.4, +16.2     33.2, 65.3     0.0542 % ss_cold,
          unit, pfet 4/1.5, first servo                                                                    0.0198 % tt
   8      as 7, pfet 5/1.5, floor 0.8/1                   -49.1, -11.8     +48.7, +8.2      31.9, 59.5     0.0613 % ss_cold
   9      lvt 1.5/0.5 over one nfet_01v8 of 0.5/1 a       -80.6, -9.6      +17.0, +12.7     30.9, 61.4     0.0474 % ss_cold
          unit, pfet 3/1.5, first servo
   =====  ==============================================  ===============  ===============  =============  ==========================

   Limiting the pull-up current with the servo (tries 1 to 4) opened the window at ff_hot but took most of the pfet's transconductance out of the loop, and the unity-gain frequency fell to 10 MHz to 20 MHz. With it near 30 MHz, tries 3 and 4 still missed settle at ff_hot by an error of alike size in both polarities that was still closing 55 ns into the transfer. Try 4 read v1 0.84 mV from its final value at 55 ns and moved less than 0.01 mV between 345 ns and 395 ns. The cause of that slow part is not yet known. Try 6 placed a cascode node in each unit, and make layout stopped on that net, which has no track in the drawn layout. Tries 7 to 9 share one bottom device on sn instead, and leave vbn on no device of the amplifier, so make layout then stopped on vbn until a minimum gate on vbn kept its pin. The self-cascode slows settling at ss_cold, from 0.0165 % with the first amplifier to between 0.0474 % and 0.0613 %, more as the pfet widens, although the unity-gain frequency there is 30.5 MHz in try 7 (stability, ss_cold). The cause is not yet known.

   The design carries try 9. It meets settle, settle_450, settle_largest, integ1_zero, stability and startup at all four corners, integ1's window at tt and ss_cold and integ2's at every corner (figures in integrators.rst). integ1's window still misses by 80.6 mV at ss_hot and 9.6 mV at ff_hot, and integ2_zero misses at ss_hot and ff_hot as it did with the first amplifier. The conversion's linearity improves at ff_hot from 10.30 LSB to 3.88 LSB but worsens at tt from 1.09 LSB to 2.70 LSB, past function_tt's 2 LSB, and frames reads 5 LSB at tt and -4 LSB at ff_hot (``ASADEL_JOBS=1 signoff sim signoff/asadel.toml convert --corner CORNER --schematic --samples 0``). The cause of the tt linearity is not yet known. The window and function rows stay in signoff/pending.

Drift after trim
   Over supply and temperature at tt, integ1's offset per cycle moves 7.9 mV against the 1.4 mV that the drift budget allows (offset deck, schematic). At 1.62 V and -40 C the servo reaches its strong limit and at 1.98 V it rests on its floor, so the trip point leaves vmid by -124 mV to +139 mV. A further -2 mV to -4 mV at -40 C at either supply has a cause not yet known. trimmed_error reads 1.61 % of full scale at tt, 1.40 % at ss_cold and 1.70 % at ff_hot against 0.5 % and stays in signoff/pending.

Clock generator
---------------

Phase gaps
   The clkgen bench found overlaps of up to 0.29 ns at tt and 0.39 ns at ss_cold between phases that share a node, for example tr1 against p1 at integ2's Cs2 and the DAC switches against in1 at Cs1. The cross-coupled nor gates were fed from the late phases, while a gated line and integ1's DAC gate turn off up to four loaded stages later. Two inverters of L = 1.1 um in each cross-coupling add about 1 ns at tt, and the smallest gap is now 0.72 ns at tt, 1.01 ns at ss_cold and 0.57 ns at ff_hot, at a cost of about 1 ns of transfer.

Converter
---------

Residue weight
   The sequencer first assumed a residue gain GR of 1.0, while the product of the follower gain and the two integrators' transfer gains is 0.894 at tt. The inner codes then sat 2.6 LSB off the end line. STEP2_WEIGHT now assumes 0.90, the top of the spread, and the same inputs give 0.5 LSB.

Solver tolerance of the conversion
   ngspice holds trtol at 1 in any deck that holds an XSPICE device, which doubles the timepoints, and the conversion deck first restored the analog default with set xtrtol=7. Hand runs of the four convert inputs at tt on the schematic, eight conversions side by side, then compared trtol = 1, 3 and 7 with a reference at trtol = 1 and reltol = 1e-4. They took 84 s, 46 s and 40 s of transient analysis. trtol = 7 moved the codes by up to 3 LSB and trtol = 3 by 1 LSB, and with trtol = 7 the inner codes read 1.5 LSB off their line instead of 0.5 LSB. trtol = 1 matched the reference code for code, so the deck keeps it.

Cost of the sweep
   make linearity ran the 91 inputs at tt as eight chains of 11 or 12 back-to-back frames on the redesigned schematic. After 54 minutes, with other runs sharing the machine, each chain had used 41 to 43 minutes of CPU and none had finished, so a frame of this circuit costs more than 3.5 minutes of CPU against 68 s for the first circuit. The sweep was stopped and nothing is recorded. The cause of the higher cost is not yet known.

Clock generator size
   The first clock generator drove every phase through its own two-inverter driver and had 328 transistors, half the converter, which set the cost of a conversion. Each gated phase now takes its complement straight from its nand and lines with the same logic share one driver, which leaves 218.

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
   The extracted integrator settles to 0.205 % at ss_cold and 0.0971 % at ss_hot against 0.05 %, while the schematic gives 0.0028 % and 0.0073 % (signoff run signoff/asadel_integ1.toml). On the first drawn version, removing the extracted capacitance of the Cs1 and Cr top-plate tracks alone brought ss_hot to 0.011 %, so those tracks set the miss, but the mechanism is not yet known. asadel_integ1:spec:settle stays in signoff/pending.

Converter with the drawn integrator
   In the clean-clone sign-off run with the extracted first integrator, the clkgen bench found the DAC lines of integ1 on for 2.04 ns at tt after in1 turned on, against a gap of 0.72 ns on the schematic. The same run gave a Gr of 0.746 at tt against 0.958, hold_settle of 1.06 % at tt and offsets up to 40 mV at the corners. The causes are not yet known, and the rows stand in signoff/pending.

Stability operating point
   With the servoed bias, the stability deck found no operating point at ss_hot and ff_hot (gmin and source stepping failed, schematic and extracted). The deck's servo set the inverter input to the input itself plus 100 times the output's error, so its equation depended on the input only through the inverter's output, and the matrix was singular wherever the inverter saturated. A hand run of the ff_hot operating point with that servo failed after gmin, source and transient stepping, and with the input set to the output plus 1000 times its error it converged in 2.5 s. The deck now uses that servo, which leaves the output within 0.3 mV of its target. With the first amplifier, ``signoff sim signoff/asadel.toml stability --corner CORNER --schematic`` then gave a phase margin of 84.3 deg at ss_hot and 91.9 deg at ff_hot.

Benches
-------

Decks at 1.8 V
   The settle, comparator and hold decks set their own vdd, vrefp and vrefn after the sign-off header, so every corner of those benches ran at 1.8 V, and the 14.8 % once printed for ss_cold was a 1.8 V figure. The lines are gone, each deck prints the supply it measured, and tests/test_benches.py fails on any such line.

Measures that shadow their nodes
   The first deck of back-to-back frames named each measure after the bridge node that it read. The first frame's measure replaced the node's vector, and the second frame's measures failed as out of interval. The bridge nodes carry the suffix _out now.

Droop at the default tolerance
   The hold bench first changed reltol between a stop and a resume of one transient, which ngspice does not apply. It now runs two transients, the gains at reltol = 1e-4 and the droop and settling at the default.


Settle reference
   The settle bench first read its final value at the edge that ends the stretched transfer and picked up a 24 mV kick. It now reads 5 ns before that edge. Its measures were also lost between analyses, because each transient starts a new plot, so values that later lines use are carried in variables.

Comparator bench time step
   The latch of the comparator stalled at its balance point when ngspice stepped across the decision with a long time step at 1 mV of overdrive. The bench places breakpoints every 0.2 ns for 10 ns after each firing edge.

False droop
   The hold bench showed 0.3 mV to 0.4 mV of droop even at -40 C, from ngspice's 1 pS gmin on every junction and the integration error of 76 load kicks. It sets gmin = 1e-15 and reltol = 1e-5.

Logic bench exit status
   The testbench returned a failing status whenever a check failed, so under the planted late hold_en the sign-off logic bench read as a crash and caught nothing. With +figures, which the logic-bench target passes, a finished run returns 0 and the printed failures carry the verdict. make logic-test still fails on any failed check.

Fault on a row that fails elsewhere
   The starved first integrator was first planted against the settle row, which already fails at ss_cold, so the fault could catch nothing. It now targets function_tt, which it moves from 0.54 LSB to 7.0 LSB at tt, and the hold gained a fault of its own against hold_settle.

Design checks as goals
   The transfer length, the comparator window and the hold's settling and droop were first goals on bench figures. Goals see only the row figures of a run, and a bench that no row uses is not run, so they were errors and the hold bench never ran. They are rows of signoff/asadel.toml now.

Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and a second reading of the plan added three cases on timing and control. Each finding below held for the plan and is fixed in it or in the circuit. The last column names the bench, row or test that shows the fix, and says whether it exists in this release.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A follower in front of integ1 shifts the residue by its gate-source voltage. At vin = 0.9 V step 2 sees about X2 = -1.4, every decision is -1 and the code lands 16.5 LSB low. A pfet follower cannot reach the low end at ss_cold either.
     - blocker
     - Cr samples res on phase 1 and res0 on phase 2, so only res - res0 enters and the shift cancels. Cs1 carries the DAC alone in step 2. The hold uses two matched followers, one on the held residue and one on a held vmid.
     - hold bench prints hold_zero_mv, hold_gain, hold_gr and hold_droop_mv, and the rows hold_droop, hold_settle and hold_settle_zero bound droop and settling (exist); convert function rows (exist)
   * - R2
     - The integrators rested at their inverter trip points, 0.81 V to 0.99 V over supply, while the adder used 0.9 V. A 10 mV difference costs 6.7 LSB and leaves 1.5 % of full scale after trim over supply.
     - blocker
     - One analog zero vmid, made by capacitor halves on vrefp and vrefn. Each integrator stores its input level on Cx against those halves, so its output is referred to vmid, and Cs2, the adder and the hold return to vmid the same way.
     - settle prints integ1_zero_mv and integ2_zero_mv, each integrator's output against vmid after a reset and one transfer at vin = vmid (exists); trimmed_error at the supply ends (exists)
   * - R3
     - An auto-zeroed inverter integrator is valid only in its own transfer. Adding v1 and v2 in one window gave y = X + 2.5 v1 + v2, a residue of 0.69 and 2.7 LSB of INL with 50 mV of offset.
     - major
     - The adder takes v2 at the end of phase 1 and v1 with X at the end of phase 2 and fires the comparator there, so the loop has weights 1:2:1.
     - function_tt at 45.25 % and 54.75 % (exists); model_agreement (not yet)
   * - R4
     - A 55/10/55/5 ns split needs delay cells, which run twice as slow at ss_cold, cutting the transfer to 42 ns and the comparator window to 7 ns at ff_hot.
     - major
     - Each phase is one clock half bounded by the edges, with gaps of a few gate delays. The comparator fires at the end of phase 2 and has until the adder's delayed reset.
     - settle prints transfer_ns and reads at 55 ns or the end, and the row transfer holds transfer_ns to 55 ns (exists); comparator prints window_ns, which the row window holds to 8 ns (exists)
   * - R5
     - v2[32] exists only during integ2's 32nd transfer. Taking it in clocks 38 to 43 gives v2[33], up to 5.4 LSB off at 5 % and 95 %.
     - major
     - hold_en is high in clock 37 alone and integ2 stops after that transfer.
     - sequencer testbench checks hold_en in clock 37 alone (exists); logic_bench row with a planted late hold_en (exists)
   * - R6
     - With abs(X) = 0.83 and 0.08 units of comparator offset, v2 reaches 0.42 V, beyond the high-gain window of an lvt inverter at ff_hot.
     - major
     - Swings are tabulated with offsets, the amplifier windows are budgeted at every corner, and a1 and a2 may drop to 0.4 and 0.25 with the decode following.
     - stability bench printing the windows (not yet); function rows at ff_hot (exist)
   * - R7
     - Gr = 1.25 from a passive ratio and a follower cannot be built. With Gr 3 % above the value the decode assumes, codes step backwards.
     - major
     - Gr = (Cr/Cs1) times the follower gain, and the sequencer assumes the top of the spread of Gr times the two integrator gains (STEP2_WEIGHT for 0.90).
     - hold prints hold_gr (exists); model dnl (not yet)
   * - R8
     - About 88 conversions at 100 s to 400 s each take 50 minutes on 8 cores.
     - major
     - One trim for each process corner, two inputs for mismatch samples, and the CPU time of one conversion measured and kept low.
     - conversion cost measured and recorded in the README (exists)
   * - R9
     - At 35 dB of effective gain the INL near 45 % of full scale is 3.3 LSB while 35 % and 65 % show 0.38 LSB, so the rows missed it.
     - major
     - convert's inner inputs are 45.25 % and 54.75 %, and the model fits each integrator's leak and gain.
     - function_tt and function (exist); model bench (not yet)
   * - R10
     - An 8-bit gain word corrects only +6.2 %.
     - minor
     - trim_gain is 9 bits signed.
     - sequencer testbench and trim tests at both extremes (exist)
   * - R11
     - raw = 2048 + 2560 X spans -512 to 4608, so a 12-bit integer part wraps.
     - minor
     - raw is signed with a 14-bit integer part and 4 fractional bits, and clamps.
     - sequencer testbench with out-of-range counts (exists)
   * - R12
     - A late decision could let the counted bit differ from the reference applied, moving X by 320 LSB.
     - minor
     - bit comes from the latch that drives dac_p and dac_n, which always selects exactly one reference.
     - comparator bench at zero input prints zero_input_one_hot (exists)
   * - R13
     - The largest real step of integ1 is 450 mV, not 400 mV.
     - minor
     - Settling is designed for 450 mV and printed beside the 400 mV row.
     - settle prints error_450_pct (exists)
   * - R14
     - Nothing converts the ends of the range, where the modulator nears overload.
     - minor
     - make edges converts 0.5 V, 1.3 V and 1.32 V at tt and ff_hot.
     - make edges (not yet)
   * - R15
     - The sequencer controls change on the clock edges that start the phases they gate. With hold_en dropped 2 ns late by the routed sequencer, the hold closes again on a v2 being cleared.
     - major
     - The sequencer launches on the falling edge, half a clock ahead, and asadel_clkgen retimes every control through latches that change only while the phase they gate is low.
     - every conversion runs the sequencer with its outputs 2 ns after the falling edge, standing in for the routed delay (exists); the delays of the routed sequencer from the flow (not yet, listed in signoff/pending)
   * - R16
     - Settling judged against the value at the end of the real transfer hides a slow tail and reads zero if the transfer ends before 55 ns.
     - major
     - The settle bench takes the final value from a second run with the same start and step and the transfer stretched to 400 ns, and the row transfer fails a transfer shorter than 55 ns.
     - settle bench (exists)
   * - R17
     - The effect of enable during a conversion was undefined, so a code could belong to the wrong channel.
     - major
     - enable is a level. Low aborts the conversion without valid, and the first edge with it high starts clock 0.
     - sequencer testbench drops enable in both steps and applies a one-clock pulse (exists)

Review of the first circuit
---------------------------

The first transistor circuit was read as netlists and benches, and its failing corners were simulated again on copies with the suspected fixes applied. Every figure in this table comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R18
     - The mid-rail switches of both integrators were minimum standard-threshold transmission gates, 1.07 MOhm at 0.9 V at ss, 1.62 V and -40 C. Ci charged with a time constant near 450 ns against a 62 ns phase, and the code at 0.9 V was 1928 at ss_cold.
     - blocker
     - Every mid-rail switch of both integrators is an lvt transmission gate, with half-size dummies on each plate driven by the auto-zero phase to cancel the channel charge. Switches to the references are single minimum devices.
     - settle, settle_450, settle_largest, offset and function at every corner (exist)
   * - R19
     - The settle, comparator and hold decks set their own vdd after the sign-off header, so every corner of those benches ran at 1.8 V.
     - major
     - No deck sets supply, references or temperature. Each deck prints the supply that it measured as supply_v.
     - tests/test_benches.py fails on any such line in benches/ (exists)
   * - R20
     - The first transfer after reset starts from the trip point, and only rising steps were run, so the "400 mV" case stepped 219 mV at ss_hot.
     - major
     - settle measures each step from v1 at the start of the transfer, places vin so that the real steps are 400 mV and 450 mV, and runs both polarities. The row takes the worse.
     - settle and settle_450 (exist)
   * - R21
     - The amplifiers' 35 dB windows did not hold the swings at the hot corners, and integ1's trip point lay -170 mV to +108 mV from vmid.
     - major
     - A replica inverter unit in asadel_bias is servoed onto a DC vmid from two 400 kOhm poly resistors between vrefp and vrefn, and drives the integrators' pfet starving gates. The inverters are built of units with L = 1.5 um. The window is still too narrow at the hot corners and integ1's is unmet at every corner.
     - integ1_window and integ2_window from the stability bench (exist)
   * - R22
     - az1 stayed on 0.70 ns after tr1 turned on at ss_cold, which fed offset.
     - major
     - Auto-zero and transfer of each integrator exclude each other in their gates, and the cross-coupling of the clock halves is delayed by two slow inverters, which keeps every pair at least 0.57 ns apart.
     - phase_gap from the clkgen bench, the smallest gap of every pair of phases whose switches share a node (exists)
   * - R23
     - After trim the 5 % and 95 % codes moved 1.0 % of full scale from 1.8 V and 27 C to 1.62 V and -40 C at tt, from an offset that moves with supply and temperature.
     - blocker
     - The trip point is servoed to vmid and the switch charge cancels, which brought the worst trimmed error from 4.98 % to 1.70 % of full scale. The servo runs out of range at the supply ends, and the row is still open.
     - trimmed_error at tt, ss_cold and ff_hot (exists); benches/integ_offset.sp prints each integrator's offset per cycle (exists, run by hand)
   * - R24
     - The hold bench made its complements with ideal sources, left out the adder's load, and nothing bounded Gr times the integrator gains.
     - major
     - The hold bench is driven by asadel_clkgen through kit buffers and loaded by the real integ1 and adder, and measures both integrator gains in the same deck.
     - residue_scale, -3 % to 0 % of the 0.90 that the sequencer assumes (exists)
   * - R25
     - Only the first frame after the operating point was simulated, so nothing started from a state that a previous frame left.
     - moderate
     - convert chains its inputs as back-to-back frames in one transient, 5 %, 95 % and 5 % again.
     - frames, the second 5 % code within 1 LSB of the first (exists)
   * - R26
     - At tt the 25 % input of make sim read 6.9 LSB off the end-point line.
     - major
     - The sweep and its worst input are recorded. Hand conversions of the first circuit at 24.5 % and 25 % (schematic, tt) read 0.6 LSB and -5.8 LSB from the end line while v1 and v2 stayed within -341 mV to +322 mV and -292 mV to +134 mV, so neither integrator left its measured swing there. The cause is not yet known.
     - make linearity, recorded in doc/records/linearity_tt.txt, and the sweep's worst input in convert (exist)
   * - R27
     - The sequencer's bridges drove the clock generator's latches, and the settle deck drove integ1's DAC gates, straight from ideal sources.
     - minor
     - sky130_fd_sc_hd__buf_2 cells at transistor level stand between the bridges and asadel_clkgen in every deck, and settle takes dac_p and dac_n from them.
     - conversion, settle, hold, clkgen and startup decks (exist)
   * - R28
     - The trim procedure stopped with a Python traceback on a file that is not text.
     - minor
     - It reports the file and line that is not text, in one line.
     - tests/test_trim.py with a gzip file and a file holding a NUL byte (exists)

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R29
     - The new benches add about 95 minutes of CPU to a CI run, and a model fault aimed at model_agreement would rerun convert at four corners.
     - major
     - Each bench has a CPU budget, frames are folded into convert's chains, start-up runs without a conversion, and faults aim at the shortest bench that catches them.
     - CI time in the README (exists)
   * - R30
     - A drift budget of 2 mV and 0.25 % fails the 0.5 % row with no INL at all once the trim steps are added.
     - major
     - The movement of the 5 % and 95 % codes is budgeted directly, at most 0.35 % of full scale.
     - trimmed_error (exists)
   * - R31
     - A lower a1 cannot fix integ1's window, because v1 scales with a1 alone and the trip point takes the window's margin.
     - major
     - integ1 keeps a1 = 0.5 and gets the trip-point servo and longer devices instead of lower coefficients.
     - integ1_window at every corner (exists)
   * - R32
     - Benches share no results, so the routed delays of the flow cannot reach the conversions.
     - moderate
     - The conversions will use committed delays that own rows of the flow bench hold the routed delays inside.
     - flow bench (not yet, listed in signoff/pending as routed_delays)
   * - R33
     - Each transfer moves v1 by its step plus the gap between trip point and vmid, up to 620 mV at ss_cold, and neither 400 mV nor 450 mV runs it.
     - moderate
     - settle also runs the largest real step, 450 mV plus the trip gap, in both polarities.
     - settle_largest (exists)

Findings in verification
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A 400 mV fall inside a conversion settled to 0.095 % at tt, where the first transfer read 0.029 %.
     - major
     - More decoupling on vmid_clamp and vmid, four followers on vbp_integ, ground between x and vmid.
     - settle's frame cases (exist)
   * - V2
     - The untrimmed offset read -17.8 mV at tt and -19.4 mV at ff_hot, and two of five mismatch samples of one netlist fell past 20 mV.
     - major
     - The tsn track of integ1 cancels the transfer-switch charge that the summing-node clamps discard.
     - offset, offset_mismatch (exist)
   * - V3
     - A clean-clone CI run took 8409 s against its limit of 7200 s.
     - major
     - A clock generator of 160 transistors instead of 242.
     - CI time in the README
   * - V4
     - The README's results table and the first figures table of doc/integrators.rst kept figures of the design before integ2's summing-node dummies.
     - minor
     - Both tables give the clean-clone CI run of this design.
     - documents
   * - V5
     - The drawn first integrator bent the inner codes 5.6 LSB below the end line at tt, through the floating nodes of its DAC gates beside br's switches.
     - major
     - The DAC gates' nfets stand at the end of the nfet row.
     - function_tt, function (exist)

Cases checked and found sound
-----------------------------

The decode X = C/496 + v2[32]/124, the step-2 remainder of 0.07 LSB, kT/C noise of about 47 uV rms at 105 C, the noise budget for 66 dB, the current budget, the trim and test points, the offset word and the source impedances were recomputed and hold.

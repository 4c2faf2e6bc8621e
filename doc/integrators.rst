Integrators
===========

Design
------

asadel_integ1 and asadel_integ2 are switched-capacitor integrators around a current-starved lvt inverter. Each has an input capacitor Cs, an integrating capacitor Ci and an offset capacitor Cx equal to Ci, after the auto-zeroed integrator of the thesis "Study and design of high-resolution ADCs for imaging", section 5.2. Cs and Cx are split in halves so that their plates return to vmid through vrefp and vrefn, so no signal charge passes through a vmid node.

In the auto-zero phase Ci sits across the inverter, the halves of Cx hold the inverter input against vrefp and vrefn, and the top plates of Cs sit on vrefp and vrefn while the bottom plates sample the input. The output is then held, shifted by the inverter's trip point from vmid. In the transfer phase Ci, Cx and the top plates of Cs meet at the summing node x, which Cx holds at vmid plus the change of the inverter input between the two phases. The charge of Cs moves into Ci, so the output after a transfer is

    v[n+1] = v[n] + (Cs/Ci) (vin - vref)

referred to vmid. With Cx equal to Ci the finite gain of the inverter leaves no leak to first order, only a small error of the step and an offset. Both are part of the transfer gains that the decode assumes.

A reset shorts the inverter input to its output in the auto-zero configuration, which empties Ci and stores the inverter's trip point on Cx.

The first integrator also holds the DAC and the residue input. Cs1 samples vin in step 1 and vmid through its halves in step 2, and its bottom plates go to the reference that dac_p and dac_n select in the transfer. Cr samples res on phase 1 and res0 on phase 2 of step 2, so only the difference of the hold's two follower outputs enters.

Amplifier
---------

Each inverter is built from units that asadel_bias copies in its replica, every device at the size of its counterpart there, so that replica and integrators share the kit's model bins. A unit is an nfet_01v8_lvt of 1.5/0.5 over an nfet_01v8 of 0.5/1, both on g, a pfet_01v8 of 1/1 on g under an lvt starving pfet of 1/1 on vbp, and a feed pfet_01v8 of 4.5/1.5 on vbp from avdd straight to the output. integ1 has twelve units and integ2 six. The two nfets form a self-cascode, whose standard-threshold bottom device sets the current and whose wide lvt device holds the bottom device's drain low and raises the output resistance.

The pfet on g is a standard-threshold device. Its window toward avdd ends about one pfet threshold above the input, and with the input at vmid an lvt pfet ended it too early at the hot corners (doc/failures.rst, trip point at the supply ends). The standard pfet is nearly off at 1.62 V and -40 C, where the feed pfets carry most of the pull-up current, and at 1.98 V and 105 C the starving pfets limit it. The servo therefore moves both ends with one line, and the trip point stays near vmid at every corner.

The high-gain window is where the gain from g to the output stays at 35 dB or more. In auto-zero the output sits about the trip point and in transfer about vmid, so a trip point away from vmid shifts the window off the swing. With the trip point held at vmid, both windows cover their swings at every corner.


Switches
--------

Every switch on a node near vmid is an lvt transmission gate: the transfer switches on x, the auto-zero switch between Ci and the inverter input, the reset switches, Cs1's input switches and Cs2's sampling switches. Standard gates measured 1.07 MOhm there at ss, 1.62 V and -40 C. The pfets have the lvt minimum length of 0.35 um and twice the nfet width.

The switches that return a plate to a reference are single minimum devices of equal size, a pfet to vrefp and an nfet to vrefn, where each has about 1.2 V of overdrive. Their channel charges are then alike on the two halves of each capacitor and of opposite sign.

A transfer switch between x and a plate of Cs, Cx or Cr takes its channel from the summing node as it closes and leaves part of it on the plate as it opens, which auto-zero then resets. That part is lost from Ci every cycle. With lvt switches and no dummies the offset deck measured 10.7 mV per cycle for integ1 at ff_hot and 4.6 mV at tt, and with the dummies 0.66 mV and -1.5 mV, in an earlier version of the amplifier. A dummy of half the switch's size on each plate, driven by the auto-zero phase, takes half a channel from the reference while auto-zero holds the plate and returns it once the plate has joined the summing node, which cancels the loss to the extent that the channel divides evenly. The nfets of these switches are twice minimum so that their dummies are minimum devices.

Outside the transfer the summing node x connects to nothing but switch terminals and wiring, about 39 fF in the extracted integ1. Left floating, it moved about 55 mV from the level where the transfer left it, and the next transfer took that charge from Ci. Half-size dummies on x took only 10 mV of the move at tt, so most of it has another cause, not yet known. The first transfer after the operating point found x at another level, so the first frame of a run converted differently from every later frame at the same input. A minimum lvt transmission gate on the auto-zero phase now sets x to vmid before every transfer. The level comes from a divider of its own in asadel_bias, because the clamps' charge on the servo's vmid raised the settling error (bias.rst).

The clamp throws away whatever charge the transfer switches leave on x as they open. In integ2 tr2b leads tr2 by about 0.2 ns at both edges, so the transfer pfets switch while the nfets still join x to the plates, and the nfets alone leave their channel charge on x. Three nfet dummies on x, on while the transfer is off and together half the width of the transfer nfets, take that charge up as the transfer opens and return it as it closes. In integ1 the half-plate balance of the layout cancels the same charge instead (layout.rst, offset).

The clock generator keeps auto-zero and transfer of each integrator apart in its gates, as clkgen.rst describes.

Sizes
-----

========================  ==================  ==================
quantity                  asadel_integ1       asadel_integ2
========================  ==================  ==================
Cs                        4 units, 0.2 pF     2 units, 0.1 pF
Ci                        8 units, 0.4 pF     4 units, 0.2 pF
Cx                        8 units, 0.4 pF     4 units, 0.2 pF
Cr                        4 units, 0.2 pF     none
inverter units            12                  6
bottom nfet on g          12 x 0.5/1          6 x 0.5/1
starving pfet on vbp      12 x 1/1 lvt        6 x 1/1 lvt
feed pfet on vbp          12 x 4.5/1.5        6 x 4.5/1.5
transfer phase            phase 2             phase 1
========================  ==================  ==================

Ports
-----

==========================  =========  ==================================================
port                        direction  function
==========================  =========  ==================================================
avdd, avss                  supply     analog supply and ground
vin                         input      converter input (integ1)
v1                          in or out  output of integ1, input of integ2
v2                          output     output of integ2
res, res0                   input      hold outputs for the residue and for vmid (integ1)
vrefp, vrefn                input      references, 1.4 V and 0.4 V
vbp                         input      pfet starving gate, vbp_integ of asadel_bias
vmid                        input      level of the summing node outside the transfer, vmid_clamp of asadel_bias
dac_p, dac_n                input      decision latch (integ1)
az, rs, tr and their b      input      auto-zero, reset and transfer phases
in1, md1, r01 and their b   input      input, vmid and res0 sampling phases (integ1)
sm2, p1 and their b         input      sampling and return phases (integ2)
==========================  =========  ==================================================

Figures
-------

The present design was measured with the first integrator extracted, in the clean-clone ``.ci/run`` of this design (the settle and stability benches of ``signoff run signoff/asadel.toml``). The settle error is the worst of the 400 mV steps in the first transfer after a reset, where v1 steps from vmid, and of the 400 mV steps in either polarity in the middle of a conversion at 8 MHz, where only the measured transfer is stretched so that its end can be read. The conversion cases take the decisions that the converter makes at the input that gives the step.

=======  ============  ===========  ===========  ==============  ==============
corner   settle error  integ1 zero  integ2 zero  integ1 window   integ2 window
                                                 margin          margin
=======  ============  ===========  ===========  ==============  ==============
tt       0.0260 %      -1.13 mV     -0.97 mV     +211 mV         +234 mV
ss_cold  1.10 %        -1.06 mV     -1.84 mV     +121 mV         +218 mV
ss_hot   0.0818 %      -0.53 mV     -3.88 mV     +14.8 mV        +112 mV
ff_hot   0.0238 %      -0.77 mV     +0.32 mV     +143 mV         +166 mV
=======  ============  ===========  ===========  ==============  ==============

At tt the first transfer reads 0.0143 % on its rise and 0.0083 % on its fall, and the conversion cases 0.0260 % on the fall and 0.0037 % on the rise. The settle error misses at ss_cold and ss_hot. integ1's zero lies between -0.5 mV and -1.2 mV, since the half-plate balance of the layout cancels the charge that its summing-node clamp discards (doc/layout.rst, offset), and integ2's zero within 3.9 mV, since its summing-node dummies cancel the same charge. The tables that follow were measured on earlier amplifiers, as each says.

The figures of the self-cascode amplifier with lvt pfets are from the schematic. The settle bench (benches/settle.sp) runs integ1 with the clock generator, the bias, integ2 as its load and the adder, steps v1 by 400 mV, by 450 mV and by 450 mV plus the gap from the trip point to vmid in both polarities, and compares the output 55 ns into the transfer with the final value of a run whose transfer is stretched to 400 ns. It also reads each integrator's zero against vmid after a reset and one transfer at vin = vmid. Each row comes from ``signoff sim signoff/asadel.toml settle --corner CORNER --schematic``.

=======  ========  ===============  ===============  ============  ===========  ===========
corner   transfer  error at 400 mV  error at 450 mV  largest step  integ1 zero  integ2 zero
=======  ========  ===============  ===============  ============  ===========  ===========
tt       61.4 ns   0.023 %          0.013 %          0.0067 %      -6.0 mV      -9.4 mV
ss_cold  60.9 ns   0.047 %          0.038 %          0.019 %       -6.5 mV      -1.2 mV
ss_hot   60.6 ns   0.012 %          0.010 %          0.0084 %      -9.6 mV      -25.8 mV
ff_hot   61.5 ns   0.0061 %         0.032 %          0.037 %       9.8 mV       38.0 mV
=======  ========  ===============  ===============  ============  ===========  ===========

integ2's zero misses its 10 mV at ss_hot and ff_hot by about the same amount with the first amplifier (-26.2 mV and 38.5 mV), for a reason not yet known.

The stability deck (benches/stability.sp) sweeps each inverter's input in its transfer configuration and reports the run of output levels, about the gain peak, where the gain from g to the output is 35 dB or more. The margin is the distance by which that window covers the swing, v1 from -292 mV to +320 mV and v2 from -269 mV to +223 mV about vmid. The deck also breaks each loop at the inverter and gives the unity-gain frequency and phase margin in transfer, auto-zero and reset. Each row comes from ``signoff sim signoff/asadel.toml stability --corner CORNER --schematic``.

=======  ==========  ===================  ============  ============  ==============  ============
corner   peak gain   integ1 window        integ1        integ2        integ1          worst phase
                                          margin        margin        transfer unity  margin
=======  ==========  ===================  ============  ============  ==============  ============
tt       46.0 dB     -496.7 to +383.5 mV  +63.5 mV      +165.8 mV     49.9 MHz        85.4 deg
ss_cold  48.1 dB     -688.6 to +440.1 mV  +120.1 mV     +221.0 mV     28.4 MHz        76.3 deg
ss_hot   45.0 dB     -506.2 to +239.4 mV  -80.6 mV      +17.0 mV      30.9 MHz        80.6 deg
ff_hot   42.9 dB     -282.4 to +320.5 mV  -9.6 mV       +12.7 mV      61.4 MHz        89.6 deg
=======  ==========  ===================  ============  ============  ==============  ============

With the first amplifier the integ1 margins were -70.8 mV at tt, -207.0 mV at ss_hot and -243.9 mV at ff_hot, and the integ2 margins +27.0 mV, -110.1 mV and -222.7 mV. integ1's window still misses at ss_hot, where its upper end stops 81 mV short, and at ff_hot, where its lower end stops 10 mV short (doc/failures.rst, windows at the hot corners).

The figures from here on were measured with the first amplifier, lvt units of 0.5/1.5 and 2/1.5 over nfet starving devices on vbn, except where a row names the present one. The offset deck (benches/integ_offset.sp) resets both integrators, runs twelve cycles with the decisions -1, +1, +1, -1 repeated at vin = vmid, and fits each integrator's step against its input by least squares. The slope is the transfer gain, ideally 0.5, and the intercept the offset per cycle. The trip point is the inverter input at the end of the reset. Each row comes from ``signoff sim signoff/asadel.toml integ_offset --corner CORNER``, with ``--at vdd=V --at temp=T`` where the table names other conditions.

=======================  =========  ========  ================  ========  ================
conditions               trip       integ1    integ1 offset     integ2    integ2 offset
                         point      gain      per cycle         gain      per cycle
=======================  =========  ========  ================  ========  ================
tt, 1.8 V, 27 C          -1.4 mV    0.479     0.59 mV           0.480     -1.82 mV
tt, 1.62 V, -40 C        -123.8 mV  0.483     -3.48 mV          0.483     -3.92 mV
tt, 1.62 V, 105 C        -35.8 mV   0.470     1.21 mV           0.465     -1.06 mV
tt, 1.98 V, -40 C        43.7 mV    0.481     -2.27 mV          0.482     -3.83 mV
tt, 1.98 V, 105 C        139.3 mV   0.473     4.41 mV           0.466     0.45 mV
ss_cold                  -143.4 mV  0.486     -4.61 mV          0.485     -5.23 mV
ss_hot                   -52.2 mV   0.478     -0.94 mV          0.467     -4.24 mV
ff_hot                   149.3 mV   0.465     8.30 mV           0.433     4.89 mV
=======================  =========  ========  ================  ========  ================

The servo holds the trip point within 2 mV of vmid at tt, 1.8 V and 27 C, but not at the ends of supply and temperature, where it rests at one of its limits (bias.rst). Over supply and temperature at tt the offset per cycle of integ1 moves by 7.9 mV, against the 1.4 mV that the drift budget of the plan allows, which is why trimmed_error is still missed. At 105 C it follows the trip point, and at -40 C it lies 2 mV to 4 mV below its 27 C value at either supply, whatever the trip point, for a reason not yet known.

The conversions (``ASADEL_JOBS=3 signoff sim signoff/asadel.toml convert --corner CORNER --samples 0``) give

=======  ===========  ==========  =============  ==============
corner   offset       gain error  linearity      supply current
=======  ===========  ==========  =============  ==============
tt       -0.16 mV     0.016 %     1.09 LSB       111.8 uA
ss_cold  -11.29 mV    0.016 %     1.09 LSB       70.9 uA
ss_hot   1.00 mV      0.043 %     1.36 LSB       96.3 uA
ff_hot   18.33 mV     0.125 %     10.30 LSB      169.8 uA
=======  ===========  ==========  =============  ==============

At ff_hot the first amplifier missed the linearity at the 45.25 % input, where its 35 dB window did not hold v1.

With the present amplifier, ``ASADEL_JOBS=1 signoff sim signoff/asadel.toml convert --corner CORNER --schematic --samples 0`` gives

=======  ===========  ==========  =============  ==============  ======
corner   offset       gain error  linearity      supply current  frames
=======  ===========  ==========  =============  ==============  ======
tt       1.16 mV      0.125 %     2.70 LSB       117.4 uA        5 LSB
ff_hot   17.87 mV     -0.092 %    3.88 LSB       188.9 uA        -4 LSB
=======  ===========  ==========  =============  ==============  ======

The linearity at ff_hot improves from 10.30 LSB to 3.88 LSB, but at tt it worsens from 1.09 LSB to 2.70 LSB, past the 2 LSB of function_tt, with the 54.75 % code 2.7 LSB above the line through the outer codes. The cause is not yet known. The trip point, now 37 mV above vmid at tt, and the transfer gains of 0.481 and 0.482 against 0.479 and 0.480 are the changes measured so far (integ_offset, tt, schematic).

The trim bench (``ASADEL_JOBS=3 signoff sim signoff/asadel.toml trim --corner CORNER``) gives a worst error after trim of 1.61 % FS at tt, 1.40 % FS at ss_cold and 1.70 % FS at ff_hot, each at 1.98 V and 105 C, against 0.5 % FS.

The supply currents at tt from the offset deck were 34.9 uA for integ1 and 17.5 uA for integ2 with the first amplifier, against budgets of 60 uA and 40 uA. With the present one the same deck gives 38.7 uA and 19.0 uA, a trip point of +36.7 mV, transfer gains of 0.481 and 0.482, and offsets per cycle of 1.21 mV for integ1 and -1.00 mV for integ2 (``signoff sim signoff/asadel.toml integ_offset --corner tt --schematic``).

Integrators
===========

Design
------

asadel_integ1 and asadel_integ2 are switched-capacitor integrators around a current-starved lvt inverter. Each has an input capacitor Cs, an integrating capacitor Ci and an offset capacitor Cx equal to Ci, after the auto-zeroed integrator of the thesis "Study and design of high-resolution ADCs for imaging", section 5.2. Cs and Cx are split in halves so that their plates return to vmid through vrefp and vrefn, and vmid never exists as a node.

In the auto-zero phase Ci sits across the inverter, the halves of Cx hold the inverter input against vrefp and vrefn, and the top plates of Cs sit on vrefp and vrefn while the bottom plates sample the input. The output is then held, shifted by the inverter's trip point from vmid. In the transfer phase Ci, Cx and the top plates of Cs meet at the summing node x, which Cx holds at vmid plus the change of the inverter input between the two phases. The charge of Cs moves into Ci, so the output after a transfer is

    v[n+1] = v[n] + (Cs/Ci) (vin - vref)

referred to vmid. With Cx equal to Ci the finite gain of the inverter leaves no leak to first order, only a small error of the step and an offset. Both are part of the transfer gains that the decode assumes.

A reset shorts the inverter input to its output in the auto-zero configuration, which empties Ci and stores the inverter's trip point on Cx.

The first integrator also holds the DAC and the residue input. Cs1 samples vin in step 1 and vmid through its halves in step 2, and its bottom plates go to the reference that dac_p and dac_n select in the transfer. Cr samples res on phase 1 and res0 on phase 2 of step 2, so only the difference of the hold's two follower outputs enters.

Amplifier
---------

Each inverter is built from units of an nfet_01v8_lvt of 0.5/1.5 and a pfet_01v8_lvt of 2/1.5, the unit that asadel_bias copies in its replica. integ1 has six units and integ2 three. L = 1.5 um gives a peak gain near 100 while the gate capacitance stays well below Cx, and the pfet four times as wide as the nfet lets the bias servo bring the trip point to vmid at tt, 1.8 V and 27 C. Each unit has two bias units of starving devices on each side, the nfets on vbn and the pfets on vbp_integ from the servo. At the quiescent current the starving devices sit in triode, so they only limit the current of a large transfer.

The trip point decides how much of each phase's swing the high-gain window holds. In auto-zero the output sits about the trip point and in transfer about vmid. The offset per cycle also grows with the distance of the trip point from vmid, as the offset deck below shows at 105 C.

Switches
--------

Every switch on a node near vmid is an lvt transmission gate: the transfer switches on x, the auto-zero switch between Ci and the inverter input, the reset switches, Cs1's input switches and Cs2's sampling switches. Standard gates measured 1.07 MOhm there at ss, 1.62 V and -40 C. The pfets have the lvt minimum length of 0.35 um and twice the nfet width.

The switches that return a plate to a reference are single minimum devices of equal size, a pfet to vrefp and an nfet to vrefn, where each has about 1.2 V of overdrive. Their channel charges then cancel between the halves of each capacitor.

A transfer switch between x and a plate of Cs, Cx or Cr takes its channel from the summing node as it closes and leaves part of it on the plate as it opens, which auto-zero then resets. That part is lost from Ci every cycle. With lvt switches and no dummies the offset deck measured 10.7 mV per cycle for integ1 at ff_hot and 4.6 mV at tt, and with the dummies 0.66 mV and -1.5 mV, in an earlier version of the amplifier. A dummy of half the switch's size on each plate, driven by the auto-zero phase, takes half a channel from the reference while auto-zero holds the plate and returns it once the plate has joined the summing node, which cancels the loss when the channel divides evenly. The nfets of these switches are twice minimum so that their dummies are minimum devices.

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
inverter units            6                   3
starving nfet on vbn      24/1                12/1
starving pfet on vbp      48/1                24/1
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
vbn                         input      nfet starving gate, vbn of asadel_bias
vbp                         input      pfet starving gate, vbp_integ of asadel_bias
dac_p, dac_n                input      decision latch (integ1)
az, rs, tr and their b      input      auto-zero, reset and transfer phases
in1, md1, r01 and their b   input      input, vmid and res0 sampling phases (integ1)
sm2, p1 and their b         input      sampling and return phases (integ2)
==========================  =========  ==================================================

Figures
-------

Every figure below is from the schematic. The settle bench (benches/settle.sp) runs integ1 with the clock generator, the bias, integ2 as its load and the adder, steps v1 by about 400 mV and 450 mV, and compares the output 55 ns into the transfer with the final value of a run whose transfer is stretched to 400 ns. It also reads each integrator's zero against vmid after a reset and one transfer at vin = vmid. Each figure comes from ``signoff sim signoff/asadel.toml settle --corner CORNER``.

=======  ========  ===============  ===============  ===========  ===========
corner   transfer  error at 400 mV  error at 450 mV  integ1 zero  integ2 zero
=======  ========  ===============  ===============  ===========  ===========
tt       62.3 ns   0.017 %          0.014 %          -0.4 mV      -8.3 mV
ss_cold  62.2 ns   0.020 %          0.021 %          0.5 mV       -10.0 mV
ss_hot   62.1 ns   0.0023 %         0.0021 %         31.7 mV      -24.2 mV
ff_hot   62.4 ns   0.012 %          0.0084 %         41.0 mV      38.5 mV
=======  ========  ===============  ===============  ===========  ===========

The offset deck (benches/integ_offset.sp) resets both integrators, runs twelve cycles with the decisions -1, +1, +1, -1 repeated at vin = vmid, and fits each integrator's step against its input by least squares. The slope is the transfer gain, ideally 0.5, and the intercept the offset per cycle. The trip point is the inverter input at the end of the reset. Each row comes from ``signoff sim signoff/asadel.toml integ_offset --corner CORNER``, with ``--at vdd=V --at temp=T`` where the table names other conditions.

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

At ff_hot the linearity is missed at the 45.25 % input. A DC sweep of integ1's inverter with the bias at ff_hot (a design run, not a bench) gave a peak gain of 57 with the trip point 150 mV above vmid, so the 35 dB window of the plan does not exist there. With the servo's floor at a quarter unit the ff_hot linearity was 8.54 LSB but the settle error there 0.16 %, and with L = 2 inverters it was 5.41 LSB with an offset of 20.8 mV.

The supply currents at tt from the offset deck are 34.9 uA for integ1 and 17.5 uA for integ2, against budgets of 60 uA and 40 uA.

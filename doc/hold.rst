Residue hold
============

Design
------

asadel_hold keeps the residue v2[32] of the first step through the whole of step 2 and presents it to the first integrator as two follower outputs. The output res is a copy of the held v2 and res0 is a copy of a held vmid, built in the same way. The residue capacitor Cr of the first integrator samples res in phase 1 and res0 in phase 2, so the residue enters as the difference res - res0 and the level shift of the followers cancels.

The residue side holds v2 on six 50 fF units with a common top plate, which two transmission gates connect to v2 while hd is high. The pfet side of each gate is two lvt pfets in series. In the hold their middle node rests on vrefn, so the inner pfet stays at least 0.7 V off even with v2 near vrefp at 1.62 V. All bottom plates sit on vrefp during the sample. For the hold three of them move to vrefn and the other three stay on vrefp, so the held level is v2 lowered by about 0.49 V. This shift keeps the pfet followers inside the supply at ss_cold and their outputs off ground at ff_hot.

The zero side has the same six units in two halves. The top plates of one half are sampled to vrefp and sit on the moving bottom plate, the other half is sampled to vrefn on the fixed plate, and a switch joins the halves for the hold. The joined node then holds vmid lowered by the same shift. Each switch of the zero side matches one on the residue side, and a dummy of the join switch sits on the residue top plate, so both sides take the same charge from their switches. The two sides have separate bottom plates, because a shared plate floats during the hold edge and would carry charge from the residue switches into the zero.

Each follower is a long lvt pfet in its own well, which removes the body effect and holds the follower gain near 0.98 at every corner. Its current source is a pfet gated by vbp. The follower gate is not the capacitor top plate. It rests on vrefn while hd is high and joins the top plate through a transmission gate for the hold. A follower whose gate followed v2 during the sample would clip at high v2 and low supply, and the gate charge it then carried into the hold would depend on the signal. With the gate at a fixed level during every sample, the charge that the gate exchanges with the top plate is the same on both sides at vmid and elsewhere only scales the gain.

Operation
---------

The hold phases come from asadel_clkgen and are high only in phase 1 of clock 37, as set out in timing.rst. While hd is high the residue top plate tracks v2 through integ2's 32nd transfer, the zero halves charge to vrefp and vrefn, and both follower gates rest on vrefn.

The sample ends in three steps. The bottom-plate switches open on hdeb, the first edge of the hold, which fixes the charge on each capacitor. The top-plate gates then open on hdb and hd. Last, the hold switches move the shifted plates to vrefn, return the fixed plates to vrefp, join the zero halves, connect the follower gates and put the middle of each pfet pair on vrefn. The clock generator raises hdb one gate delay before hd falls, so the hold switches run from a local inversion of hd, which rises only after the top-plate gates are off. From then until the end of clock 75 both top plates float and the followers drive the load of Cr.

The follower outputs are nearly linear in the held levels, so

    res - res0 = g (v2 - vmid)

with g the follower gain together with the charge sharing at the gate and the channel charge that the inner pfets leave on the top plate. The scale of the residue in the first integrator is Gr = (Cr/Cs1) g, which is g because Cr equals Cs1.

At the start of clock 37 the top plate returns to about the previous value of v2, so integ2 starts its last transfer with 0.3 pF charged to that value on its output.

Ports
-----

=========  =========  =================================================================
port       direction  function
=========  =========  =================================================================
avdd       supply     analog supply
avss       supply     analog ground
v2         input      output of the second integrator
vrefp      input      upper reference, 1.4 V
vrefn      input      lower reference, 0.4 V
res        output     follower copy of the held residue
res0       output     follower copy of the held vmid
vbn        input      nfet bias line, not used by the pfet followers
vbp        input      pfet bias line for the follower current sources
hd         input      hold phase, late edge
hdb        input      complement of hd
hde        input      hold phase, early edge, not used
hdeb       input      complement of hde, opens the bottom plates
=========  =========  =================================================================

Devices
-------

===========================  ===========================  ==================================================================
devices                      size                         reason
===========================  ===========================  ==================================================================
residue capacitor            6 units, 0.3 pF              three units on the moving plate give half the reference as shift
zero capacitor               2 halves of 3 units          same size and switching as the residue side
top-plate gates              nfet_01v8_lvt 0.42/0.15      at most 46 kOhm with the pfets at ss_cold, small channel charge
                             pfet_01v8_lvt 2.52/0.35      outer pfet, in series conducts as one pfet of 0.84/0.35
                             pfet_01v8_lvt 1.26/0.35      inner pfet, its channel charge on the plate raises g by 1.5 % at tt
guard switches               nfet_01v8 0.42/0.15          hold the middle of each pfet pair on vrefn and take the outer leak
bottom-plate sample          pfet_01v8 1/0.15 on hdeb     open on the first edge of the hold
shifted plate hold           nfet_01v8 0.42/1             moves the plate by 1 V within 20 ns and limits the overlap current
fixed plate hold             pfet_01v8 1/0.15             returns the fixed plate to vrefp
local late phase             two minimum inverters        hold switches close after the top-plate gates open
gate rest switches           nfet_01v8 0.42/0.15          open at a fixed 0.4 V
gate connect gates           lvt pair 0.42/0.15, 0.35     carry no current in the hold
join switch and its dummy    nfet_01v8 0.42/0.15          both halves are near the held zero when it closes
followers                    pfet_01v8_lvt 48/1           own well and long channel keep g steady over corners
follower sources             pfet_01v8 12/2 on vbp        about 11 uA each, with a sharper knee than L = 1
===========================  ===========================  ==================================================================

Figures
-------

The figures below come from benches/hold.sp with the first integrator extracted from its layout and every other block as its schematic, run with ``signoff sim signoff/asadel.toml hold --corner CORNER`` and, for ff_slow_hot, ``signoff sim signoff/crossed/asadel_crossed.toml hold --corner ff_slow_hot``. The bench runs the clock generator, the bias, both integrators and the adder around the hold. v2 is driven through 5 kOhm and held at 0.9 V, 1.1 V and 0.7 V in turn. The gain comes from the holds at 1.1 V and 0.7 V, the zero from the hold at 0.9 V, and the droop from 32 clocks of the hold at 0.7 V while v2 sits at 1.3 V. Settling is the error of each output 59 ns after Cr joins it, as a share of the step, against its level 5 ns before the end of a 300 ns phase.

===========  =======  =======  ========  ======  ========  ========  ========  =======
corner       supply   temp     zero      g       droop     settling  settling  res0
                                                           res       res0
===========  =======  =======  ========  ======  ========  ========  ========  =======
tt           1.8 V    27 C     -0.08 mV  0.9846  0.00 mV   0.0050 %  0.0086 %  0.91 V
ss_cold      1.62 V   -40 C    2.42 mV   0.9779  -0.06 mV  0.039 %   0.016 %   1.10 V
ss_hot       1.62 V   105 C    2.45 mV   0.9832  0.27 mV   0.047 %   0.0087 %  0.87 V
ff_hot       1.98 V   105 C    4.08 mV   0.9850  0.03 mV   0.0035 %  0.0090 %  0.71 V
ff_slow_hot  1.62 V   105 C    5.96 mV   0.9830  0.01 mV   0.0026 %  0.020 %   0.71 V
===========  =======  =======  ========  ======  ========  ========  ========  =======

The table was taken with the earlier integrator amplifier. With the present amplifier, the hold bench of the clean-clone ``.ci/run`` of this design gives g = 0.985 at tt, 0.982 at ss_cold, 0.984 at ss_hot and 0.985 at ff_hot, zeros of 0.46 mV, 2.39 mV, 3.24 mV and 4.26 mV, settling of 0.0065 %, 0.072 %, 0.055 % and 0.0063 % on res and 0.0037 %, 0.0017 %, 0.0076 % and 0.032 % on res0, and droops of -0.018 mV, -0.060 mV, -0.021 mV and 0.013 mV.

The hold draws 13.5 uA to 20.1 uA in that run, against its budget of 30 uA. Device mismatch is not yet included in these figures.

Range
-----

A longer deck with the same sources and load held 31 levels of v2 from 0.45 V to 1.35 V and compared res - res0 with a straight line fitted over vmid +-0.32 V. It is not part of benches/hold.sp. The table gives the largest distance from that line over the normal range and the distance at the two ends of the range with offsets. One millivolt of res - res0 is 0.04 LSB of the code.

=========  =================  =============  =============
corner     vmid +-0.32 V      vmid - 0.42 V  vmid + 0.42 V
=========  =================  =============  =============
tt         0.39 mV            1.29 mV        0.24 mV
ss_cold    0.55 mV            1.29 mV        -15.9 mV
ss_hot     0.50 mV            1.56 mV        -0.60 mV
ff_hot     0.13 mV            1.80 mV        -0.21 mV
=========  =================  =============  =============

These figures were taken with a single lvt pfet of 0.84/0.35 in each top-plate gate and have not been taken again with the series pfets, whose larger channel charge raises g. At tt the followers stay within 1.3 mV of the line over the whole range. At ss_cold the residue follower reaches the knee of its current source above vmid + 0.30 V, and the error grows to 1.9 mV at +0.33 V. At ff_hot the held level nears ground at vmid - 0.42 V, where the top-plate gates start to leak. A hold of 0.58 V with v2 at 1.22 V droops by 0.38 mV over step 2, and a hold of 0.48 V with v2 at 1.32 V by 3.9 mV.

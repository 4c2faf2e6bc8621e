Drawn first integrator
======================

Design
------

The first integrator asadel_integ1 is the one drawn block of the converter. The Magic script layout/asadel_integ1.tcl builds it in batch from the kit's device generators, the sky130 procedures that the kit's magicrc loads, and draws every wire itself with plain paint and contacts. It writes build/layout/asadel_integ1.gds and a .mag view of each cell beside it. The cell measures 173.8 um by 175.3 um, which signoff reports as 30,464 um2, and holds the 112 transistors of spice/asadel_integ1.spice, the 12 of its gate subcircuits and 48 capacitor units.

.. image:: asadel_integ1_layout.png

The picture is made by layout/render.py from the GDS and shows the wells, poly, local interconnect, metals 1 to 4 and the MIM top plates.

Floorplan
---------

The capacitor array fills the lower right of the cell. Above it stand two transistor rows, the pfets first and the nfets on top, in table order from left to right. Every row has a channel below it for sources and drains and a channel above it for gates. The inverter units come first in each row, then the switches of Ci, Cx, Cs1 and Cr with the plate-side dummies beside their switches, then the DAC gates and the starving device. The gates of a device are contacted on top only, joined by a strap of metal 1, and reach the gate channel by one metal-1 riser. Each source and drain strip drops to the channel below on metal 1. The guard rings of a row abut, so they form one tap ladder, and the first device of the row connects it to avss or avdd through its contacted left side. One nwell spans the pfet row.

A channel holds one horizontal metal-2 track for each net that enters it, 1.0 um apart, and a via at each riser. The left part of the cell holds vertical metal-3 trunks 1.4 um apart, one for each port and for each net that reaches more than one channel, 40 in all. The tracks of such a net run left to its trunk. Each port is labelled on its trunk.

Tracks and trunks follow one order. The switched nets come first, then the supplies and bias lines, then the driven plates, then the nets that join the summing node in transfer between vrefp and vrefn, and then avss, the follower outputs res and res0, and vmid, the level of the summing-node clamps. avss runs between x and vmid, because vmid moves as the clamps of both integrators take their charge, and beside x those moves reached Ci through 12.5 fF. A source and drain channel fills upward in that order, and a gate channel fills in the reverse order, so that no riser of g, the inverter input, crosses a switched track.

=================  =============================================================================
group              nets, in order
=================  =============================================================================
switched           dac_p dpm dpn dp tr1 tr1b az1 az1b rs1 rs1b in1 in1b md1 md1b r01 r01b dn dnn dnm dac_n
supplies, bias     avdd vbp sp sn
driven plates      vin v1 bsp bsn br
summing node       vrefp tsp trp cxp g cxn trn tsn vrefn ci x
quiet              avss res res0 vmid
=================  =============================================================================

Every channel also carries avdd, vrefp, vrefn and avss as shields along its whole width, so that no switched track runs beside a bias line and no driven plate beside a net of the summing node. A driven net beside a top-plate net adds to the capacitor it couples into, and a switched line beside a bias line kicks the bias. The halves of Cx, Cs1 and Cr sit mirrored about g, so that each p side has the same neighbours as its n side, and the tracks of a pair, with the vrefp and vrefn shields beside them, start at the outer trunk of the pair and end together.

The static wiring of a top plate matters because it is charged to the plate's reference in auto-zero and joins the summing node, which sits at vmid, in transfer. A difference between the p and n halves is an offset of the integrator in every cycle. With the tracks as above, the extraction still gave the p halves 5.1 fF more to static nets than the n halves, and each tsn track therefore ran 18.5 um further beside its vrefn shield, after which the halves read 77.5 fF and 77.4 fF. The offset section gives the present length.

Capacitor array
---------------

The 24 units of 50 fF (cap_mim_m3_1, w = l = 4.85 um) form a core of four rows of six, inside a ring of 24 dummy units whose plates are both tied to avss. The columns are 8.3 um apart. The script holds the upper half of the core, and draws the lower half as its reflection through the centre, so the units of every net lie symmetric about the centre of the array. The core reads, top row first,

=====  =====  =====  =====  =====  =====
ci     cxp    csp    csn    cxn    ci
cxn    ci     crp    crn    ci     cxp
cxp    ci     crn    crp    ci     cxn
ci     cxn    csn    csp    cxp    ci
=====  =====  =====  =====  =====  =====

where ci is a unit of Ci (ci to v1), cxp and cxn units of Cx (g to cxp, g to cxn), csp and csn units of Cs1 (tsp to bsp, tsn to bsn) and crp and crn units of Cr (trp to br, trn to br). Each row of the array lends its plates to a channel it shares with the next row, which gives three channels, each holding both halves of whatever capacitor it serves. A top plate leaves on metal 4 and drops to metal 3 1.5 um past its bottom plate, because the MIM rules keep unrelated metal 3 1.34 um from a top plate. A bottom plate reaches its track on metal 3 directly.

Device table
------------

Every transistor is one line of the table at the top of the script, with its instance name, device, total width W, length L, fingers, row and its drain, gate and source nets. The fingers share W evenly. A size change is a one-line edit, and a new device is a new line. The rows, channels and trunks follow from the table on the next build. The capacitor units come from the table of plates and the core above.

The table follows spice/asadel_integ1.spice device for device. The inverter is six units of each polarity, each its own line, and each starving device is one line of twelve fingers. The NAND gates and inverters that drive the DAC switches, subcircuits in the schematic, are flat lines of the table (xpna, xpnb and xpin with their pfets on the vrefp side, xnna, xnnb and xnin on the vrefn side), and LVS matches them against the subcircuits. Their nfets stand at the right end of the nfet row, past the starving device, away from br's switches and the x track (doc/failures.rst, bow of the inner codes). Each plate-side dummy of a transmission gate has its source and drain on the plate, and both reach the plate's track.

Building
--------

``make layout`` runs the script in Magic and fails unless the GDS appears, since Magic leaves with status 0 after a script error. ``make layout-png`` renders doc/asadel_integ1_layout.png, which is committed with its generator. The GDS is not committed. ``make signoff`` builds the layout first.

Checks
------

signoff/asadel_integ1.toml is the configuration of kind analog. It includes the locked signoff/asadel_integ1.limits.toml, lists asadel_integ1 with its GDS and parasitics = "c", and takes the other blocks that the settle bench instantiates as schematics through spice.include. Its only row is settle, so spice.init sets settle_400_only and the settle deck runs the 400 mV steps and the steps inside a conversion without the 450 mV and largest steps. signoff/asadel.toml gives asadel_integ1 the same layout key, so every bench of the converter simulates the extracted integrator. The estimated wire capacitors of the schematic were removed when the layout came.

The figures below come from ``signoff run signoff/asadel_integ1.toml`` in the clean-clone ``.ci/run`` of this design, extracted layout.

==============================  ==================================================================
check                           result
==============================  ==================================================================
drc                             no violation in the kit's KLayout deck or in Magic's full rules
lvs                             154 devices and 24 ports match, after parallel devices are merged
pex                             1706 fF of wiring capacitance, capacitance only
area                            30,464 um2
==============================  ==================================================================

The wiring capacitance of the charge nodes, summed over every coupling, is given below from the extraction of the same run (build/signoff/asadel_integ1/netlists/asadel_integ1.spice). Of these, 2.5 fF between the plates and 1.7 fF from the bottom plate to the substrate belong to each MIM unit itself, as a Magic extraction of one unit drawn alone (ext2spice with cthresh 0) gave. Between the plates of a unit the extraction now gives 2.8 fF to 3.0 fF for every capacitor, so the ratios of Cs1, Cr and Ci hold, where the alphabetical and the first ordered tracks gave up to 10.7 fF a unit of Cs1 and 3.0 fF a unit of Cr.

=====  =======  =====  =======  =====  =======
net    fF       net    fF       net    fF
=====  =======  =====  =======  =====  =======
v1     200      g      130      x      53
ci     90       cxp    91       cxn    91
tsp    70       tsn    85       bsp    93
trp    60       trn    60       bsn    91
br     76
=====  =======  =====  =======  =====  =======

Settling
--------

The extracted figures come from the settle bench in the clean-clone ``.ci/run`` of this design, the worst of the first transfer after a reset and of 400 mV steps in the middle of a conversion, and the schematic figures, of the first transfer only, from ``signoff sim signoff/asadel.toml settle --corner CORNER --schematic`` on the same amplifier before the summing-node clamps were added.

=========  ==================  ===================
corner     extracted error %   schematic error %
=========  ==================  ===================
tt         0.0260              0.0205
ss_cold    1.10                0.0147
ss_hot     0.0818              0.0185
ff_hot     0.0238              0.0164
=========  ==================  ===================

The limit is 0.05 %. The extracted layout misses it at ss_cold and ss_hot, which stands in signoff/pending with the attempts of doc/failures.rst (extracted settling at the slow corners).

Offset
------

``signoff sim signoff/asadel.toml integ_offset --corner tt`` prints the offset per cycle and the transfer gain of each integrator. With the first amplifier the schematic gave an integ1 offset of +0.78 mV per cycle and a gain of 0.480. On the layout, in order:

#. Filling the gate channels from g outward took the coupling of g to the switched nets from 10.8 fF to 1.3 fF, and integ_offset gave -8.81 mV per cycle.
#. Tracks of the n halves that start as far left as those of the p halves gave -7.15 mV.
#. With the summing-node nets between the reference shields, the p halves of the plate pairs came out 5.1 fF heavier to static nets than the n halves, and integ_offset gave -8.90 mV. The longer tsn track that evens them gives -2.83 mV and a gain of 0.484.

The converter's offset at tt moved with it, from -21.7 mV to -8.2 mV (``signoff sim signoff/asadel.toml convert --corner tt --samples 0``, extracted, first amplifier).

With the present amplifier the even halves left an offset a cycle that the summing-node clamp makes (doc/failures.rst, half-plate offset), and the tsn track now runs 33 um past its partner instead of 18.5 um, so that the wiring charge of the n half cancels it.

On the design before integ2's summing-node dummies integ_offset gave +0.75 mV per cycle and a gain of 0.476 for integ1 at tt, extracted. On this design the clean-clone ``.ci/run`` reads a converter offset of +2.30 mV, -0.18 mV, +3.84 mV and +5.40 mV at tt, ss_cold, ss_hot and ff_hot, and five mismatch samples at tt from -0.04 mV to +4.65 mV.

Planted faults
--------------

tests/faults/integ1_layout_ci_on_cx.patch draws one Ci unit of the upper half as a unit of Cx on the vrefp side, and the reflection repeats it, so Ci has six units. ``make layout`` rebuilds it, and the faults check of ``signoff run signoff/asadel_integ1.toml`` finds it in lvs.

tests/faults/integ1_starved_at_unit.patch makes the bottom nfet of the first integrator's inverter one unit instead of twelve, in the schematic and in the device table alike, since the converter simulates the layout. Its [[fault]] in signoff/asadel.toml aims at the settle row, which already misses without it at ss_cold and ss_hot, so the fault stands in signoff/pending. Aimed at integ1_window, whose stability deck is the shorter bench, the patched copy made the deck stop at every corner because integ1's output no longer falls to 0.35 V, and signoff counts a run without a value as an error, not as a failure that the fault caused.

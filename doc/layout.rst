Drawn first integrator
======================

Design
------

The first integrator asadel_integ1 is the one drawn block of the converter. The Magic script layout/asadel_integ1.tcl builds it in batch from the kit's device generators, the sky130 procedures that the kit's magicrc loads, and draws every wire itself with plain paint and contacts. It writes build/layout/asadel_integ1.gds and a .mag view of each cell beside it. The cell measures 150.4 um by 161.3 um, which signoff reports as 24,250 um2, and holds the 70 transistors of spice/asadel_integ1.spice, the 12 of its gate subcircuits and 48 capacitor units.

.. image:: asadel_integ1_layout.png

The picture is made by layout/render.py from the GDS and shows the wells, poly, local interconnect, metals 1 to 4 and the MIM top plates.

Floorplan
---------

The capacitor array fills the lower right of the cell. Above it stand two transistor rows, the pfets first and the nfets on top, in table order from left to right. Every row has a channel below it for sources and drains and a channel above it for gates. The inverter units come first in each row, then the switches of Ci, Cx, Cs1 and Cr with the plate-side dummies beside their switches, then the DAC gates and the starving device. The gates of a device are contacted on top only, joined by a strap of metal 1, and reach the gate channel by one metal-1 riser. Each source and drain strip drops to the channel below on metal 1. The guard rings of a row abut, so they form one tap ladder, and the first device of the row connects it to avss or avdd through its contacted left side. One nwell spans the pfet row.

A channel holds one horizontal metal-2 track for each net that enters it, 1.0 um apart, and a via at each riser. The left part of the cell holds vertical metal-3 trunks 1.4 um apart, one for each port and for each net that reaches more than one channel, 40 in all. The tracks of such a net run left to its trunk. Each port is labelled on its trunk.

Tracks and trunks follow one order, with the switched nets first, then the supplies, bias lines and references, and the charge nodes last. A source and drain channel fills upward in that order, and a gate channel fills in the reverse order, so that in both the charge nodes lie nearest the devices and no riser of g, the inverter input, crosses a switched track.

=================  =============================================================================
group              nets, in order
=================  =============================================================================
switched           dac_p dpm dpn dp tr1 tr1b az1 az1b rs1 rs1b in1 in1b md1 md1b r01 r01b dn dnn dnm dac_n
quiet              avdd vbp sp sn vbn vin res res0 avss
charge nodes       v1 ci x br vrefp bsp tsp trp cxp g cxn trn tsn bsn vrefn
=================  =============================================================================

The halves of Cx, Cs1 and Cr sit mirrored about g, so that each p side has the same neighbours as its n side.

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

The table follows spice/asadel_integ1.spice device for device. The inverter is six units of each polarity, each its own line, and each starving device is one line of twelve fingers. The NAND gates and inverters that drive the DAC switches, subcircuits in the schematic, are flat lines of the table (xpna, xpnb and xpin with their pfets on the vrefp side, xnna, xnnb and xnin on the vrefn side), and LVS matches them against the subcircuits. Each plate-side dummy of a transmission gate has its source and drain on the plate, and both reach the plate's track.

Building
--------

``make layout`` runs the script in Magic and fails unless the GDS appears, since Magic leaves with status 0 after a script error. ``make layout-png`` renders doc/asadel_integ1_layout.png, which is committed with its generator. The GDS is not committed. ``make signoff`` builds the layout first.

Checks
------

signoff/asadel_integ1.toml is the configuration of kind analog. It includes the locked signoff/asadel_integ1.limits.toml, lists asadel_integ1 with its GDS and parasitics = "c", and takes the other blocks that the settle bench instantiates as schematics through spice.include. signoff/asadel.toml gives asadel_integ1 the same layout key, so every bench of the converter simulates the extracted integrator. The estimated wire capacitors of the schematic were removed when the layout came.

The figures below come from ``signoff run signoff/asadel_integ1.toml``, on the extracted layout.

==============================  ==================================================================
check                           result
==============================  ==================================================================
drc                             no violation in the kit's KLayout deck or in Magic's full rules
lvs                             90 devices and 24 ports match, after parallel fingers are merged
pex                             1108 fF of wiring capacitance, capacitance only
area                            20,108 um2
==============================  ==================================================================

DRC, LVS and extraction together took 7.1 s of CPU, measured with ``time signoff run -j 2 signoff/asadel_integ1.toml --only drc,lvs,pex``.

The wiring capacitance of the charge nodes, summed over every coupling, is given below from the same extraction. Of these, 2.5 fF between the plates and 1.7 fF from the bottom plate to the substrate belong to each MIM unit itself, as a Magic extraction of one unit drawn alone (ext2spice with cthresh 0) gave.

=====  =======  =====  =======  =====  =======
net    fF       net    fF       net    fF
=====  =======  =====  =======  =====  =======
v1     104      g      92       x      54
ci     93       cxp    72       cxn    70
tsp    55       tsn    49       bsp    69
trp    47       trn    43       bsn    58
br     64
=====  =======  =====  =======  =====  =======

Settling
--------

The settle row on the extracted layout, from ``signoff sim signoff/asadel_integ1.toml settle --corner CORNER``, against the schematic without wire estimates from the same command with ``--schematic``:

=========  ==================  ===================
corner     extracted error %   schematic error %
=========  ==================  ===================
tt         0.0386              0.0128
ss_hot     0.838               0.0275
ff_hot     0.0150              0.0588
ss_cold    3.89                14.4
=========  ==================  ===================

The limit is 0.05 %, so ss_hot and ss_cold stand in signoff/pending. In the same runs at tt the extracted integrator steps 409 mV where the schematic steps 383 mV, and its zero lies -10.2 mV from vmid against -0.67 mV.

At ss_hot, removing from the extracted netlist every capacitor on tsp, tsn, trp and trn, the top plates of Cs1 and Cr, brought the error to 0.0114 %. Removing those on ci, cxp and cxn alone gave 0.403 %, on g alone 0.651 %, on x alone 0.717 %, and on the DAC gate nets 0.624 %. The wiring capacitance of the top plates, which reach the summing node through the transfer switches, therefore sets the ss_hot miss. How it slows the transfer is not yet known.

In the converter
----------------

With the layout key in signoff/asadel.toml, ``signoff sim signoff/asadel.toml settle --corner tt`` printed the same 0.0386 % as the analog configuration, against 0.0068 % on the schematic with wire estimates. The convert bench at tt, from ``signoff sim signoff/asadel.toml convert --corner tt`` and the same command with ``--schematic --samples 0`` for the schematic without wire estimates, gave the following.

===================  ==========================  ==========================
figure               extracted integrator        schematic
===================  ==========================  ==========================
codes                67, 1720, 2110, 3772        191, 1839, 2228, 3877
offset_mv            -26.98                      -2.691
gain_error_pct       0.5046                      -0.0109
linearity_lsb        5.042                       0.539
supply_ua            109.42                      105.43
===================  ==========================  ==========================

Five mismatch samples at tt, from ``signoff sim signoff/asadel.toml convert --corner tt --samples 5``, gave offsets from -27.16 mV to -23.44 mV and gain errors from 0.260 % to 0.396 %. One conversion with the extracted integrator took 111 s of transient analysis at tt on a loaded machine. The offset, offset_mismatch and linearity rows at tt are therefore missed with the drawn integrator, and they stand in signoff/pending. The convert bench at the other corners and the trim bench were not run with the drawn integrator. Which wiring capacitances move the zero of the integrator is not yet known. Other orders of tracks and trunks tried at tt gave zeros of -50.9 mV, -28.9 mV and -18.1 mV in the settle bench, all further from vmid than the present -10.2 mV.

Planted faults
--------------

tests/faults/integ1_layout_ci_on_cx.patch draws one Ci unit of the upper half as a unit of Cx on the vrefp side, and the reflection repeats it, so Ci has six units. ``make layout`` rebuilds it, and the faults check of ``signoff run signoff/asadel_integ1.toml`` finds it in lvs.

tests/faults/integ1_starved_at_unit.patch sizes the starving devices at one bias unit instead of twelve, in the schematic and in the device table alike, since the converter simulates the layout. The patched copy builds, passes DRC and matches in LVS. Its [[fault]] in signoff/asadel.toml aims at the settle row. On a patched copy, ``signoff sim signoff/asadel.toml settle --corner tt`` gave an error of 37.4 % and a transfer gain of 0.295, extracted layout.

Bias
====

Design
------

asadel_bias turns the reference current at iref into the gate voltages that set every current source of the converter, and places the trip point of both integrators' inverters at vmid.

The reference current flows through an nfet_01v8 diode of W = 2 um and L = 1 um, whose gate is vbn. An nfet of half that width on vbn draws 5 uA from a pfet_01v8 diode of W = 2 um and L = 1 um, whose gate is vbp. A consumer therefore gets 10 uA from each 2 um of nfet width at L = 1 um on vbn and from each 4 um of pfet width at L = 1 um on vbp. The hold's followers use vbn and vbp. The integrators' starving and feed pfets use vbp_integ, and their pull-downs take no bias line.

The pin iref and the line vbn are separate ports. An lvt pfet in its own well, with its gate on avss, joins them. It drops 70 mV to 95 mV at 10 uA and stays on at ss_cold, where an nfet with its gate on avdd does not.

Trip point servo
----------------

A replica of one inverter unit of the integrators, with its input on its output, sits at the integrators' trip point. Each of its devices has the size of its counterpart in the integrators: the lvt nfet over the bottom nfet, the standard pfet on the input, the lvt starving pfet and the feed pfet. Two res_high_po resistors of 400 kOhm each between vrefp and vrefn make a DC vmid for the servo. A five-transistor amplifier with L = 2 um inputs compares the replica's trip point with vmid and drives the node control. lvt source followers copy control, one onto vbp_replica for the replica alone and four in parallel onto vbp_integ for the integrators, so that the integrators' kicks on their line do not reach the servo. Each of the four carries the replica follower's current at its size, so all five have the same gate-source voltage. A trip point above vmid raises control and both lines, which weakens the starving pfets and turns the feed pfets off, and brings the trip point down. At 1.62 V and -40 C the feed pfets carry most of the pull-up current, and at 1.98 V and 105 C the starving pfets limit it, so the servo has range at both supply ends. It holds the trip point between +4.0 mV and +5.8 mV at the four corners (``signoff sim signoff/asadel.toml integ_offset --corner CORNER``, first integrator extracted), and the extracted first integrator starts its first transfer between +1.4 mV and +11.2 mV from vmid (``signoff sim signoff/asadel.toml settle --corner CORNER``, start_gap_mv).

A second divider of the same two resistors makes vmid_clamp, the level to which the integrators' summing-node clamps set x in auto-zero. It has a node of its own, because the clamps take a few fC from it in each auto-zero, and with the clamps on the servo's vmid the settling error at tt rose from 0.0080 % to 0.381 % (``signoff sim signoff/asadel.toml settle --corner tt``, extracted, first transfer after a reset). integ2's clamp closes as integ1's transfer starts, so vmid_clamp recovers from it during that transfer. Eighty units instead of eight took the settling at tt from 0.0461 % to 0.0347 %, and in the layout of asadel_integ1 ground runs between vmid_clamp and x. A divider of 40 kOhm resistors, with a time constant of 8 ns on eight units, settled as well but draws 12.5 uA from the references, and the converter's offset then missed its 20 mV at ff_hot (doc/failures.rst, settling inside a conversion).

Each divider draws 1.25 uA from the references. Its current only moves the gain, which the trim takes out. The servo places an operating point that auto-zero removes, so the divider's noise, filtered by its decoupling and by the servo's dominant pole on control, does not reach the conversion at first order. No .noise run of the dividers was made. res_high_po keeps its temperature coefficient in ngspice, unlike res_xhigh_po.

Decoupling
----------

Four 50 fF units decouple vbn to avss and four decouple vbp to avdd. Twenty-four set the servo's dominant pole on control and eighty hold vmid_clamp. Thirty-two hold vmid, because the DAC's kicks on a reference reach vmid through its divider, and the servo then moves the integrators' trip point with vmid through a transfer. vbp_integ has no decoupling. v1 kicks it through the feed pfets' gates in every transfer, and its four followers, each with a sink of half an nfet unit, drive it back. With them a 400 mV fall inside a conversion settled to 0.0181 % at tt, where one follower gave 0.0522 % (doc/failures.rst, settling inside a conversion).

Ports
-----

==========  =========  ============================================================
port        direction  function
==========  =========  ============================================================
avdd        supply     analog supply
avss        supply     analog ground
iref        input      reference current of 10 uA into the pin
vbn         output     gate voltage of the nfet current sources
vbp         output     gate voltage of the hold's pfet current sources
vrefp       input      upper reference, top of the vmid divider
vrefn       input      lower reference, bottom of the vmid divider
vbp_integ   output     servoed gate voltage of the integrators' pfet starving devices
vmid_clamp  output     midpoint of the references from a divider of its own, for the integrators' summing-node clamps
==========  =========  ============================================================

Devices
-------

===================  ==========================  ====================================================
device               size                        reason
===================  ==========================  ====================================================
reference diode      nfet_01v8 2/1               defines vbn for the converter
mirror               nfet_01v8 1/1               copies half the reference into the pfet diode
pfet diode           pfet_01v8 2/1               defines vbp at 5 uA, the same convention
pin device           pfet_01v8_lvt 2/0.35        joins iref to vbn at every corner
divider              2 x res_high_po_0p35, 400   vmid for the servo at 1.25 uA
clamp divider        2 x res_high_po_0p35, 400   vmid_clamp for the summing-node clamps
replica              one unit at the unit sizes  trip point of both integrators, same model bins
servo pair           nfet_01v8_lvt 4/2           keeps the tail 0.4 V above avss at ss_cold, gain
servo tail           nfet_01v8 0.5/2             1.25 uA, an eighth of a unit
followers            5 x nfet_01v8_lvt 8/0.5     four onto vbp_integ, one onto vbp_replica
follower sinks       5 x nfet_01v8 1/1           5 uA each, 20 uA on vbp_integ
===================  ==========================  ====================================================

Figures
-------

The offset deck (``signoff sim signoff/asadel.toml integ_offset --corner CORNER``) gives a bias current of 42.9 uA at tt, 37.1 uA at ss_cold, 42.3 uA at ss_hot and 48.5 uA at ff_hot, with the first integrator extracted. Its four follower sinks are sized for 5 uA each, and the bias exceeds its budget of 30 uA by 13 uA at tt, while the converter draws 169 uA there against its budget of 220 uA (``signoff sim signoff/asadel.toml convert --corner tt --samples 0``).

The table below was measured on the first servo, before the one described above, and every figure in it is from the schematic. The offset deck (``signoff sim signoff/asadel.toml integ_offset --corner CORNER --schematic``) gives the trip point of the integrators, which the replica copies, and the bias supply current, which includes the 10 uA of iref. The table was measured with the first amplifier, lvt units of 0.5/1.5 and 2/1.5.

=========  ==============  ============
corner     trip point      bias current
=========  ==============  ============
tt         -1.4 mV         27.5 uA
ss_cold    -143.4 mV       27.3 uA
ss_hot     -52.2 mV        31.0 uA
ff_hot     149.3 mV        32.8 uA
=========  ==============  ============

With the first amplifier the bias drew 27.5 uA at tt. At ss_cold the servo has the pull-ups fully on and at ff_hot it rests on the floor, so the trip point there is where the inverter alone puts it. The hold bench with this bias (``signoff sim signoff/asadel.toml hold --corner tt``) meets its rows at tt, with hold_settle 0.00051 %, hold_settle_zero 0.0013 % and hold_droop 0.067 mV.

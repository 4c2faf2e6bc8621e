Bias
====

Design
------

asadel_bias turns the reference current at iref into the gate voltages that set every current source of the converter, and places the trip point of both integrators' inverters at vmid.

The reference current flows through an nfet_01v8 diode of W = 2 um and L = 1 um, whose gate is vbn. An nfet of half that width on vbn draws 5 uA from a pfet_01v8 diode of W = 2 um and L = 1 um, whose gate is vbp. A consumer therefore gets 10 uA from each 2 um of nfet width at L = 1 um on vbn and from each 4 um of pfet width at L = 1 um on vbp. The hold's followers use vbn and vbp. The integrators' pull-ups use vbp_integ, and their pull-downs take no bias line.

The pin iref and the line vbn are separate ports. An lvt pfet in its own well, with its gate on avss, joins them. It drops 70 mV to 95 mV at 10 uA and stays on at ss_cold, where an nfet with its gate on avdd does not.

Trip point servo
----------------

A replica of one inverter unit of the integrators, with its input on its output, sits at the integrators' trip point. It has the unit's lvt nfet over the unit's share of the bottom nfet, both on the input, the unit's lvt pfet, and two bias units of starving pfet on vbp_integ. Two res_high_po resistors of 400 kOhm each between vrefp and vrefn make a DC vmid, the one vmid node of the macro. A five-transistor amplifier compares the replica's trip point with vmid and drives the node control. An nfet on control adds current to an nfet of half a unit on vbn, and both draw it from a pfet diode of a quarter unit whose gate is vbp_integ. A trip point above vmid lowers control, which weakens every integrator pull-up and brings the trip point down.

The half-unit floor keeps the pull-ups at twice the vbp convention at the least. With a weaker pull-up the starving pfet becomes a current source, and v1 then missed the settle row at ff_hot (settle, ff_hot, 0.16 % with a floor of a quarter unit against 0.012 % with half a unit, schematic). At 1.98 V the servo therefore rests on the floor and the trip point lies above vmid, 149 mV at ff_hot with the first amplifier. At 1.62 V and -40 C the pull-ups cannot reach vmid even fully on, and the servo rests at its other end, with the trip point 124 mV below vmid at tt and 143 mV below at ss_cold (figures below and in integrators.rst).

The divider draws 1.25 uA from the references. Its current only moves the gain, which the trim takes out. The servo places an operating point that auto-zero removes, so the divider's noise, filtered by 0.1 pF and by the servo's dominant pole on control, does not reach the conversion at first order. No .noise run of the divider was made. res_high_po keeps its temperature coefficient in ngspice, unlike res_xhigh_po, and the operating points below show vmid at 0.900 V.

Decoupling
----------

Four 50 fF units decouple vbn to avss, four decouple vbp and four vbp_integ to avdd, four set the servo's dominant pole on control and two filter vmid.

Ports
-----

=========  =========  ============================================================
port       direction  function
=========  =========  ============================================================
avdd       supply     analog supply
avss       supply     analog ground
iref       input      reference current of 10 uA into the pin
vbn        output     gate voltage of the nfet current sources
vbp        output     gate voltage of the hold's pfet current sources
vrefp      input      upper reference, top of the vmid divider
vrefn      input      lower reference, bottom of the vmid divider
vbp_integ  output     servoed gate voltage of the integrators' pfet starving devices
vmid_clamp output     midpoint of the references from a divider of its own, for the integrators' summing-node clamps
=========  =========  ============================================================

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
replica              one unit, bottom share      trip point of both integrators
servo pair           nfet_01v8_lvt 2/1           keeps the tail 0.4 V above avss at ss_cold
servo tail           nfet_01v8 0.5/1             2.5 uA, keeps the bias within 30 uA
control, floor       nfet_01v8 0.5/1, 1/1        servo current and the least pull-up strength
integrator diode     pfet_01v8 1/1               defines vbp_integ
===================  ==========================  ====================================================

Figures
-------

Every figure below is from the schematic. The offset deck (``signoff sim signoff/asadel.toml integ_offset --corner CORNER --schematic``) gives the trip point of the integrators, which the replica copies, and the bias supply current, which includes the 10 uA of iref. The table was measured with the first amplifier, lvt units of 0.5/1.5 and 2/1.5.

=========  ==============  ============
corner     trip point      bias current
=========  ==============  ============
tt         -1.4 mV         27.5 uA
ss_cold    -143.4 mV       27.3 uA
ss_hot     -52.2 mV        31.0 uA
ff_hot     149.3 mV        32.8 uA
=========  ==============  ============

With the present amplifier the offset deck gives a trip point of +36.7 mV and a bias current of 27.2 uA at tt, against the budget of 30 uA. The settle deck reads v1 after a reset, 1 ns before the first transfer, which puts the trip point at +33.6 mV at tt, -91.7 mV at ss_cold, -48.0 mV at ss_hot and +176.6 mV at ff_hot (``signoff sim signoff/asadel.toml settle --corner CORNER --schematic``). The trip point now lies 37 mV above vmid at tt, where the first amplifier had it within 2 mV, for a reason not yet known.

With the first amplifier the bias drew 27.5 uA at tt. At ss_cold the servo has the pull-ups fully on and at ff_hot it rests on the floor, so the trip point there is where the inverter alone puts it. The hold bench with this bias (``signoff sim signoff/asadel.toml hold --corner tt``) meets its rows at tt, with hold_settle 0.00051 %, hold_settle_zero 0.0013 % and hold_droop 0.067 mV.

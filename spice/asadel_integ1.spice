.subckt asadel_integ1 avdd avss vin res res0 vrefp vrefn v1 vbp vmid dac_p dac_n
+ az1 az1b rs1 rs1b tr1 tr1b in1 in1b md1 md1b r01 r01b

* inverter of six units of the replica in asadel_bias
* each unit is an lvt nfet and an lvt pfet on g, and the six nfets stand on one standard nfet, also on g
* the two nfets form a self-cascode, which widens the 35 dB window toward both rails
xmn1 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the replica's xreplica_n, one of six, W/L six times its share of the bottom device, so it holds sn low and raises the output resistance
xmn2 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn3 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn4 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn5 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn6 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmp1 v1 g sp avdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the replica's xreplica_p, one of six, half again the first width, which lifts the trip point at ss_hot, where the servo has the pull-ups fully on
xmp2 v1 g sp avdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmp1
xmp3 v1 g sp avdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmp1
xmp4 v1 g sp avdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmp1
xmp5 v1 g sp avdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmp1
xmp6 v1 g sp avdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmp1
* bottom of the nfet self-cascode and the starving pfet
xsn sn g avss avss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bottom of the self-cascode, 0.5/1 a unit as the replica's xreplica_sn, standard threshold for a lower window edge at the hot corners
xsp sp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ twelve pfet units on the servoed vbp, six times the replica's, in triode at the quiescent current

* integrating capacitor Ci, 8 units, top plate on the switched side
xci1 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 0.4 pF, kT/C budget of the plan
xci2 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci3 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci4 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci5 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci6 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci7 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci8 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* offset capacitor Cx equal to Ci, halves against vrefp and vrefn
* equal Cx and Ci cancel the leak from finite gain, leaving a small gain error
xcxp1 g cxp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cx equal to Ci cancels the leak from finite gain to first order
xcxp2 g cxp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp3 g cxp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp4 g cxp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn1 g cxn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ the half on vrefn
xcxn2 g cxn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn3 g cxn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn4 g cxn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* input and DAC capacitor Cs1, 4 units in halves
xcsp1 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 0.2 pF in all, half of Ci for a1 = 0.5
xcsp2 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn1 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ the half on vrefn
xcsn2 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* residue capacitor Cr equal to Cs1
xcrp1 trp br sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cr equal to Cs1, so Gr is the follower's gain
xcrp2 trp br sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn1 trn br sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ the half on vrefn
xcrn2 trn br sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* auto-zero: Ci across the inverter, top plates on vrefp and vrefn
* ci meets g near vmid, where standard gates barely conduct at ss_cold, so that one is an lvt gate
xa1n ci az1 g avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum lvt, the auto-zero only moves the offset through it
xa1p ci az1b g avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum lvt length, twice the nfet width
xa2p cxp az1b vrefp avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as its nfet partner on vrefn, whose channel charge it cancels
xa3n cxn az1 vrefn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 1.2 V of overdrive at vrefn
xa4p tsp az1b vrefp avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as its nfet partner on vrefn, whose channel charge it cancels
xa5n tsn az1 vrefn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 1.2 V of overdrive at vrefn
xa6p trp az1b vrefp avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as its nfet partner on vrefn, whose channel charge it cancels
xa7n trn az1 vrefn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 1.2 V of overdrive at vrefn

* reset: inverter input on its output, which empties Ci
xr1n g rs1 v1 avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum lvt, g and v1 sit at the trip point, six clocks to settle
xr1p g rs1b v1 avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum lvt length, twice the nfet width

* transfer: every top plate on the summing node, which sits near vmid
* lvt gates give about 31 kOhm at ss_cold, so Ci charges in a few ns of the 59 ns phase
xt1n ci tr1 x avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum lvt, in the loop of the integrator
xt1p ci tr1b x avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum lvt length, twice the nfet width
xt2n cxp tr1 x avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, so that its dummy is a minimum device
xt2p cxp tr1b x avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xt1p
xt3n cxn tr1 x avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, so that its dummy is a minimum device
xt3p cxn tr1b x avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xt1p
xt4n tsp tr1 x avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, so that its dummy is a minimum device
xt4p tsp tr1b x avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xt1p
xt5n tsn tr1 x avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, so that its dummy is a minimum device
xt5p tsn tr1b x avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xt1p
xt6n trp tr1 x avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, so that its dummy is a minimum device
xt6p trp tr1b x avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xt1p
xt7n trn tr1 x avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, so that its dummy is a minimum device
xt7p trn tr1b x avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xt1p

* summing node clamp
* outside the transfer x floats, and the switches' charge and the plates' couplings moved it by about 55 mV,
* which the next transfer took from Ci, so auto-zero sets x to vmid
xz1n x az1 vmid avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum lvt, x sits near vmid
xz1p x az1b vmid avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum lvt length, twice the nfet width

* Cs1 bottom plates: vin in step 1, vrefp and vrefn halves in step 2
* vin crosses mid-rail, so the input gates are lvt, sized for 0.1 % settling of 0.1 pF through the 1 kOhm source
xi1n bsp in1 vin avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, about 15 kOhm with the pfet at ss_cold
xi1p bsp in1b vin avdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet width at minimum lvt length
xi2n bsn in1 vin avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xi1n
xi2p bsn in1b vin avdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as xi1p
xm1n bsp md1 vrefp avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the DAC switches, at the references
xm1p bsp md1b vrefp avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as the DAC switches
xm2n bsn md1 vrefn avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the DAC switches
xm2p bsn md1b vrefn avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as the DAC switches

* DAC: both halves to the reference the decision latch selects
xdgp tr1 dac_p dpn avdd avss asadel_integ1_nand $ gates the DAC with the transfer
xdgn tr1 dac_n dnn avdd avss asadel_integ1_nand $ as xdgp
xdip dpn dp avdd avss asadel_integ1_inv $ true line of the vrefp switches
xdin dnn dn avdd avss asadel_integ1_inv $ true line of the vrefn switches
xd1n bsp dp vrefp avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, 0.1 pF settles in a few ns at 1.2 V overdrive
xd1p bsp dpn vrefp avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet width, carries vrefp
xd2n bsn dp vrefp avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xd1n
xd2p bsn dpn vrefp avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as xd1p
xd3n bsp dn vrefn avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xd1n, carries vrefn
xd3p bsp dnn vrefn avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as xd1p
xd4n bsn dn vrefn avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xd3n
xd4p bsn dnn vrefn avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as xd1p
* Cr bottom plate: res on phase 1, res0 on phase 2, floating in step 1
* lvt gates, because res0 sits near 1.1 V where standard gates barely conduct at ss_cold
xc1n br md1 res avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ res sits near 1.1 V, where standard gates barely conduct at ss_cold
xc1p br md1b res avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet width
xc2n br r01 res0 avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xc1n, for res0
xc2p br r01b res0 avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xc1p
* dummies on the plate side of each plate switch, on while it is off
* each takes half its switch's channel charge from the plate while auto-zero resets the plate and returns it once
* the plate has joined the summing node, which cancels the half that the switch leaves on the plate as it opens
xd_cxp_n cxp az1 cxp avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's nfet
xd_cxp_p cxp az1b cxp avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's pfet
xd_cxn_n cxn az1 cxn avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's nfet
xd_cxn_p cxn az1b cxn avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's pfet
xd_tsp_n tsp az1 tsp avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's nfet
xd_tsp_p tsp az1b tsp avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's pfet
xd_tsn_n tsn az1 tsn avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's nfet
xd_tsn_p tsn az1b tsn avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's pfet
xd_trp_n trp az1 trp avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's nfet
xd_trp_p trp az1b trp avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's pfet
xd_trn_n trn az1 trn avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's nfet
xd_trn_p trn az1b trn avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's pfet

.subckt asadel_integ1_nand a b y avdd avss
xna y a mid avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.18 pd=3.1 ps=1.55 $ three times minimum, with xnb as one 0.63 um device against the line's wiring
xnb mid b avss avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 as=0.37 pd=1.55 ps=3.1 $ in series with xna
xpa y a avdd avdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ turns the vrefp or vrefn pfets off as tr1 falls, about 90 fF of line and gates
xpb y b avdd avdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as xpa
.ends asadel_integ1_nand

.subckt asadel_integ1_inv a y avdd avss
xn y a avss avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ turns the DAC nfets off within a few hundred ps through about 65 fF of line
xp y a avdd avdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ twice the nfet width for equal edges
.ends asadel_integ1_inv
.ends asadel_integ1

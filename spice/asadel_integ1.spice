.subckt asadel_integ1 avdd avss vin res res0 vrefp vrefn v1 vbp vmid dac_p dac_n
+ az1 az1b rs1 rs1b tr1 tr1b in1 in1b md1 md1b r01 r01b

* inverter of twelve units of the replica in asadel_bias
* each unit has an lvt nfet over a standard nfet, both on g, and a standard pfet on g under a starving lvt pfet on vbp
* a standard pfet on vbp feeds v1 directly, which lets the servo lift the trip point where the pull-ups are weak
xmn1 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the replica's xreplica_n, one of twelve, wide lvt over the bottom device, holds sn low and raises the output resistance
xmn2 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn3 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn4 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn5 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn6 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn7 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn8 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn9 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn10 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn11 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn12 v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xsn1 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the replica's xreplica_sn, one of twelve, standard threshold, draws 3.6 uA to 6 uA at vmid over the corners, and twelve units give 260 uS at ss_hot, the lowest gm
xsn2 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xsn3 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xsn4 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xsn5 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xsn6 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xsn7 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xsn8 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xsn9 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xsn10 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xsn11 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xsn12 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xmp1 v1 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the replica's xreplica_p, one of twelve, standard threshold, which puts the window's upper end about one pfet threshold above vmid, nearly off at 1.62 V where the feed pfets carry the current
xmp2 v1 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xmp3 v1 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xmp4 v1 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xmp5 v1 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xmp6 v1 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xmp7 v1 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xmp8 v1 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xmp9 v1 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xmp10 v1 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xmp11 v1 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xmp12 v1 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xsp1 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the replica's xreplica_sp, one of twelve, lvt so that it stays in triode as the servo weakens the pull-ups at 1.98 V, and small for a light vbp line
xsp2 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsp3 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsp4 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsp5 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsp6 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsp7 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsp8 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsp9 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsp10 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsp11 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsp12 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xfeed1 v1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ the replica's xreplica_feed, one of twelve, standard threshold, off at 1.98 V and 105 C and carrying most of the pull-up current at 1.62 V and -40 C, L = 1.5 for output resistance with a light vbp line
xfeed2 v1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1
xfeed3 v1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1
xfeed4 v1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1
xfeed5 v1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1
xfeed6 v1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1
xfeed7 v1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1
xfeed8 v1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1
xfeed9 v1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1
xfeed10 v1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1
xfeed11 v1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1
xfeed12 v1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1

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
* outside the transfer x floats and moved by about 55 mV between transfers,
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

.subckt asadel_integ2 avdd avss v1 vrefp vrefn v2 vbp vmid
+ az2 az2b rs2 rs2b tr2 tr2b sm2 sm2b p1 p1b

* inverter of six units of the replica in asadel_bias, half of integ1's for half its capacitors
xmn1 v2 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the replica's xreplica_n, one of six, as integ1's
xmn2 v2 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn3 v2 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn4 v2 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn5 v2 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xmn6 v2 g sn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmn1
xsn1 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the replica's xreplica_sn, one of six, as integ1's
xsn2 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xsn3 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xsn4 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xsn5 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xsn6 sn g avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xsn1
xmp1 v2 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the replica's xreplica_p, one of six, as integ1's
xmp2 v2 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xmp3 v2 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xmp4 v2 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xmp5 v2 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xmp6 v2 g sp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1
xsp1 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the replica's xreplica_sp, one of six, as integ1's
xsp2 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsp3 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsp4 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsp5 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsp6 sp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xfeed1 v2 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ the replica's xreplica_feed, one of six, as integ1's
xfeed2 v2 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1
xfeed3 v2 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1
xfeed4 v2 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1
xfeed5 v2 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1
xfeed6 v2 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as xfeed1

* integrating capacitor Ci, 4 units
xci1 ci v2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 0.2 pF, errors of integ2 only reach the residue
xci2 ci v2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci3 ci v2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci4 ci v2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* offset capacitor Cx equal to Ci, halves against vrefp and vrefn
xcxp1 g cxp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cx equal to Ci cancels the leak from finite gain to first order
xcxp2 g cxp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn1 g cxn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ the half on vrefn
xcxn2 g cxn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* sampling capacitor Cs2, 2 units in halves
xcsp tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 0.1 pF in all, half of Ci for a2 = 0.5
xcsn tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ the half on vrefn

* auto-zero, during phase 2
xa1n ci az2 g avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum lvt, ci meets g near vmid
xa1p ci az2b g avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum lvt length, twice the nfet width
xa2p cxp az2b vrefp avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as its nfet partner on vrefn, whose channel charge it cancels
xa3n cxn az2 vrefn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 1.2 V of overdrive at vrefn
xa4p tsp az2b vrefp avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as its nfet partner on vrefn, whose channel charge it cancels
xa5n tsn az2 vrefn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 1.2 V of overdrive at vrefn

* reset: inverter input on its output
xr1n g rs2 v2 avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum lvt, six clocks to settle
xr1p g rs2b v2 avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum lvt length, twice the nfet width

* transfer, during phase 1, every top plate on the summing node near vmid
xt1n ci tr2 x avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum lvt, half the capacitance of integ1 on the same gates
xt1p ci tr2b x avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum lvt length, twice the nfet width
xt2n cxp tr2 x avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, so that its dummy is a minimum device
xt2p cxp tr2b x avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xt1p
xt3n cxn tr2 x avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, so that its dummy is a minimum device
xt3p cxn tr2b x avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xt1p
xt4n tsp tr2 x avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, so that its dummy is a minimum device
xt4p tsp tr2b x avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xt1p
xt5n tsn tr2 x avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, so that its dummy is a minimum device
xt5p tsn tr2b x avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xt1p

* summing node clamp, as in integ1
xz1n x az2 vmid avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum lvt, x sits near vmid
xz1p x az2b vmid avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum lvt length, twice the nfet width

* Cs2 bottom plates: v1 while integ1 transfers, vmid halves on phase 1
* a stage without a sample on phase 2 transfers nothing, which makes the first cycle a clean zero
xs1n bsp sm2 v1 avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lvt, v1 swings about vmid, and 0.05 pF settles through it in a few ns at ss_cold
xs1p bsp sm2b v1 avdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet width at minimum lvt length
xs2n bsn sm2 v1 avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xs1n
xs2p bsn sm2b v1 avdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as xs1p
xh1n bsp p1 vrefp avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ at vrefp, the pfet carries it
xh1p bsp p1b vrefp avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 1.4 V of overdrive
xh2n bsn p1 vrefn avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 1.2 V of overdrive at vrefn
xh2p bsn p1b vrefn avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ at vrefn, the nfet carries it

* dummies on the plate side of each plate switch, on while it is off
* each takes half its switch's channel charge from the plate while auto-zero resets the plate and returns it once
* the plate has joined the summing node, which cancels the half that the switch leaves on the plate as it opens
xd_cxp_n cxp az2 cxp avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's nfet
xd_cxp_p cxp az2b cxp avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's pfet
xd_cxn_n cxn az2 cxn avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's nfet
xd_cxn_p cxn az2b cxn avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's pfet
xd_tsp_n tsp az2 tsp avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's nfet
xd_tsp_p tsp az2b tsp avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's pfet
xd_tsn_n tsn az2 tsn avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's nfet
xd_tsn_p tsn az2b tsn avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the switch's pfet

* summing node dummies, on while the transfer is off
* nfets only, because tr2b leads tr2 at both edges and the transfer pfets share their charge with every plate
* they take up the charge that the transfer nfets leave on x as they open and return it as the transfer closes, which the clamp would otherwise discard
xd_x_n1 x tr2b x avss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ one of three, together half the 3.78 um of transfer nfets
xd_x_n2 x tr2b x avss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ as xd_x_n1
xd_x_n3 x tr2b x avss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ as xd_x_n1

* wire estimates
cw_g g avss 8f
cw_x x avss 10f
cw_v2 v2 avss 30f
cw_bsp bsp avss 5f
cw_bsn bsn avss 5f
.ends asadel_integ2

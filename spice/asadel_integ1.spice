.subckt asadel_integ1 avdd avss vin res res0 vrefp vrefn v1 vbn vbp dac_p dac_n
+ az1 az1b rs1 rs1b tr1 tr1b in1 in1b md1 md1b r01 r01b

* current-starved lvt inverter
* the starving devices sit in triode at the quiescent 28 uA and limit the current in a transfer
* to 80 uA, so the sources are not degenerated and the gm of both devices counts
xmn v1 g sn avss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp v1 g sp avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* eight bias units on each side
xsn sn vbn avss avss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsp sp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* integrating capacitor Ci, 8 units, top plate on the switched side
xci1 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci3 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci4 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci5 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci6 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci7 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci8 ci v1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* offset capacitor Cx equal to Ci, halves against vrefp and vrefn
* equal Cx and Ci cancel the leak from finite gain, leaving a small gain error
xcxp1 g cxp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp2 g cxp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp3 g cxp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp4 g cxp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn1 g cxn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn2 g cxn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn3 g cxn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn4 g cxn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* input and DAC capacitor Cs1, 4 units in halves
xcsp1 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp2 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn1 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn2 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* residue capacitor Cr equal to Cs1
xcrp1 trp br sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp2 trp br sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn1 trn br sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn2 trn br sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* auto-zero: Ci across the inverter, top plates on vrefp and vrefn
* the summing node x only carries switch junctions, so small switches suffice
xa1n ci az1 g avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa1p ci az1b g avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa2n cxp az1 vrefp avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa2p cxp az1b vrefp avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa3n cxn az1 vrefn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa3p cxn az1b vrefn avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa4n tsp az1 vrefp avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa4p tsp az1b vrefp avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa5n tsn az1 vrefn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa5p tsn az1b vrefn avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa6n trp az1 vrefp avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa6p trp az1b vrefp avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa7n trn az1 vrefn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa7p trn az1b vrefn avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reset: inverter input on its output, which empties Ci
xr1n g rs1 v1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xr1p g rs1b v1 avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* transfer: every top plate on the summing node
xt1n ci tr1 x avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1p ci tr1b x avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt2n cxp tr1 x avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2p cxp tr1b x avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt3n cxn tr1 x avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3p cxn tr1b x avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt4n tsp tr1 x avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt4p tsp tr1b x avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt5n tsn tr1 x avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt5p tsn tr1b x avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt6n trp tr1 x avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt6p trp tr1b x avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt7n trn tr1 x avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt7p trn tr1b x avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Cs1 bottom plates: vin in step 1, vrefp and vrefn halves in step 2
* sized for 0.1 % settling of 0.1 pF through 1 kOhm of source in well under a phase
xi1n bsp in1 vin avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1p bsp in1b vin avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xi2n bsn in1 vin avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2p bsn in1b vin avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm1n bsp md1 vrefp avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm1p bsp md1b vrefp avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm2n bsn md1 vrefn avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm2p bsn md1b vrefn avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* DAC: both halves to the reference the decision latch selects
xdgp tr1 dac_p dpn avdd avss asadel_integ1_nand
xdgn tr1 dac_n dnn avdd avss asadel_integ1_nand
xdip dpn dp avdd avss asadel_integ1_inv
xdin dnn dn avdd avss asadel_integ1_inv
xd1n bsp dp vrefp avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1p bsp dpn vrefp avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd2n bsn dp vrefp avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2p bsn dpn vrefp avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd3n bsp dn vrefn avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd3p bsp dnn vrefn avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd4n bsn dn vrefn avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd4p bsn dnn vrefn avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Cr bottom plate: res on phase 1, res0 on phase 2, floating in step 1
* lvt gates, because res0 sits near 1.1 V where standard gates barely conduct at ss_cold
xc1n br md1 res avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1p br md1b res avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2n br r01 res0 avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2p br r01b res0 avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.subckt asadel_integ1_nand a b y avdd avss
xna y a mid avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
xnb mid b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
xpa y a avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb y b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends asadel_integ1_nand

.subckt asadel_integ1_inv a y avdd avss
xn y a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp y a avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends asadel_integ1_inv
.ends asadel_integ1

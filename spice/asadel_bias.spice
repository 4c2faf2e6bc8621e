.subckt asadel_bias avdd avss iref vbn vbp vrefp vrefn vbp_integ vmid_clamp

* reference
xpin vbn avss iref iref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ joins the pin to vbn, an lvt pfet in its own well stays on at ss_cold
xreference vbn vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA per 2 um at l = 1, the convention for vbn

* pfet diode
xmirror vbp vbn avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the reference, 5 uA, leaves room for the servo within 30 uA
xdiode vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA in 2 um keeps the convention of 10 uA per 4 um at l = 1

* vmid for the servo
xdivider_p vrefp vmid avss sky130_fd_pr__res_high_po_0p35 l=400 $ 400 kOhm, 1.25 uA from the references moves vrefp by 0.13 mV through its 100 Ohm
xdivider_n vmid vrefn avss sky130_fd_pr__res_high_po_0p35 l=400 $ matches xdivider_p, so vmid is the midpoint whatever the sheet resistance
xdecouple_m1 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 32 units, because the servo carries what the DAC's kicks on the references leave on vmid into the trip point through a transfer
xdecouple_m2 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m3 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m4 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m5 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m6 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m7 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m8 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m9 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m10 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m11 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m12 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m13 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m14 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m15 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m16 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m17 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m18 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m19 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m20 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m21 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m22 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m23 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m24 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m25 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m26 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m27 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m28 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m29 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m30 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m31 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_m32 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* vmid for the summing-node clamps
* a divider of its own, because the few fC that each auto-zero takes from it raised the settling error when they fell on the servo's vmid
xclamp_p vrefp vmid_clamp avss sky130_fd_pr__res_high_po_0p35 l=400 $ as xdivider_p
xclamp_n vmid_clamp vrefn avss sky130_fd_pr__res_high_po_0p35 l=400 $ as xdivider_n
xdecouple_k1 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 80 units, because integ2's clamp charge lands as integ1's transfer starts and its recovery reached v1 within the transfer
xdecouple_k2 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k3 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k4 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k5 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k6 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k7 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k8 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k9 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k10 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k11 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k12 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k13 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k14 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k15 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k16 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k17 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k18 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k19 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k20 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k21 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k22 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k23 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k24 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k25 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k26 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k27 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k28 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k29 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k30 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k31 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k32 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k33 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k34 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k35 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k36 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k37 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k38 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k39 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k40 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k41 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k42 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k43 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k44 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k45 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k46 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k47 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k48 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k49 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k50 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k51 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k52 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k53 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k54 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k55 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k56 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k57 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k58 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k59 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k60 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k61 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k62 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k63 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k64 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k65 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k66 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k67 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k68 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k69 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k70 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k71 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k72 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k73 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k74 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k75 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k76 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k77 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k78 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k79 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k80 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* replica of the integrators' inverters
* one unit of the twelve in integ1 and six in integ2, input on output, so trip is their trip point
* each device has the size of its counterpart in the integrators, which keeps them in the same model bin
xreplica_n trip trip rsn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the unit's lvt nfet, top of the self-cascode
xreplica_sn rsn trip avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the unit's bottom nfet
xreplica_p trip trip rsp avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the unit's pfet on the input
xreplica_sp rsp vbp_replica avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the unit's starving pfet
xreplica_feed trip vbp_replica avdd avdd sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ the unit's feed pfet

* servo of the replica's trip point onto vmid
* a trip point above vmid raises control and vbp_integ, which weakens the starving pfets and turns the feed pfets off
* at 1.62 V and -40 C the feed pfets carry most of the pull-up current, and at 1.98 V and 105 C the starving pfets limit it
xservo_tail tail vbn avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ an eighth of a unit, 1.25 uA
xservo_plus load trip tail avss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the tail 0.4 V above avss at ss_cold, L = 2 for gain, which brings the servo's own offset below 10 mV
xservo_minus control vmid tail avss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xservo_plus
xservo_diode load load avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.25 uA at a moderate overdrive, leaves the pair 0.3 V of drain at ss_cold
xservo_load control load avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xservo_diode
xdecouple_c1 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 24 units, the servo's dominant pole, 64 deg of margin or more against the pole of vbp_integ
xdecouple_c2 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c3 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c4 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c5 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c6 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c7 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c8 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c9 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c10 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c11 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c12 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c13 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c14 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c15 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c16 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c17 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c18 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c19 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c20 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c21 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c22 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c23 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c24 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* followers onto the replica's and the integrators' gate lines
* the replica has its own line, so that the integrators' kicks on vbp_integ do not reach the servo
xfollower_replica avdd control vbp_replica avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a copy of each xfollower at its current, for the same gate-source voltage
xfollower_replica_sink vbp_replica vbn avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a copy of each xfollower_sink
* v1 kicks vbp_integ through the feed pfets in every transfer, so its follower is four copies of the replica's,
* which took a fall inside a conversion from 0.0522 % to 0.0181 % at tt
xfollower1 avdd control vbp_integ avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, so that control stays 0.25 V below avdd when vbp_integ reaches 0.9 V at ff_hot
xfollower2 avdd control vbp_integ avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xfollower1
xfollower3 avdd control vbp_integ avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xfollower1
xfollower4 avdd control vbp_integ avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xfollower1
xfollower_sink1 vbp_integ vbn avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half an nfet unit, 5 uA, the replica follower's current density
xfollower_sink2 vbp_integ vbn avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xfollower_sink1
xfollower_sink3 vbp_integ vbn avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xfollower_sink1
xfollower_sink4 vbp_integ vbn avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xfollower_sink1

* decoupling
xdecouple_n1 vbn avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ four units, 0.2 pF against switching kicks
xdecouple_n2 vbn avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_n3 vbn avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_n4 vbn avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_p1 vbp avdd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ four units to avdd, vbp moves with the supply
xdecouple_p2 vbp avdd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_p3 vbp avdd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_p4 vbp avdd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* wire estimates
cwire_iref iref avss 3f
cwire_vbn vbn avss 5f
cwire_vbp vbp avss 5f
cwire_vbp_integ vbp_integ avss 5f
cwire_vmid vmid avss 3f
cwire_vmid_clamp vmid_clamp avss 3f
.ends asadel_bias

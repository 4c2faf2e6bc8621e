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
xdecouple_m1 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ two units with the 200 kOhm of the divider filter its noise above 8 MHz
xdecouple_m2 vmid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* vmid for the summing-node clamps
* a divider of its own, because the few fC that each auto-zero takes moved the servo's vmid, and with it the pull-ups within the transfer
xclamp_p vrefp vmid_clamp avss sky130_fd_pr__res_high_po_0p35 l=400 $ as xdivider_p
xclamp_n vmid_clamp vrefn avss sky130_fd_pr__res_high_po_0p35 l=400 $ as xdivider_n
xdecouple_k1 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ eight units, so that a cycle's clamp charge moves it by a few mV, alike in every cycle
xdecouple_k2 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k3 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k4 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k5 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k6 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k7 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_k8 vmid_clamp avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* replica of the integrators' inverters
* one unit of the six in integ1 and three in integ2 with its share of their bottom nfet, input on output,
* so trip is their trip point
xreplica_n trip trip rsn avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the unit's lvt nfet, top of the self-cascode
xreplica_p trip trip rsp avdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the unit pfet of both integrators
xreplica_sn rsn trip avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the unit's share of the bottom device, integ1's over six
xreplica_sp rsp vbp_integ avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two pfet units, integ1's twelve over six

* servo of the replica's trip point onto vmid
* the nfet starving gates stay on vbn and the pfet ones follow the servo
* at 1.62 V and -40 C even fully on pull-ups leave the trip point below vmid, and the servo then rests at its limit
xservo_tail tail vbn avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ a quarter unit, 2.5 uA keeps the bias within its 30 uA
xservo_plus load vmid tail avss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the tail 0.4 V above avss at ss_cold with the inputs at 0.9 V
xservo_minus control trip tail avss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xservo_plus
xservo_diode load load avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.25 uA at a moderate overdrive, leaves the pair 0.3 V of drain at ss_cold
xservo_load control load avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xservo_diode
xdecouple_c1 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ four units, the servo's dominant pole
xdecouple_c2 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c3 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_c4 control avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* pfet diode of the integrators
* a trip point above vmid lowers control, and less current here weakens every integrator pull-up
* the floor keeps the pull-ups strong enough for v1 to settle at ff_hot, where the trip point then rests near 40 mV above vmid
xcontrol vbp_integ control avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ a quarter nfet unit, adds up to about 10 uA to the floor at ss_cold
xfloor vbp_integ vbn avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half an nfet unit, 5 uA, twice the vbp convention at the least
xdiode_integ vbp_integ vbp_integ avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter pfet unit, so 2.5 uA here is the vbp convention
xdecouple_i1 vbp_integ avdd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ four units to avdd against the integrators' kicks
xdecouple_i2 vbp_integ avdd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_i3 vbp_integ avdd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdecouple_i4 vbp_integ avdd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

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

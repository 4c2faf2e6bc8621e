.subckt asadel_hold avdd avss v2 vrefp vrefn res res0 vbn vbp hd hdb hde hdeb

* late hold phase
* the clock generator raises hdb a gate delay before hd falls, so the switches that close for the hold take a local inversion of hd, which rises only after the top-plate gates are off
xlate_n held_late hd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives about 10 fF
xlate_p held_late hd avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlate_b_n held_late_b held_late avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlate_b_p held_late_b held_late avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* residue sampling
* each pfet gate is two lvt pfets in series whose middle rests on vrefn in the hold, because a single one with its gate
* on avdd leaks v2 onto the plate at 1.62 V and 105 C
xresidue_n1 v2 hd held avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum lvt, at most 46 kOhm with the pfet pair at ss_cold
xresidue_outer1 v2 hdb residue_guard avdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ with the inner pfet in series it conducts as one lvt pfet of 0.84/0.35
xresidue_inner1 residue_guard hdb held avdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ half the outer width, because its channel charge on the plate raises g, by 1.5 % at tt at this width
xresidue_n2 v2 hd held avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one set per half, as on the zero side
xresidue_outer2 v2 hdb residue_guard avdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.731 as=0.731 pd=5.62 ps=5.62
xresidue_inner2 residue_guard hdb held avdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
xresidue_guard residue_guard held_late vrefn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, takes the leak of the outer pfets to vrefn
xresidue_join held held_late held avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy of the zero join, takes the same channel charge

* residue capacitor
xheld_shift1 held residue_shift sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ three of six units move 1 V and lower the held level by about 0.49 V
xheld_shift2 held residue_shift sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xheld_shift3 held residue_shift sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xheld_fixed1 held residue_fixed sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xheld_fixed2 held residue_fixed sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xheld_fixed3 held residue_fixed sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* residue bottom plates
xresidue_fixed_sample residue_fixed hdeb vrefp avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens on hdeb, the first edge of the hold
xresidue_fixed_hold residue_fixed held_late_b vrefp avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresidue_shift_sample residue_shift hdeb vrefp avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles the plate early in the sample, the long hold switch limits the overlap current
xresidue_shift_hold residue_shift held_late vrefn avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, moves the plate by 1 V within 20 ns

* residue follower gate
* the gate rests on vrefn while the capacitor samples and joins it for the hold, because a follower that clips at high v2 would otherwise carry a signal-dependent gate charge into the hold
xresidue_rest residue_gate hd vrefn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, opens at a fixed 0.4 V
xresidue_connect_n held held_late residue_gate avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum pair, carries no current in the hold
xresidue_connect_p held held_late_b residue_gate avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* zero sampling
xzero_high_n vrefp hd zero_high avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same set as each residue half
xzero_high_outer vrefp hdb zero_high_guard avdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.731 as=0.731 pd=5.62 ps=5.62
xzero_high_inner zero_high_guard hdb zero_high avdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
xzero_high_guard zero_high_guard held_late vrefn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum as on the residue side, the outer gate sits only 0.22 V above vrefp at 1.62 V
xzero_low_n vrefn hd zero avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzero_low_outer vrefn hdb zero_low_guard avdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.731 as=0.731 pd=5.62 ps=5.62
xzero_low_inner zero_low_guard hdb zero avdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
xzero_low_guard zero_low_guard held_late vrefn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzero_join zero_high held_late zero avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, both halves are near the held zero when it closes

* zero capacitor
xzero_high1 zero_high zero_shift sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ vrefp half on the moving plate holds no charge
xzero_high2 zero_high zero_shift sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xzero_high3 zero_high zero_shift sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xzero_low1 zero zero_fixed sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xzero_low2 zero zero_fixed sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xzero_low3 zero zero_fixed sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* zero bottom plates
xzero_fixed_sample zero_fixed hdeb vrefp avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzero_fixed_hold zero_fixed held_late_b vrefp avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzero_shift_sample zero_shift hdeb vrefp avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzero_shift_hold zero_shift held_late vrefn avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* zero follower gate
xzero_rest zero_gate hd vrefn avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as on the residue side
xzero_connect_n zero held_late zero_gate avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzero_connect_p zero held_late_b zero_gate avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* followers
xfollow_res avss residue_gate res res sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.9 as=13.9 pd=96.6 ps=96.6 $ long lvt in its own well, gain 0.98 at every corner
xsource_res res vbp avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ about 11 uA from vbp, with a sharper knee than l = 1
xfollow_zero avss zero_gate res0 res0 sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.9 as=13.9 pd=96.6 ps=96.6 $ matches the residue follower
xsource_zero res0 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.6 ps=24.6

* wire estimates
cwire_held_late held_late avss 2f
cwire_held_late_b held_late_b avss 2f
cwire_held held avss 4f
cwire_residue_guard residue_guard avss 2f
cwire_residue_gate residue_gate avss 3f
cwire_residue_fixed residue_fixed avss 4f
cwire_residue_shift residue_shift avss 6f
cwire_zero zero avss 2f
cwire_zero_high zero_high avss 2f
cwire_zero_high_guard zero_high_guard avss 2f
cwire_zero_low_guard zero_low_guard avss 2f
cwire_zero_gate zero_gate avss 3f
cwire_zero_fixed zero_fixed avss 4f
cwire_zero_shift zero_shift avss 6f
cwire_res res avss 30f $ wire estimate with the follower's well
cwire_res0 res0 avss 30f $ wire estimate with the follower's well
.ends asadel_hold

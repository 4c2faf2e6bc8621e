.subckt asadel_clkgen avdd avss clk reset_int step2 hold_en run
+ p1 p1b p1e p1eb p2 p2b p2e p2eb p1d p1db
+ az1 az1b rs rsb tr1 tr1b in1 in1b md1 md1b r01 r01b az2 az2b tr2 tr2b
+ hd hdb hde hdeb a2v a2vb a2m a2mb axm axmb axr0 axr0b axv axvb axr axrb

.subckt clkgen_inv a y avdd avss wn=0.42 wp=0.84
xn y a avss avss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ minimum by default, wider where a stage drives a phase line
xp y a avdd avdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ twice the nfet width for equal edges
.ends clkgen_inv

.subckt clkgen_slow a y avdd avss
xn y a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1.1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel, about half a nanosecond into the next slow stage at tt
xp y a avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet width for equal edges
.ends clkgen_slow

* wide enough that its output can drive a complement line directly
.subckt clkgen_nand a b y avdd avss
xna y a mid avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.29 $ twice minimum in series, drives a complement line directly
xnb mid b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.29 ps=2.58 $ as xna
xpa y a avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a complement line up alone
xpb y b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpa
.ends clkgen_nand

* y = not ((a and b) or c)
.subckt clkgen_aoi a b c y avdd avss
xna y a mid avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.29 $ as the nand, drives a complement line
xnb mid b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.29 ps=2.58 $ as the nand
xnc y c avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ single device, half the series pair
xpa top a avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nand's pfet, in series with xpc
xpb top b avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpa
xpc y c top avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series device, as xpa
.ends clkgen_aoi

.subckt clkgen_nand3 a b c y avdd avss
xna y a m1 avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.58 ps=1.79 $ three in series, 1.5 times the nand's nfet
xnb m1 b m2 avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.22 pd=1.79 ps=1.79 $ as xna
xnc m2 c avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.79 ps=3.58 $ as xna
xpa y a avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nand
xpb y b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nand
xpc y c avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nand
.ends clkgen_nand3

.subckt clkgen_nor a b y avdd avss
xna y a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xnb y b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xpa mid a avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=1.97 ps=3.94 $ four times minimum, two in series against the nfets
xpb y b mid avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.24 pd=3.94 ps=1.97 $ as xpa
.ends clkgen_nor

* static latch, open while en is high
.subckt clkgen_latch d en enb q qb avdd avss
xtn d en m avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
xtp d enb m avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum pass gate
xi1 m qb avdd avss clkgen_inv
xi2 qb q avdd avss clkgen_inv
xfn q enb m avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum feedback, overpowered by the pass gate
xfp q en m avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xfn
.ends clkgen_latch

* clock input
xck1 clk ckn avdd avss clkgen_inv wn=0.65 wp=1.3
xck2 ckn ck avdd avss clkgen_inv wn=0.65 wp=1.3

* non-overlapping halves, each gated by the other's late phase
* the late phase reaches the other nor through four slow inverters, because a gated line and the DAC gate behind it
* turn off up to four loaded stages after their phase, and must be off before the other phase's lines turn on;
* in the drawn integ1 the DAC lines carry about 80 fF of wiring each, which two slow stages did not cover
xgap1a p2 gap1a avdd avss clkgen_slow
xgap1b gap1a gap1b avdd avss clkgen_slow
xgap1c gap1b gap1c avdd avss clkgen_slow
xgap1d gap1c p2_gap avdd avss clkgen_slow
xgap2a p1 gap2a avdd avss clkgen_slow
xgap2b gap2a gap2b avdd avss clkgen_slow
xgap2c gap2b gap2c avdd avss clkgen_slow
xgap2d gap2c p1_gap avdd avss clkgen_slow
xno1 ckn p2_gap n1 avdd avss clkgen_nor
xno2 ck p1_gap n2 avdd avss clkgen_nor

* phase 1 chain, early then late, the last two stages sized for the phase lines
xa1 n1 n1b avdd avss clkgen_inv
xa2 n1b n1c avdd avss clkgen_inv
xa4 n1c p1eb avdd avss clkgen_inv
xa5 p1eb p1e avdd avss clkgen_inv wn=0.84 wp=1.68
xa6 p1e e1d avdd avss clkgen_inv
xa7 e1d e1c avdd avss clkgen_inv
xa8 e1c p1b avdd avss clkgen_inv wn=0.84 wp=1.68
xa9 p1b p1 avdd avss clkgen_inv wn=1.26 wp=2.52

* phase 2 chain
xb1 n2 n2b avdd avss clkgen_inv
xb2 n2b n2c avdd avss clkgen_inv
xb4 n2c p2eb avdd avss clkgen_inv
xb5 p2eb p2e avdd avss clkgen_inv wn=0.84 wp=1.68
xb6 p2e e2d avdd avss clkgen_inv
xb7 e2d e2c avdd avss clkgen_inv
xb8 e2c p2b avdd avss clkgen_inv wn=0.84 wp=1.68
xb9 p2b p2 avdd avss clkgen_inv wn=1.26 wp=2.52

* p1 with its rise held back about 20 ns for the adder
* the starved pull-down discharges the delay node slowly and the pull-up restores it at once
xdp dly p1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores the delay node at once when p1 falls
xdn dly p1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and starved, discharges the node over about 20 ns
xdc1 dly avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ three units set the delay with xdn
xdc2 dly avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdc3 dly avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdi dly dlyb avdd avss clkgen_inv
xdg p1 dlyb p1db avdd avss clkgen_nand
xdo p1db p1d avdd avss clkgen_inv wn=0.84 wp=1.68

* retiming latches: the first is open in phase 2, the second in phase 1
xlr1 reset_int p2 p2b rst1 rst1b avdd avss clkgen_latch
xlr2 rst1 p1 p1b rst2 rst2b avdd avss clkgen_latch
xlu1 run p2 p2b run1 run1b avdd avss clkgen_latch
xlu2 run1 p1 p1b run2 run2b avdd avss clkgen_latch
xls1 step2 p2 p2b st1 st1b avdd avss clkgen_latch
xls2 st1 p1 p1b st2 st2b avdd avss clkgen_latch
xlh1 hold_en p2 p2b hld1 hld1b avdd avss clkgen_latch

* reset and auto-zero of both integrators
xg_r1 p1e rst1 rs1t avdd avss clkgen_nand
xg_r2 p2e rst2 rs2t avdd avss clkgen_nand
xg_rs rs1t rs2t rs avdd avss clkgen_nand
xo_rs rs rsb avdd avss clkgen_inv wn=0.84 wp=1.68

* auto-zero and transfer of each integrator exclude each other
* auto-zero starts only once the true transfer line, the last to fall, is low, and a transfer
* starts only once the complement auto-zero line, the last to rise, is high, so the two never
* overlap whatever the corner or the load on either line
xg_az1 p1eb rs2t tr1 az1 avdd avss clkgen_aoi
xo_az1 az1 az1b avdd avss clkgen_inv wn=0.84 wp=1.68
xg_az2 p2eb rs1t tr2 az2 avdd avss clkgen_aoi
xo_az2 az2 az2b avdd avss clkgen_inv wn=0.84 wp=1.68

* transfers and sampling
xg_tr1 p2 run2 az1b tr1b avdd avss clkgen_nand3
xo_tr1 tr1b tr1 avdd avss clkgen_inv wn=1.26 wp=2.52
xg_tr2 p1 run1 az2b tr2b avdd avss clkgen_nand3
xo_tr2 tr2b tr2 avdd avss clkgen_inv wn=0.84 wp=1.68
xg_in1 p1 st1b in1b avdd avss clkgen_nand
xo_in1 in1b in1 avdd avss clkgen_inv
xg_md1 p1 st1 md1b avdd avss clkgen_nand
xo_md1 md1b md1 avdd avss clkgen_inv
xg_r01 p2 st2 r01b avdd avss clkgen_nand
xo_r01 r01b r01 avdd avss clkgen_inv

* hold
xg_hd p1 hld1 hdb avdd avss clkgen_nand
xo_hd hdb hd avdd avss clkgen_inv
xg_hde p1e hld1 hdeb avdd avss clkgen_nand
xo_hde hdeb hde avdd avss clkgen_inv

* adder
xg_a2v p1d run1 a2vb avdd avss clkgen_nand
xo_a2v a2vb a2v avdd avss clkgen_inv
xg_a2t p1d run1b a2mt avdd avss clkgen_nand
xg_a2m p2b a2mt a2m avdd avss clkgen_nand
xo_a2m a2m a2mb avdd avss clkgen_inv
xg_axm p1d st1b axmb avdd avss clkgen_nand
xo_axm axmb axm avdd avss clkgen_inv
xg_axr0 p1d st1 axr0b avdd avss clkgen_nand
xo_axr0 axr0b axr0 avdd avss clkgen_inv
xg_axv p2 st2b axvb avdd avss clkgen_nand
xo_axv axvb axv avdd avss clkgen_inv
xg_axr p2 st2 axrb avdd avss clkgen_nand
xo_axr axrb axr avdd avss clkgen_inv

* wire estimates of the long phase lines
cw_p2b p2b avss 30f
cw_az1 az1 avss 20f
cw_az1b az1b avss 20f
cw_tr1 tr1 avss 40f
cw_tr1b tr1b avss 40f
cw_az2 az2 avss 20f
cw_az2b az2b avss 20f
cw_tr2 tr2 avss 20f
cw_tr2b tr2b avss 20f
cw_p1d p1d avss 20f
cw_p1db p1db avss 20f
.ends asadel_clkgen

.subckt asadel_clkgen avdd avss clk reset_int step2 hold_en run
+ p1 p1b p1e p1eb p2 p2b p2e p2eb p1d p1db
+ az1 az1b rs rsb tr1 tr1b in1 in1b md1 md1b r01 r01b az2 az2b tr2 tr2b
+ hd hdb hde hdeb a2v a2vb a2m a2mb axm axmb axr0 axr0b axv axvb axr axrb

.subckt clkgen_inv a y avdd avss wn=0.42 wp=0.84
xn y a avss avss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ minimum by default, wider where a stage drives a phase line
xp y a avdd avdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ twice the nfet width for equal edges
.ends clkgen_inv

* wide enough that its output can drive a complement line directly
.subckt clkgen_nand a b y avdd avss
xna y a mid avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.29 $ twice minimum in series, drives a complement line directly
xnb mid b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.29 ps=2.58 $ as xna
xpa y a avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a complement line up alone
xpb y b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpa
.ends clkgen_nand

* drives a true line directly, as strong as the nand on a complement line
.subckt clkgen_nor a b y avdd avss wn=0.5 wp=2
xna y a avss avss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ pulls down alone, half the nand's series pair
xnb y b avss avss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ as xna
xpa mid a avdd avdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.15} as={wp*0.29} pd={wp+0.29} ps={2*wp+0.58} $ two in series, twice the nand's pfet
xpb y b mid avdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.15} pd={2*wp+0.58} ps={wp+0.29} $ as xpa
.ends clkgen_nor

* y = not ((a or b) and c)
.subckt clkgen_oai a b c y avdd avss
xnc y c mid avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.29 $ as the nand, in series with either of the pair below
xna mid a avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.29 ps=2.58 $ as xnc
xnb mid b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.29 ps=2.58 $ as xnc
xpa top a avdd avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.35 as=0.70 pd=2.69 ps=5.38 $ two in series, twice xpc
xpb y b top avdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.35 pd=5.38 ps=2.69 $ as xpa
xpc y c avdd avdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ drives the line up alone, a fifth over the nand's to keep the edges of rs
.ends clkgen_oai

* y = not ((a and b) or c)
.subckt clkgen_aoi a b c y avdd avss
xna y a mid avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.29 $ as the nand, drives a complement line
xnb mid b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.29 ps=2.58 $ as the nand
xnc y c avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ single device, half the series pair
xpa top a avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nand's pfet, in series with xpc
xpb top b avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpa
xpc y c top avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series device, as xpa
.ends clkgen_aoi

* y = not ((a and (b or c)) or d)
.subckt clkgen_aoi_or a b c d y avdd avss
xna y a mid avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.29 $ as the aoi
xnb mid b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.29 ps=2.58 $ as xna
xnc mid c avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.29 ps=2.58 $ as xna
xnd y d avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as the aoi's single device
xpa top a avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the aoi
xpb inner b avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ twice xpa, so that this pair in series with xpd is as strong as xpa with it
xpc top c inner avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 $ as xpb
xpd y d top avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series device, as the aoi's
.ends clkgen_aoi_or

.subckt clkgen_nand3 a b c y avdd avss
xna y a m1 avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.58 ps=1.79 $ three in series, 1.5 times the nand's nfet
xnb m1 b m2 avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.22 pd=1.79 ps=1.79 $ as xna
xnc m2 c avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.79 ps=3.58 $ as xna
xpa y a avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nand
xpb y b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nand
xpc y c avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nand
.ends clkgen_nand3

* dynamic latch, open while en is high
.subckt clkgen_pass d en enb q avdd avss
xn d en q avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, to keep its channel charge off the held value
xp d enb q avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xn
.ends clkgen_pass

* non-overlapping halves
xhalf1 clk clk_late p1eb avdd avss clkgen_nand
xhalf2 clk clk_late p2e avdd avss clkgen_nor wn=0.84 wp=3.36

* clock delay
* the delay covers a gated line and the DAC gate behind it, which turn off up to four loaded stages after their raw phase.
* the pull-up has a low threshold because a standard one slowed in the cold far more than the gates it has to cover.
xdelay_nfet clk_mid clk avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, discharges the delay node about 2 ns after clk rises
xdelay_pfet clk_mid clk avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and low threshold, charges the node about 2 ns after clk falls
xdelay_cap clk_mid avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ one unit sets the delay with the two above
xdelay_buffer clk_mid clk_late avdd avss clkgen_inv wn=0.84 wp=1.68

* phase 1 chain
xa1 p1eb p1e avdd avss clkgen_inv wn=0.84 wp=1.68
xa2 p1e p1b avdd avss clkgen_inv wn=0.84 wp=1.68
xa3 p1b p1 avdd avss clkgen_inv wn=1.26 wp=2.52

* phase 2 chain
xb1 p2e p2eb avdd avss clkgen_inv wn=0.84 wp=1.68
xb2 p2eb p2 avdd avss clkgen_inv wn=1.26 wp=2.52
xb3 p2 p2b avdd avss clkgen_inv wn=1.26 wp=2.52

* p1 with its rise held back about 20 ns for the adder
xdp dly p1 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ restores the three units within about two gate delays when p1 falls
xdn dly p1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and starved, discharges the node over about 20 ns
xdc1 dly avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ three units set the delay with xdn
xdc2 dly avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdc3 dly avss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdi dly dlyb avdd avss clkgen_inv wn=0.84 wp=1.68
xdo1 dlyb p1db avdd avss clkgen_inv wn=0.84 wp=1.68
xdo2 p1db p1d avdd avss clkgen_inv wn=0.84 wp=1.68

* retiming latches
* a latch holds its value on the gates behind it for one phase only, so clk must keep running.
* the second of each pair takes the first through an inverter, since two held nodes would share charge.
* a held node drives only devices whose source is on a rail, since a channel swinging under it moved it by up to 0.7 V.
xlr1 reset_int p2 p2b rst1 avdd avss clkgen_pass
xlr2 rst1 rst1b avdd avss clkgen_inv
xlr3 rst1b p1 p1b rst2b avdd avss clkgen_pass
xlu1 run p2 p2b run1 avdd avss clkgen_pass
xlu2 run1 run1b avdd avss clkgen_inv
xlu3 run1b p1 p1b run2b avdd avss clkgen_pass
xlu4 run2b run2 avdd avss clkgen_inv
xls1 step2 p2 p2b st1 avdd avss clkgen_pass
xls2 st1 st1b avdd avss clkgen_inv
xls3 st1b p1 p1b st2b avdd avss clkgen_pass
xlh1 hold_en p2 p2b hld1 avdd avss clkgen_pass

* reset of both integrators
xg_r1 p1e rst1 rs1t avdd avss clkgen_nand
xg_rs rst2b p2eb rs1t rs avdd avss clkgen_oai
xo_rs rs rsb avdd avss clkgen_inv wn=0.84 wp=1.68

* auto-zero and transfer of each integrator
* auto-zero starts only once the true transfer line, the last to fall, is low, and a transfer starts only once the complement auto-zero line, the last to rise, is high.
* the reset term of phase 2 enters integ1's auto-zero gate as an or of rst2b and p2eb, because its latch holds it inverted.
xg_az1 p1eb rst2b p2eb tr1 az1 avdd avss clkgen_aoi_or
xo_az1 az1 az1b avdd avss clkgen_inv wn=0.84 wp=1.68
xg_az2 p2eb rs1t tr2 az2 avdd avss clkgen_aoi
xo_az2 az2 az2b avdd avss clkgen_inv wn=0.84 wp=1.68

* transfers and sampling
xg_tr1 p2 run2 az1b tr1b avdd avss clkgen_nand3
xo_tr1 tr1b tr1 avdd avss clkgen_inv wn=1.26 wp=2.52
xg_tr2 p1 az2b run1 tr2b avdd avss clkgen_nand3
xo_tr2 tr2b tr2 avdd avss clkgen_inv wn=0.84 wp=1.68
xg_in1 p1 st1b in1b avdd avss clkgen_nand
xo_in1 in1b in1 avdd avss clkgen_inv
xg_md1 p1 st1 md1b avdd avss clkgen_nand
xo_md1 md1b md1 avdd avss clkgen_inv

* step 2 residue lines
* r01 and the adder's axr have the same logic, so one gate drives both through wires, as two ports of a subcircuit cannot share a node.
xg_r01 st2b p2b r01 avdd avss clkgen_nor wn=0.84 wp=3.36
xo_r01 r01 r01b avdd avss clkgen_inv wn=1 wp=2
rw_axr r01 axr 10
rw_axrb r01b axrb 10

* hold
* hd follows hde two stages later, as p1 follows p1e.
xg_hde p1e hld1 hdeb avdd avss clkgen_nand
xo_hde hdeb hde avdd avss clkgen_inv
xo_hdb hde hdb avdd avss clkgen_inv wn=0.5 wp=1
xo_hd hdb hd avdd avss clkgen_inv

* adder
xg_a2v p1d run1 a2vb avdd avss clkgen_nand
xo_a2v a2vb a2v avdd avss clkgen_inv
xg_a2m run1 p1db p2b a2m avdd avss clkgen_oai
xo_a2m a2m a2mb avdd avss clkgen_inv
xg_axm p1d st1b axmb avdd avss clkgen_nand
xo_axm axmb axm avdd avss clkgen_inv
xg_axr0 p1d st1 axr0b avdd avss clkgen_nand
xo_axr0 axr0b axr0 avdd avss clkgen_inv
xg_axv p2 st2b axvb avdd avss clkgen_nand
xo_axv axvb axv avdd avss clkgen_inv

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

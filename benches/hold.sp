asadel hold and bias bench

* supply and references
vsupply avdd 0 {vdd}
vsense_hold avdd avdd_hold 0
vsense_bias avdd avdd_bias 0
vreference_p reference_p 0 {vrefp}
vreference_n reference_n 0 {vrefn}
rreference_p reference_p vrefp 100
rreference_n reference_n vrefn 100
iiref avdd_bias iref 10u

* residue source
* v2 is 0.9 V, 1.1 V and 0.7 V at the three hold events and parks at 1.3 V during the long hold, the worst leakage case
vintegrator integrator 0 pwl(0 0.9 1130n 0.9 1140n 1.1 1320n 1.1 1330n 0.9 2130n 0.9 2140n 0.7 2320n 0.7 2330n 1.3)
rintegrator integrator v2 5k
cintegrator v2 0 10f

* hold phases in clocks 0, 2, 10 and 18
* the first hold phase starts at time zero, so that every held node has a dc path for the operating point
vhd hd 0 pwl(0 {vdd} 61.9n {vdd} 62.1n 0 250.4n 0 250.6n {vdd} 311.9n {vdd} 312.1n 0 1250.4n 0 1250.6n {vdd} 1311.9n {vdd} 1312.1n 0
+ 2250.4n 0 2250.6n {vdd} 2311.9n {vdd} 2312.1n 0)
vhde hde 0 pwl(0 {vdd} 61.4n {vdd} 61.6n 0 250.4n 0 250.6n {vdd} 311.4n {vdd} 311.6n 0 1250.4n 0 1250.6n {vdd} 1311.4n {vdd} 1311.6n 0
+ 2250.4n 0 2250.6n {vdd} 2311.4n {vdd} 2311.6n 0)
ehdb hdb 0 avdd hd 1
ehdeb hdeb 0 avdd hde 1

* residue capacitor phases
* clocks 0 to 56 run the 8 MHz phases, then one long phase 1 and one long phase 2 of 300 ns give the settled values
vmd1_clocked md1_clocked 0 pulse(0 {vdd} 0.4n 0.2n 0.2n 61.3n 125n 57)
vmd1_long md1 md1_clocked pwl(0 0 7125.4n 0 7125.6n {vdd} 7425.4n {vdd} 7425.6n 0)
vr01_clocked r01_clocked 0 pulse(0 {vdd} 62.9n 0.2n 0.2n 61.3n 125n 57)
vr01_long r01 r01_clocked pwl(0 0 7426.4n 0 7426.6n {vdd} 7726.4n {vdd} 7726.6n 0)
emd1b md1b 0 avdd md1 1
er01b r01b 0 avdd r01 1

* cells
xbias avdd_bias 0 iref vbn vbp vrefp vrefn vbp_integ asadel_bias
xhold avdd_hold 0 v2 vrefp vrefn res res0 vbn vbp hd hdb hde hdeb asadel_hold

* unit consumers of the bias convention, drains 0.6 V from their rail
vunit_n unit_n 0 0.6
xunit_n unit_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit_p avdd unit_p 0.6
xunit_p unit_p vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first integrator load
xload_res_n res md1 plate 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_res_p res md1b plate avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_zero_n res0 r01 plate 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_zero_p res0 r01b plate avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresidue1 summing plate sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xresidue2 summing plate sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xresidue3 summing plate sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xresidue4 summing plate sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
csumming summing 0 2p
vsumming summing_level 0 0.8
rsumming summing_level summing 100meg
cwire_plate plate 0 20f
* the plate floats at time zero, so a 1 Gohm path gives it a dc level for the operating point
rplate plate summing_level 1g

* gmin is lowered because ngspice puts it across every junction and the default 1 pS leaks more than the junctions on the held nodes
* reltol is tightened because at 1e-3 the integration error of 76 load kicks adds up to more than the droop being measured
.options gmin=1e-15 reltol=1e-5

.control
set num_threads=1
save v(v2) v(res) v(res0) v(plate) v(vbn) v(vbp) i(vsupply) i(vsense_hold) i(vsense_bias) i(vunit_n) i(vunit_p)
tran 0.5n 7730n

* a failed measure keeps its old value, so each starts from a sentinel
set measures = ( v2_high v2_low res_zero res0_zero res_high res0_high res_low res0_low res_end res0_end )
set measures = ( $measures plate_before_res res_early res_settled plate_before_zero res0_early res0_settled )
set measures = ( $measures supply_avg hold_avg bias_avg vbn_level vbp_level unit_n_avg unit_p_avg )
let missing = -1e30
foreach name $measures
  let $name = missing
end

* residue source just before the hold opens
meas tran v2_high find v(v2) at=1309.5n
meas tran v2_low find v(v2) at=2309.5n

* first step 2 cycle after each hold
meas tran res_zero find v(res) at=1186.9n
meas tran res0_zero find v(res0) at=1249.4n
meas tran res_high find v(res) at=2186.9n
meas tran res0_high find v(res0) at=2249.4n
meas tran res_low find v(res) at=3186.9n
meas tran res0_low find v(res0) at=3249.4n

* last step 2 cycle of the long hold
meas tran res_end find v(res) at=7061.9n
meas tran res0_end find v(res0) at=7124.4n

* long phases, 59 ns after the switch closes and at their end
meas tran plate_before_res find v(plate) at=7125.3n
meas tran res_early find v(res) at=7184.5n
meas tran res_settled find v(res) at=7425.3n
meas tran plate_before_zero find v(plate) at=7426.3n
meas tran res0_early find v(res0) at=7485.5n
meas tran res0_settled find v(res0) at=7726.3n

* supply and bias over the long hold
meas tran supply_avg avg i(vsupply) from=3125n to=7125n
meas tran hold_avg avg i(vsense_hold) from=3125n to=7125n
meas tran bias_avg avg i(vsense_bias) from=3125n to=7125n
meas tran vbn_level avg v(vbn) from=3125n to=7125n
meas tran vbp_level avg v(vbp) from=3125n to=7125n
meas tran unit_n_avg avg i(vunit_n) from=3125n to=7125n
meas tran unit_p_avg avg i(vunit_p) from=3125n to=7125n

let failed = 0
foreach name $measures
  let value = $name
  if value = missing
    let failed = failed + 1
    echo "hold bench: measure $name failed"
  end
end
if failed > 0
  quit 1
end

* figures
* cr equals cs1, so gr is the follower gain
let zero = res_zero - res0_zero
let high = res_high - res0_high
let low = res_low - res0_low
let hold_zero_mv = 1000 * zero
let hold_gain = (high - low) / (v2_high - v2_low)
let hold_gr = hold_gain
let hold_droop_mv = 1000 * ((res_end - res0_end) - low)
let hold_settle_pct = 100 * abs(res_early - res_settled) / abs(res_settled - plate_before_res)
let hold_settle_zero_pct = 100 * abs(res0_early - res0_settled) / abs(res0_settled - plate_before_zero)
let hold_res0_v = res0_zero
let supply_ua = -1e6 * supply_avg
let hold_supply_ua = 1e6 * hold_avg
let bias_supply_ua = 1e6 * bias_avg
let bias_vbn_v = vbn_level
let bias_vbp_v = vbp_level
let bias_unit_n_ua = -1e6 * unit_n_avg
let bias_unit_p_ua = -1e6 * unit_p_avg

echo "hold_zero_mv = $&hold_zero_mv"
echo "hold_gain = $&hold_gain"
echo "hold_gr = $&hold_gr"
echo "hold_droop_mv = $&hold_droop_mv"
echo "hold_settle_pct = $&hold_settle_pct"
echo "hold_settle_zero_pct = $&hold_settle_zero_pct"
echo "hold_res0_v = $&hold_res0_v"
echo "supply_ua = $&supply_ua"
echo "hold_supply_ua = $&hold_supply_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "bias_vbn_v = $&bias_vbn_v"
echo "bias_vbp_v = $&bias_vbp_v"
echo "bias_unit_n_ua = $&bias_unit_n_ua"
echo "bias_unit_p_ua = $&bias_unit_p_ua"
.endc
.end

asadel hold and bias bench
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and references
vsupply avdd 0 {vdd}
vsense_hold avdd avdd_hold 0
vsense_bias avdd avdd_bias 0
vreference_p reference_p 0 {vrefp}
vreference_n reference_n 0 {vrefn}
rreference_p reference_p vrefp 100
rreference_n reference_n vrefn 100
vinput input 0 {(vrefp + vrefn)/2}
rinput input vin 1k
iiref avdd_bias iref 10u

* clock, clock k rising at 187.5 ns + k 125 ns; clock 57 lasts 600 ns, 300 ns in each phase, for the settled values
vclk_clocked clk_clocked 0 pulse(0 {vdd} 62.5n 0.2n 0.2n 62.3n 125n 58)
vclk_long clk_long clk_clocked pwl(0 0 7312.5n 0 7312.7n {vdd} 7612.5n {vdd} 7612.7n 0 7912.5n 0 7912.7n {vdd})
rclk clk_long clk 50

* sequencer levels, launched 2 ns after the falling edge before their clock
* clocks 0 to 5 reset; 6 to 9 step 1 for the integrator gains, dac alternating
* holds in clocks 10, 15 and 20 at v2 = vmid, vmid + 0.2 V and vmid - 0.2 V, each followed by two transfer
* clocks and two step 2 clocks; from clock 25 the transfer levels hold integ1 in reset while Cr keeps
* switching between res and res0, so that v1 stays in range without decisions for the 32 clocks of droop
vreset_d reset_d 0 pwl(0 {vdd} 877n {vdd} 877.1n 0 1502n 0 1502.1n {vdd} 1752n {vdd} 1752.1n 0
+ 2127n 0 2127.1n {vdd} 2377n {vdd} 2377.1n 0 2752n 0 2752.1n {vdd} 3002n {vdd} 3002.1n 0 3252n 0 3252.1n {vdd})
vrun_d run_d 0 pwl(0 0 877n 0 877.1n {vdd} 1502n {vdd} 1502.1n 0 1752n 0 1752.1n {vdd}
+ 2127n {vdd} 2127.1n 0 2377n 0 2377.1n {vdd} 2752n {vdd} 2752.1n 0 3002n 0 3002.1n {vdd} 3252n {vdd} 3252.1n 0)
vstep2_d step2_d 0 pwl(0 0 1502n 0 1502.1n {vdd} 2002n {vdd} 2002.1n 0 2127n 0 2127.1n {vdd}
+ 2627n {vdd} 2627.1n 0 2752n 0 2752.1n {vdd})
vhold_d hold_d 0 pwl(0 0 1377n 0 1377.1n {vdd} 1502n {vdd} 1502.1n 0 2002n 0 2002.1n {vdd} 2127n {vdd} 2127.1n 0
+ 2627n 0 2627.1n {vdd} 2752n {vdd} 2752.1n 0)
* decisions change 10 ns into phase 1, vrefp in odd clocks from clock 7
vselect_p select_p 0 pulse(0 {vdd} 1072.5n 0.1n 0.1n 124.8n 250n)
vselect_n select_n 0 pulse({vdd} 0 1072.5n 0.1n 0.1n 124.8n 250n)
xreset_buffer reset_d 0 0 avdd avdd reset_int sky130_fd_sc_hd__buf_2
xrun_buffer run_d 0 0 avdd avdd run sky130_fd_sc_hd__buf_2
xstep2_buffer step2_d 0 0 avdd avdd step2 sky130_fd_sc_hd__buf_2
xhold_buffer hold_d 0 0 avdd avdd hold_en sky130_fd_sc_hd__buf_2
xdac_p_buffer select_p 0 0 avdd avdd dac_p sky130_fd_sc_hd__buf_2
xdac_n_buffer select_n 0 0 avdd avdd dac_n sky130_fd_sc_hd__buf_2

* residue source
* v2 is 0.9 V, 1.1 V and 0.7 V at the three holds and parks at 1.3 V during the long hold, the worst leakage case
vintegrator integrator 0 pwl(0 0.9 1900n 0.9 1910n 1.1 2140n 1.1 2150n 0.9 2550n 0.9 2560n 0.7 2760n 0.7 2770n 1.3)
rintegrator integrator v2 5k
cintegrator v2 0 10f

* cells
xbias avdd_bias 0 iref vbn vbp vrefp vrefn vbp_integ vmid_clamp asadel_bias
xclkgen avdd 0 clk reset_int step2 hold_en run
+ p1 p1b p1e p1eb p2 p2b p2e p2eb p1d p1db
+ az1 az1b rs rsb tr1 tr1b in1 in1b md1 md1b r01 r01b az2 az2b tr2 tr2b
+ hd hdb hde hdeb a2v a2vb a2m a2mb axm axmb axr0 axr0b axv axvb axr axrb asadel_clkgen
xhold avdd_hold 0 v2 vrefp vrefn res res0 vbn vbp hd hdb hde hdeb asadel_hold

* loads on res and res0: Cr of the first integrator and CX of the adder
* integ2 on v1 gives the second integrator's gain, its output v2_integ feeds the adder as in the core
xinteg1 avdd 0 vin res res0 vrefp vrefn v1 vbp_integ vmid_clamp dac_p dac_n
+ az1 az1b rs rsb tr1 tr1b in1 in1b md1 md1b r01 r01b asadel_integ1
xinteg2 avdd 0 v1 vrefp vrefn v2_integ vbp_integ vmid_clamp az2 az2b rs rsb tr2 tr2b tr1 tr1b p1 p1b asadel_integ2
xadder avdd 0 vin res res0 v1 v2_integ vrefp vrefn y ycm p1d p1db a2v a2vb a2m a2mb tr1 tr1b
+ axm axmb axr0 axr0b axv axvb axr axrb asadel_adder
cw_v1 v1 0 20f
cw_v2_integ v2_integ 0 20f
cw_res res 0 15f
cw_res0 res0 0 15f
cw_dac_p dac_p 0 10f
cw_dac_n dac_n 0 10f

* unit consumers of the bias convention, drains 0.6 V from their rail
vunit_n unit_n 0 0.6
xunit_n unit_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit_p avdd unit_p 0.6
xunit_p unit_p vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gmin is lowered because ngspice puts it across every junction and the default 1 pS leaks more than the junctions on the held nodes
.options gmin=1e-15

.control
set num_threads=1
save v(avdd) v(v2) v(res) v(res0) v(v1) v(v2_integ) v(az1) v(az2) v(md1) v(r01) v(xinteg1.br) v(vbn) v(vbp)
+ i(vsupply) i(vsense_hold) i(vsense_bias) i(vunit_n) i(vunit_p)
let supply_vector = @vsupply[dc]
let half = supply_vector / 2
set half = $&half
let span_vector = @vreference_p[dc] - @vreference_n[dc]
set reference_span = $&span_vector

* first run, to the end of clock 24, for the gains, Gr and the zero
* reltol 1e-4 because at the default 1e-3 the product of the gains moved by 0.4 %, at 1e-4 by 0.13 % against 1e-5
option reltol=1e-4
tran 0.5n 3320n 0 5n
let missing = -1e30

* edges that time the reads, clock k starting at 187.5 ns + k 125 ns; levels are read 0.5 ns before a switch opens
* v1 is read before az2 falls and v2_integ before az1 falls, where integ2 and the hold take them, because v1 is kicked
* by some 20 mV from the fall of p2 on, before tr1 opens
set edges = ( az2_6 az2_7 az2_8 az1_18 az2_18 az2_19 az1_23 az2_23 az2_24 az1_6 az1_7 az1_8 md1_13 r01_13 md1_18 r01_18 md1_23 r01_23 )
foreach name $edges
  let $name = missing
end
meas tran az2_6 when v(az2)=$half fall=1 td=1020n
meas tran az2_7 when v(az2)=$half fall=1 td=1145n
meas tran az2_8 when v(az2)=$half fall=1 td=1270n
meas tran az1_18 when v(az1)=$half fall=1 td=2467.5n
meas tran az2_18 when v(az2)=$half fall=1 td=2520n
meas tran az2_19 when v(az2)=$half fall=1 td=2645n
meas tran az1_23 when v(az1)=$half fall=1 td=3092.5n
meas tran az2_23 when v(az2)=$half fall=1 td=3145n
meas tran az2_24 when v(az2)=$half fall=1 td=3270n
meas tran az1_6 when v(az1)=$half fall=1 td=957.5n
meas tran az1_7 when v(az1)=$half fall=1 td=1082.5n
meas tran az1_8 when v(az1)=$half fall=1 td=1207.5n
meas tran md1_13 when v(md1)=$half fall=1 td=1812.5n
meas tran r01_13 when v(r01)=$half fall=1 td=1875n
meas tran md1_18 when v(md1)=$half fall=1 td=2437.5n
meas tran r01_18 when v(r01)=$half fall=1 td=2500n
meas tran md1_23 when v(md1)=$half fall=1 td=3062.5n
meas tran r01_23 when v(r01)=$half fall=1 td=3125n
let failed = 0
foreach name $edges
  let value = $name
  if value = missing
    let failed = failed + 1
    echo "hold bench: edge $name not found"
  end
end
if failed > 0
  quit 1
end
foreach name $edges
  let read_$name = $name - 0.5n
end

set measures = ( v1_6 v1_7 v1_8 v1_start18 v1_18 v1_19 v1_start23 v1_23 v1_24 v2_6 v2_7 v2_8 )
set measures = ( $measures res_zero res0_zero res_high res0_high res_low res0_low v2_high v2_low )
foreach name $measures
  let $name = missing
end

* integrator outputs at the end of their transfers
meas tran v1_6 find v(v1) at=$&read_az2_6
meas tran v1_7 find v(v1) at=$&read_az2_7
meas tran v1_8 find v(v1) at=$&read_az2_8
meas tran v1_start18 find v(v1) at=$&read_az1_18
meas tran v1_18 find v(v1) at=$&read_az2_18
meas tran v1_19 find v(v1) at=$&read_az2_19
meas tran v1_start23 find v(v1) at=$&read_az1_23
meas tran v1_23 find v(v1) at=$&read_az2_23
meas tran v1_24 find v(v1) at=$&read_az2_24
meas tran v2_6 find v(v2_integ) at=$&read_az1_6
meas tran v2_7 find v(v2_integ) at=$&read_az1_7
meas tran v2_8 find v(v2_integ) at=$&read_az1_8

* held residue and zero in the first step 2 clock after each hold, res on Cr in phase 1 and res0 in phase 2
meas tran res_zero find v(res) at=$&read_md1_13
meas tran res0_zero find v(res0) at=$&read_r01_13
meas tran res_high find v(res) at=$&read_md1_18
meas tran res0_high find v(res0) at=$&read_r01_18
meas tran res_low find v(res) at=$&read_md1_23
meas tran res0_low find v(res0) at=$&read_r01_23

* residue source just before the hold opens
meas tran v2_high find v(v2) at=2120n
meas tran v2_low find v(v2) at=2745n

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

* a figure whose divisor is zero is left unset by let, so each starts missing and is checked
set figures = ( integ1_gain integ2_gain integ1_step2_gain hold_gr hold_gain hold_cr_cs1 residue_product hold_product_error_pct )
foreach name $figures
  let $name = missing
end

* integrator gains against their coefficient of 0.5, from differences so that the zeros cancel
* integ1 steps toward vrefn in clocks 6 and 8 and toward vrefp in clock 7, with vin at vmid
* integ2 adds half of the v1 that it sampled in the clock before
let integ1_gain = ((v1_8 - v1_7) - (v1_7 - v1_6)) / (0.5 * $reference_span)
let integ2_gain = ((v2_7 - v2_6) - (v2_8 - v2_7)) / (0.5 * (v1_6 - v1_7))

* Gr from integ1's own steps in step 2, against Cs1's DAC step in the same transfers
* two transfers with opposite DAC follow each hold, in the other order after the low hold, so the DAC cancels
* in the sum of each pair, and the residue and the first transfer's own step in the difference of the pairs
* the step-1 gain is not Cs1's weight in step 2, because Cr's bottom plate floats in step 1 and the drawn
* integrator couples the DAC swing of bsn through it into the summing node
let held_span = v2_high - v2_low
let integ1_step2_gain = (((v1_18 - v1_start18) - (v1_19 - v1_18)) + ((v1_24 - v1_23) - (v1_23 - v1_start23))) / $reference_span
if integ1_step2_gain < 0.1
  echo "hold bench: step 2 shows no DAC step"
  quit 1
end
let hold_gr = ((v1_19 - v1_start18) - (v1_24 - v1_start23)) / (integ1_step2_gain * held_span)
let hold_gain = ((res_high - res0_high) - (res_low - res0_low)) / held_span
let hold_cr_cs1 = hold_gr / hold_gain
* the code scales with Gr in step-2 DAC steps times the step-1 gains of both integrators
let residue_product = hold_gr * integ1_gain * integ2_gain
let hold_product_error_pct = 100 * (residue_product / 0.9 - 1)
let hold_zero_mv = 1000 * (res_zero - res0_zero)
let hold_res0_v = res0_zero
let failed = 0
foreach name $figures
  let value = $name
  if value = missing
    let failed = failed + 1
    echo "hold bench: $name has a zero divisor"
  end
end
if failed > 0
  quit 1
end
echo "hold_zero_mv = $&hold_zero_mv"
echo "hold_gain = $&hold_gain"
echo "hold_cr_cs1 = $&hold_cr_cs1"
echo "hold_gr = $&hold_gr"
echo "integ1_gain = $&integ1_gain"
echo "integ2_gain = $&integ2_gain"
echo "integ1_step2_gain = $&integ1_step2_gain"
echo "residue_product = $&residue_product"
echo "hold_product_error_pct = $&hold_product_error_pct"
echo "hold_res0_v = $&hold_res0_v"

* second run, the whole sequence at the default reltol, for the droop over the 32 clocks from clock 25
* and the long phases of clock 57; the default moved the droop by 0.02 mV against 1e-5, well inside its limit
option reltol=1e-3
reset
tran 0.5n 7930n 0 5n
let missing = -1e30
set edges = ( md1_25 r01_25 md1_56 r01_56 md1_rise_57 md1_57 r01_rise_57 r01_57 )
foreach name $edges
  let $name = missing
end
meas tran md1_25 when v(md1)=$half fall=1 td=3312.5n
meas tran r01_25 when v(r01)=$half fall=1 td=3375n
meas tran md1_56 when v(md1)=$half fall=1 td=7187.5n
meas tran r01_56 when v(r01)=$half fall=1 td=7250n
meas tran md1_rise_57 when v(md1)=$half rise=1 td=7312.5n
meas tran md1_57 when v(md1)=$half fall=1 td=7312.5n
meas tran r01_rise_57 when v(r01)=$half rise=1 td=7612.5n
meas tran r01_57 when v(r01)=$half fall=1 td=7612.5n
let failed = 0
foreach name $edges
  let value = $name
  if value = missing
    let failed = failed + 1
    echo "hold bench: edge $name not found"
  end
end
if failed > 0
  quit 1
end
foreach name $edges
  let read_$name = $name - 0.5n
end
let early_res = md1_rise_57 + 59n
let early_res0 = r01_rise_57 + 59n
let before_res = md1_rise_57 - 0.2n
let before_res0 = r01_rise_57 - 0.2n
* the settled levels are read 5 ns before the long phases end, because Cr's top plates open on az1
* 0.25 ns to 0.8 ns before md1 and r01 fall and kick res and res0 by up to 2.5 mV through Cr
let settled_res = md1_57 - 5n
let settled_res0 = r01_57 - 5n

set measures = ( res_start res0_start res_end res0_end )
set measures = ( $measures plate_before_res res_early res_settled plate_before_zero res0_early res0_settled )
set measures = ( $measures supply_level supply_avg hold_avg bias_avg vbn_level vbp_level unit_n_avg unit_p_avg )
foreach name $measures
  let $name = missing
end

* 32 clocks of the last hold for the droop
meas tran res_start find v(res) at=$&read_md1_25
meas tran res0_start find v(res0) at=$&read_r01_25
meas tran res_end find v(res) at=$&read_md1_56
meas tran res0_end find v(res0) at=$&read_r01_56

* long phases, 59 ns after the switch closes and near their end, the plate being Cr's bottom plate
meas tran plate_before_res find v(xinteg1.br) at=$&before_res
meas tran res_early find v(res) at=$&early_res
meas tran res_settled find v(res) at=$&settled_res
meas tran plate_before_zero find v(xinteg1.br) at=$&before_res0
meas tran res0_early find v(res0) at=$&early_res0
meas tran res0_settled find v(res0) at=$&settled_res0

* supply and bias over the droop clocks
meas tran supply_level avg v(avdd) from=3375n to=7312n
meas tran supply_avg avg i(vsupply) from=3375n to=7312n
meas tran hold_avg avg i(vsense_hold) from=3375n to=7312n
meas tran bias_avg avg i(vsense_bias) from=3375n to=7312n
meas tran vbn_level avg v(vbn) from=3375n to=7312n
meas tran vbp_level avg v(vbp) from=3375n to=7312n
meas tran unit_n_avg avg i(vunit_n) from=3375n to=7312n
meas tran unit_p_avg avg i(vunit_p) from=3375n to=7312n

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

let hold_droop_mv = 1000 * ((res_end - res0_end) - (res_start - res0_start))
let hold_settle_pct = missing
let hold_settle_zero_pct = missing
let hold_settle_pct = 100 * abs(res_early - res_settled) / abs(res_settled - plate_before_res)
let hold_settle_zero_pct = 100 * abs(res0_early - res0_settled) / abs(res0_settled - plate_before_zero)
if hold_settle_pct = missing or hold_settle_zero_pct = missing
  echo "hold bench: a follower step is zero"
  quit 1
end
let supply_ua = -1e6 * supply_avg
let hold_supply_ua = 1e6 * hold_avg
let bias_supply_ua = 1e6 * bias_avg
let bias_unit_n_ua = -1e6 * unit_n_avg
let bias_unit_p_ua = -1e6 * unit_p_avg
echo "supply_v = $&supply_level"
echo "hold_droop_mv = $&hold_droop_mv"
echo "hold_settle_pct = $&hold_settle_pct"
echo "hold_settle_zero_pct = $&hold_settle_zero_pct"
echo "supply_ua = $&supply_ua"
echo "hold_supply_ua = $&hold_supply_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "bias_vbn_v = $&vbn_level"
echo "bias_vbp_v = $&vbp_level"
echo "bias_unit_n_ua = $&bias_unit_n_ua"
echo "bias_unit_p_ua = $&bias_unit_p_ua"
.endc
.end

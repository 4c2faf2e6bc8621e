Offset per cycle and transfer gain of both integrators with fixed decisions

* supplies, one for each block so that each block's current can be read
vdd_bias avdd_bias 0 {vdd}
vdd_clkgen avdd_clkgen 0 {vdd}
vdd_integ1 avdd_integ1 0 {vdd}
vdd_integ2 avdd_integ2 0 {vdd}
vdd_loads avdd 0 {vdd}
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 100
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 100
vin_source vin_s 0 {(vrefp + vrefn)/2}
rin vin_s vin 1k
iref avdd_bias iref 10u

* clock, with reset over clocks 0 to 6
vclk_source clk_s 0 pulse(0 {vdd} 62.5n 200p 200p 62.3n 125n)
rclk clk_s clk 50
vreset reset_int 0 pwl(0 {vdd} 875n {vdd} 875.1n 0)
vrun run 0 pwl(0 0 875n 0 875.1n {vdd})
vstep2 step2 0 0
vhold hold_en 0 0

* decisions -1 +1 +1 -1 repeated, each set 40 ns before its transfer
* v1 then steps +250, 0, -250 and 0 mV about vmid and v2 stays within 125 mV of it
vdac_p dac_p 0 pwl(0 0 1085n 0 1085.2n {vdd} 1335n {vdd} 1335.2n 0 1585n 0 1585.2n {vdd}
+ 1835n {vdd} 1835.2n 0 2085n 0 2085.2n {vdd} 2335n {vdd} 2335.2n 0)
vdac_n dac_n 0 pwl(0 {vdd} 1085n {vdd} 1085.2n 0 1335n 0 1335.2n {vdd} 1585n {vdd} 1585.2n 0
+ 1835n 0 1835.2n {vdd} 2085n {vdd} 2085.2n 0 2335n 0 2335.2n {vdd})

xbias avdd_bias 0 iref vbn vbp vrefp vrefn vbp_integ vmid_clamp asadel_bias
xclkgen avdd_clkgen 0 clk reset_int step2 hold_en run
+ p1 p1b p1e p1eb p2 p2b p2e p2eb p1d p1db
+ az1 az1b rs rsb tr1 tr1b in1 in1b md1 md1b r01 r01b az2 az2b tr2 tr2b
+ hd hdb hde hdeb a2v a2vb a2m a2mb axm axmb axr0 axr0b axv axvb axr axrb asadel_clkgen
xinteg1 avdd_integ1 0 vin vrefn vrefn vrefp vrefn v1 vbp_integ vmid_clamp dac_p dac_n
+ az1 az1b rs rsb tr1 tr1b in1 in1b md1 md1b r01 r01b asadel_integ1
xinteg2 avdd_integ2 0 v1 vrefp vrefn v2 vbp_integ vmid_clamp az2 az2b rs rsb tr2 tr2b tr1 tr1b p1 p1b asadel_integ2

* loads of v1 and v2 in the core
xadder avdd 0 vin vrefn vrefn v1 v2 vrefp vrefn y ycm p1d p1db a2v a2vb a2m a2mb tr1 tr1b
+ axm axmb axr0 axr0b axv axvb axr axrb asadel_adder
xcomparator avdd 0 y ycm p2b bit dac_p_out dac_n_out asadel_comparator
cw_v1 v1 0 20f
cw_v2 v2 0 20f

.control
set num_threads=1
save v1 v2 xinteg1.g xinteg2.g az1 az1b tr1 tr1b az2 az2b tr2 tr2b p1 p1b
+ vdd_bias#branch vdd_clkgen#branch vdd_integ1#branch vdd_integ2#branch
tran 0.2n 2.65u

let middle = (@vrefp_source[dc] + @vrefn_source[dc]) / 2
let swing = @vrefp_source[dc] - middle
let half = @vdd_bias[dc] / 2
compose decision values 0 1 1 0 0 1 1 0 0 1 1 0
let cycles = length(decision)

* a failed meas keeps the value it had, so each one starts missing and is checked
let missing = -1e30
set measures = ( g1_reset g2_reset az1_off tr1_on tr1_off az1_on az2_off tr2_on tr2_off az2_on )
set measures = ( $measures bias_current clkgen_current integ1_current integ2_current )
foreach name $measures
  let $name = missing
end

* trip points at the end of the reset, where each inverter input sits on its output
meas tran g1_reset find v(xinteg1.g) at = 870n
meas tran g2_reset find v(xinteg2.g) at = 870n

* gaps between the phases that share a node, from the switch turning off to the other turning on
* read in clock 18, where integ1 transfers in its low half and integ2 in the next high half
meas tran az1_off when v(az1) = $&half fall = 1 td = 2200n
meas tran tr1_on when v(tr1) = $&half rise = 1 td = 2200n
meas tran tr1_off when v(tr1) = $&half fall = 1 td = 2200n
meas tran az1_on when v(az1) = $&half rise = 1 td = 2290n
meas tran az2_off when v(az2) = $&half fall = 1 td = 2290n
meas tran tr2_on when v(tr2) = $&half rise = 1 td = 2290n
meas tran tr2_off when v(tr2) = $&half fall = 1 td = 2290n
meas tran az2_on when v(az2) = $&half rise = 1 td = 2360n

* currents over the cycles
meas tran bias_current avg vdd_bias#branch from = 1000n to = 2500n
meas tran clkgen_current avg vdd_clkgen#branch from = 1000n to = 2500n
meas tran integ1_current avg vdd_integ1#branch from = 1000n to = 2500n
meas tran integ2_current avg vdd_integ2#branch from = 1000n to = 2500n

let failed = 0
foreach name $measures
  let value = $name
  if value = missing
    let failed = failed + 1
    echo "offset bench: measure $name failed"
  end
end
if failed > 0
  quit 1
end

let integ1_trip_mv = 1000 * (g1_reset - middle)
let integ2_trip_mv = 1000 * (g2_reset - middle)
print integ1_trip_mv integ2_trip_mv

* v1 at the end of each transfer of integ1, v2 at the end of the following transfer of integ2
let n = 0
let sx1 = 0
let sy1 = 0
let sxx1 = 0
let sxy1 = 0
let sx2 = 0
let sy2 = 0
let sxx2 = 0
let sxy2 = 0
let previous_v1 = middle
let previous_v2 = middle
let index = 0
while index < cycles
  let v1_time = 1062n + index * 125n
  let v2_time = 1124.5n + index * 125n
  let v1_now = missing
  let v2_now = missing
  meas tran v1_now find v(v1) at = $&v1_time
  meas tran v2_now find v(v2) at = $&v2_time
  if v1_now = missing or v2_now = missing
    echo "offset bench: v1 or v2 of cycle $&index not found"
    quit 1
  end
  if index > 0
    let x1 = swing * (1 - 2 * decision[index])
    let y1 = v1_now - previous_v1
    let x2 = v1_now - middle
    let y2 = v2_now - previous_v2
    let n = n + 1
    let sx1 = sx1 + x1
    let sy1 = sy1 + y1
    let sxx1 = sxx1 + x1 * x1
    let sxy1 = sxy1 + x1 * y1
    let sx2 = sx2 + x2
    let sy2 = sy2 + y2
    let sxx2 = sxx2 + x2 * x2
    let sxy2 = sxy2 + x2 * y2
  end
  let previous_v1 = v1_now
  let previous_v2 = v2_now
  let index = index + 1
end

* each fit needs an input that spreads over more than 1 mV rms
if n * sxx1 - sx1 * sx1 < n * n * 1e-6 or n * sxx2 - sx2 * sx2 < n * n * 1e-6
  echo "offset bench: the DAC input or v1 does not vary over the cycles"
  quit 1
end

* integ2 transfers the v1 of the same cycle
let integ1_gain = (n * sxy1 - sx1 * sy1) / (n * sxx1 - sx1 * sx1)
let integ1_offset_mv = 1000 * (sy1 - integ1_gain * sx1) / n
let integ2_gain = (n * sxy2 - sx2 * sy2) / (n * sxx2 - sx2 * sx2)
let integ2_offset_mv = 1000 * (sy2 - integ2_gain * sx2) / n
let v1_end_mv = 1000 * (previous_v1 - middle)
let v2_end_mv = 1000 * (previous_v2 - middle)
print integ1_gain integ1_offset_mv integ2_gain integ2_offset_mv v1_end_mv v2_end_mv

let gap_az1_tr1_ns = 1e9 * (tr1_on - az1_off)
let gap_tr1_az1_ns = 1e9 * (az1_on - tr1_off)
let gap_az2_tr2_ns = 1e9 * (tr2_on - az2_off)
let gap_tr2_az2_ns = 1e9 * (az2_on - tr2_off)
print gap_az1_tr1_ns gap_tr1_az1_ns gap_az2_tr2_ns gap_tr2_az2_ns

let bias_ua = -1e6 * bias_current
let clkgen_ua = -1e6 * clkgen_current
let integ1_ua = -1e6 * integ1_current
let integ2_ua = -1e6 * integ2_current
print bias_ua clkgen_ua integ1_ua integ2_ua
.endc
.end

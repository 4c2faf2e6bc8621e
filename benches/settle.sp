Settling of the first integrator in its first transfer
.param vin_volts=1.2 stretch=0 select_vrefp=0

* supply, references and input through their source impedances
vdd avdd 0 {vdd}
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 100
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 100
vin_source vin_s 0 {vin_volts}
rin vin_s vin 1k
iref avdd iref 10u

* clock with 200 ps edges; the low half of clock 6, integ1's first transfer, lasts 62.5 ns plus stretch
vclk_source clk_s 0 pwl(0 0 62.5n 0 62.7n {vdd} 125n {vdd} 125.2n 0
+ 187.5n 0 187.7n {vdd} 250n {vdd} 250.2n 0 312.5n 0 312.7n {vdd} 375n {vdd} 375.2n 0
+ 437.5n 0 437.7n {vdd} 500n {vdd} 500.2n 0 562.5n 0 562.7n {vdd} 625n {vdd} 625.2n 0
+ 687.5n 0 687.7n {vdd} 750n {vdd} 750.2n 0 812.5n 0 812.7n {vdd} 875n {vdd} 875.2n 0
+ 937.5n 0 937.7n {vdd} 1000n {vdd} 1000.2n 0
+ {1062.5n+stretch} 0 {1062.7n+stretch} {vdd} {1125n+stretch} {vdd} {1125.2n+stretch} 0 {1300n+stretch} 0)
rclk clk_s clk 50

* sequencer levels: reset in clocks 0 to 5, cycles from clock 6, decisions held at one reference
vreset reset_int 0 pwl(0 {vdd} 875n {vdd} 875.1n 0)
vrun run 0 pwl(0 0 875n 0 875.1n {vdd})
vstep2 step2 0 0
vhold hold_en 0 0
vdac_p dac_p 0 {vdd*select_vrefp}
vdac_n dac_n 0 {vdd*(1-select_vrefp)}

xbias avdd 0 iref vbn vbp vrefp vrefn vbp_integ asadel_bias
xclkgen avdd 0 clk reset_int step2 hold_en run
+ p1 p1b p1e p1eb p2 p2b p2e p2eb p1d p1db
+ az1 az1b rs rsb tr1 tr1b in1 in1b md1 md1b r01 r01b az2 az2b tr2 tr2b
+ hd hdb hde hdeb a2v a2vb a2m a2mb axm axmb axr0 axr0b axv axvb axr axrb asadel_clkgen
xinteg1 avdd 0 vin vrefn vrefn vrefp vrefn v1 vbn vbp_integ dac_p dac_n
+ az1 az1b rs rsb tr1 tr1b in1 in1b md1 md1b r01 r01b asadel_integ1

* integ1's loads: integ2 samples v1 and the adder adds it, the comparator loads the adder
xinteg2 avdd 0 v1 vrefp vrefn v2 vbn vbp_integ az2 az2b rs rsb tr2 tr2b tr1 tr1b p1 p1b asadel_integ2
xadder avdd 0 vin vrefn vrefn v1 v2 vrefp vrefn y ycm p1d p1db a2v a2vb a2m a2mb tr1 tr1b
+ axm axmb axr0 axr0b axv axvb axr axrb asadel_adder
xcomparator avdd 0 y ycm p2b bit dac_p_out dac_n_out asadel_comparator
cw_v1 v1 0 20f
cw_v2 v2 0 20f

.control
set num_threads=1
save v1 v2 tr1
let half_vector = @vdd[dc] / 2
let middle_vector = (@vrefp_source[dc] + @vrefn_source[dc]) / 2
set half = $&half_vector
set middle = $&middle_vector

foreach volts 1.2 1.3
  alterparam vin_volts = $volts

  * the clocked run, read 55 ns into the transfer or at its end
  alterparam stretch = 0
  reset
  tran 1n 1.3u
  meas tran transfer_start when v(tr1) = $half rise = 1 td = 900n
  meas tran transfer_end when v(tr1) = $half fall = 1 td = 900n
  let transfer_length = transfer_end - transfer_start
  let read_time = transfer_start + 55n
  if transfer_length < 55n
    let read_time = transfer_end - 0.2n
  end
  meas tran v1_read find v(v1) at = $&read_time
  set read_value = $&v1_read
  set transfer_value = $&transfer_length

  * the same start and step with the transfer stretched until v1 stops moving
  * the final value is read 5 ns before the transfer ends, clear of the clock edge
  alterparam stretch = 337.5n
  reset
  tran 1n 1.7u
  meas tran long_end when v(tr1) = $half fall = 1 td = 900n
  let final_time = long_end - 5n
  let drift_time = long_end - 55n
  meas tran v1_final find v(v1) at = $&final_time
  meas tran v1_drift find v(v1) at = $&drift_time

  let step_size = v1_final - $middle
  let settle_error = 100 * abs($read_value - v1_final) / abs(step_size)
  let drift = 100 * abs(v1_final - v1_drift) / abs(step_size)
  if $volts = 1.2
    let transfer_ns = $transfer_value * 1e9
    let step_mv = step_size * 1000
    let error_pct = settle_error
    let final_drift_pct = drift
    print transfer_ns step_mv error_pct final_drift_pct
  else
    let step_450_mv = step_size * 1000
    let error_450_pct = settle_error
    print step_450_mv error_450_pct
  end
end

* zeros against vmid: integ1 from the mean of a transfer to each reference at vin = vmid,
* integ2 from its first transfer, which moves no charge
alterparam stretch = 0
alterparam vin_volts = 0.9
foreach reference 0 1
  alterparam select_vrefp = $reference
  reset
  tran 1n 1.3u
  meas tran zero_transfer_start when v(tr1) = $half rise = 1 td = 900n
  let zero_read_time = zero_transfer_start + 55n
  meas tran v1_zero_read find v(v1) at = $&zero_read_time
  meas tran v2_zero_read find v(v2) at = 998n
  if $reference = 0
    set v1_to_vrefn = $&v1_zero_read
  else
    let integ1_zero_mv = 1000 * (($v1_to_vrefn + v1_zero_read) / 2 - $middle)
    let integ2_zero_mv = 1000 * (v2_zero_read - $middle)
    print integ1_zero_mv integ2_zero_mv
  end
end
.endc
.end

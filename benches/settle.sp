Settling of the first integrator in its first transfer and inside a conversion
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vin_volts=0.9 stretch=0 long_clock=6
.param decision1=0 decision2=0 decision3=0 decision4=0 decision5=0 decision6=0
.param decision7=0 decision8=0 decision9=0 decision10=0 decision11=0 decision12=0

* supply, references and input through their source impedances
vdd avdd 0 {vdd}
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 100
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 100
vin_source vin_s 0 {vin_volts}
rin vin_s vin 1k
iref avdd iref 10u

* clock with 200 ps edges, stretching the low half of clock long_clock, a transfer of integ1, by stretch
.func late(clock) {clock >= long_clock ? stretch : 0}
vclk_source clk_s 0 pwl(0 0 62.5n 0 62.7n {vdd} 125n {vdd} 125.2n 0 187.5n 0 187.7n {vdd} 250n {vdd}
+ 250.2n 0 312.5n 0 312.7n {vdd} 375n {vdd} 375.2n 0 437.5n 0 437.7n {vdd} 500n {vdd} 500.2n 0
+ 562.5n 0 562.7n {vdd} 625n {vdd} 625.2n 0 687.5n 0 687.7n {vdd} 750n {vdd} 750.2n 0 812.5n 0
+ 812.7n {vdd} 875n {vdd} 875.2n 0 937.5n 0 937.7n {vdd} 1000n {vdd} 1000.2n 0 {1062.5n+late(6)} 0
+ {1062.7n+late(6)} {vdd} {1125n+late(6)} {vdd} {1125.2n+late(6)} 0 {1187.5n+late(7)} 0
+ {1187.7n+late(7)} {vdd} {1250n+late(7)} {vdd} {1250.2n+late(7)} 0 {1312.5n+late(8)} 0
+ {1312.7n+late(8)} {vdd} {1375n+late(8)} {vdd} {1375.2n+late(8)} 0 {1437.5n+late(9)} 0
+ {1437.7n+late(9)} {vdd} {1500n+late(9)} {vdd} {1500.2n+late(9)} 0 {1562.5n+late(10)} 0
+ {1562.7n+late(10)} {vdd} {1625n+late(10)} {vdd} {1625.2n+late(10)} 0 {1687.5n+late(11)} 0
+ {1687.7n+late(11)} {vdd} {1750n+late(11)} {vdd} {1750.2n+late(11)} 0 {1812.5n+late(12)} 0
+ {1812.7n+late(12)} {vdd} {1875n+late(12)} {vdd} {1875.2n+late(12)} 0 {1937.5n+late(13)} 0
+ {1937.7n+late(13)} {vdd} {2000n+late(13)} {vdd} {2000.2n+late(13)} 0 {2062.5n+late(14)} 0
+ {2062.7n+late(14)} {vdd} {2125n+late(14)} {vdd} {2125.2n+late(14)} 0 {2187.5n+late(15)} 0
+ {2187.7n+late(15)} {vdd} {2250n+late(15)} {vdd} {2250.2n+late(15)} 0 {2312.5n+late(16)} 0
+ {2312.7n+late(16)} {vdd} {2375n+late(16)} {vdd} {2375.2n+late(16)} 0 {2437.5n+late(17)} 0
+ {2437.7n+late(17)} {vdd} {2500n+late(17)} {vdd} {2500.2n+late(17)} 0 {2562.5n+late(18)} 0
+ {2562.7n+late(18)} {vdd} {2625n+late(18)} {vdd} {2625.2n+late(18)} 0)
rclk clk_s clk 50

* sequencer levels through its output drivers: reset in clocks 0 to 5, cycles from clock 6
vreset_d reset_d 0 pwl(0 {vdd} 875n {vdd} 875.1n 0)
vrun_d run_d 0 pwl(0 0 875n 0 875.1n {vdd})
xreset_buffer reset_d 0 0 avdd avdd reset_int sky130_fd_sc_hd__buf_2
xrun_buffer run_d 0 0 avdd avdd run sky130_fd_sc_hd__buf_2
xstep2_buffer 0 0 0 avdd avdd step2 sky130_fd_sc_hd__buf_2
xhold_buffer 0 0 0 avdd avdd hold_en sky130_fd_sc_hd__buf_2

* decisions of clocks 6 to 17 (1 selects vrefp), driven as the decision latch would through real gates,
* each changing 3 ns after the clock edge that ends the transfer before it
vselect_p select_p 0 pwl(0 {vdd*decision1} 1065.5n {vdd*decision1} 1065.6n {vdd*decision2}
+ 1190.5n {vdd*decision2} 1190.6n {vdd*decision3} 1315.5n {vdd*decision3} 1315.6n {vdd*decision4}
+ 1440.5n {vdd*decision4} 1440.6n {vdd*decision5} 1565.5n {vdd*decision5} 1565.6n {vdd*decision6}
+ 1690.5n {vdd*decision6} 1690.6n {vdd*decision7} 1815.5n {vdd*decision7} 1815.6n {vdd*decision8}
+ 1940.5n {vdd*decision8} 1940.6n {vdd*decision9} 2065.5n {vdd*decision9} 2065.6n {vdd*decision10}
+ 2190.5n {vdd*decision10} 2190.6n {vdd*decision11} 2315.5n {vdd*decision11} 2315.6n {vdd*decision12})
vselect_n select_n 0 pwl(0 {vdd*(1-decision1)} 1065.5n {vdd*(1-decision1)}
+ 1065.6n {vdd*(1-decision2)} 1190.5n {vdd*(1-decision2)} 1190.6n {vdd*(1-decision3)}
+ 1315.5n {vdd*(1-decision3)} 1315.6n {vdd*(1-decision4)} 1440.5n {vdd*(1-decision4)}
+ 1440.6n {vdd*(1-decision5)} 1565.5n {vdd*(1-decision5)} 1565.6n {vdd*(1-decision6)}
+ 1690.5n {vdd*(1-decision6)} 1690.6n {vdd*(1-decision7)} 1815.5n {vdd*(1-decision7)}
+ 1815.6n {vdd*(1-decision8)} 1940.5n {vdd*(1-decision8)} 1940.6n {vdd*(1-decision9)}
+ 2065.5n {vdd*(1-decision9)} 2065.6n {vdd*(1-decision10)} 2190.5n {vdd*(1-decision10)}
+ 2190.6n {vdd*(1-decision11)} 2315.5n {vdd*(1-decision11)} 2315.6n {vdd*(1-decision12)})
xdac_p_buffer select_p 0 0 avdd avdd dac_p sky130_fd_sc_hd__buf_2
xdac_n_buffer select_n 0 0 avdd avdd dac_n sky130_fd_sc_hd__buf_2

xbias avdd 0 iref vbn vbp vrefp vrefn vbp_integ vmid_clamp asadel_bias
xclkgen avdd 0 clk reset_int step2 hold_en run
+ p1 p1b p1e p1eb p2 p2b p2e p2eb p1d p1db
+ az1 az1b rs rsb tr1 tr1b in1 in1b md1 md1b r01 r01b az2 az2b tr2 tr2b
+ hd hdb hde hdeb a2v a2vb a2m a2mb axm axmb axr0 axr0b axv axvb axr axrb asadel_clkgen
xinteg1 avdd 0 vin vrefn vrefn vrefp vrefn v1 vbp_integ vmid_clamp dac_p dac_n
+ az1 az1b rs rsb tr1 tr1b in1 in1b md1 md1b r01 r01b asadel_integ1

* integ1's loads: integ2 samples v1 and the adder adds it, the comparator loads the adder
xinteg2 avdd 0 v1 vrefp vrefn v2 vbp_integ vmid_clamp az2 az2b rs rsb tr2 tr2b tr1 tr1b p1 p1b asadel_integ2
xadder avdd 0 vin vrefn vrefn v1 v2 vrefp vrefn y ycm p1d p1db a2v a2vb a2m a2mb tr1 tr1b
+ axm axmb axr0 axr0b axv axvb axr axrb asadel_adder
xcomparator avdd 0 y ycm p2b bit dac_p_out dac_n_out asadel_comparator
cw_v1 v1 0 20f
cw_v2 v2 0 20f
cw_dac_p dac_p 0 10f
cw_dac_n dac_n 0 10f

.control
set num_threads=1
save v(avdd) v(v1) v(v2) v(tr1)
let middle_vector = (@vrefp_source[dc] + @vrefn_source[dc]) / 2
let supply_vector = @vdd[dc]
let refp_vector = @vrefp_source[dc]
let refn_vector = @vrefn_source[dc]
let half_vector = supply_vector / 2
set middle = $&middle_vector
set refp = $&refp_vector
set refn = $&refn_vector
set supply = $&supply_vector
set half = $&half_vector

* clocked transfers at vin = vmid toward each reference
* they give the transfer length, the start level, the zeros, and the gain and zero that place the inputs
* v1 is taken as started 1 ns before tr1 crosses mid-supply, since the pfets conduct before that crossing
alterparam stretch = 0
alterparam vin_volts = $middle
foreach reference 0 1
  foreach position 1 2 3 4 5 6 7 8 9 10 11 12
    alterparam decision$position = $reference
  end
  reset
  tran 1n 1.3u
  let missing = -1e30
  let transfer_start = missing
  let transfer_end = missing
  let supply_level = missing
  meas tran transfer_start when v(tr1)=$half rise=1 td=900n
  meas tran transfer_end when v(tr1)=$half fall=1 td=900n
  meas tran supply_level avg v(avdd) from=100n to=1.3u
  if transfer_start = missing or transfer_end = missing or supply_level = missing
    echo "settle bench: the clocked transfer was not found"
    quit 1
  end
  let transfer_length = transfer_end - transfer_start
  let read_offset = 55n
  if transfer_length < 55.2n
    let read_offset = transfer_length - 0.2n
  end
  let begin_time = transfer_start - 1n
  let read_time = transfer_start + read_offset
  let v1_begin = missing
  let v1_read = missing
  let v2_before = missing
  meas tran v1_begin find v(v1) at=$&begin_time
  meas tran v1_read find v(v1) at=$&read_time
  meas tran v2_before find v(v2) at=998n
  if v1_begin = missing or v1_read = missing or v2_before = missing
    echo "settle bench: a level of the clocked transfer was not found"
    quit 1
  end
  if $reference = 0
    let transfer_ns = 1e9 * transfer_length
    let start_gap_mv = 1000 * (v1_begin - $middle)
    set read_offset = $&read_offset
    set start_level = $&v1_begin
    set toward_vrefn = $&v1_read
    echo "supply_v = $&supply_level"
    echo "transfer_ns = $&transfer_ns"
    echo "start_gap_mv = $&start_gap_mv"
  else
    let gain = ($toward_vrefn - v1_read) / ($refp - $refn)
    let zero_level = ($toward_vrefn + v1_read) / 2 - $middle
    let integ1_zero_mv = 1000 * zero_level
    let integ2_zero_mv = 1000 * (v2_before - $middle)
    let largest = 0.45 + abs($start_level - $middle)
    set gain = $&gain
    set zero_level = $&zero_level
    set largest = $&largest
    echo "transfer_gain = $&gain"
    echo "integ1_zero_mv = $&integ1_zero_mv"
    echo "integ2_zero_mv = $&integ2_zero_mv"
  end
end

* steps, each a stretched transfer until v1 stops moving, read at 55 ns or the clocked end,
* final value 5 ns before the late end
* vin is placed from the gain and zero; a step more than 1 % off its aim is run again once, aiming
* further by the ratio it missed by, since the step is not linear in vin toward the ends of the swing
* vin stays within the rails, and a step that needs more is run at the rail and printed as it came
alterparam stretch = 337.5n
set step_cases = ( 1 2 3 4 5 6 )
* a configuration whose rows read only the 400 mV figure sets settle_400_only and skips the larger steps
if $?settle_400_only
  set step_cases = ( 1 2 )
end
foreach index $step_cases
  if $index = 1
    set case = rise_400
    set wanted = 0.4
  end
  if $index = 2
    set case = fall_400
    set wanted = -0.4
  end
  if $index = 3
    set case = rise_450
    set wanted = 0.45
  end
  if $index = 4
    set case = fall_450
    set wanted = -0.45
  end
  if $index = 5
    set case = rise_largest
    set wanted = $largest
  end
  if $index = 6
    set case = fall_largest
    set wanted = -$largest
  end
  set reference = 0
  set dac_level = $refn
  if $wanted < 0
    set reference = 1
    set dac_level = $refp
  end
  set aim = $wanted
  set attempt = 1
  while $attempt < 3
    let input = $dac_level + ($start_level + $aim - $middle - $zero_level) / $gain
    if input < 0
      let input = 0
    end
    if input > $supply
      let input = $supply
    end
    set volts = $&input
    alterparam vin_volts = $volts
    foreach position 1 2 3 4 5 6 7 8 9 10 11 12
      alterparam decision$position = $reference
    end
    reset
    tran 1n 1.7u

    let missing = -1e30
    let case_start = missing
    let long_end = missing
    meas tran case_start when v(tr1)=$half rise=1 td=900n
    meas tran long_end when v(tr1)=$half fall=1 td=900n
    if case_start = missing or long_end = missing
      echo "settle bench: the stretched transfer of $case was not found"
      quit 1
    end
    let begin_time = case_start - 1n
    let read_time = case_start + $read_offset
    let final_time = long_end - 5n
    let drift_time = long_end - 55n
    let v1_start = missing
    let v1_read = missing
    let v1_final = missing
    let v1_drift = missing
    meas tran v1_start find v(v1) at=$&begin_time
    meas tran v1_read find v(v1) at=$&read_time
    meas tran v1_final find v(v1) at=$&final_time
    meas tran v1_drift find v(v1) at=$&drift_time
    if v1_start = missing or v1_read = missing or v1_final = missing or v1_drift = missing
      echo "settle bench: a level of $case was not found"
      quit 1
    end

    let step = v1_final - v1_start
    if abs(step) < 1m
      echo "settle bench: v1 did not step in $case"
      quit 1
    end
    let next_attempt = 3
    if $attempt = 1
      if abs(step - $wanted) > 0.01 * abs($wanted) and $volts > 0 and $volts < $supply
        let aim = $aim * $wanted / step
        set aim = $&aim
        let next_attempt = 2
      end
    end
    set attempt = $&next_attempt
  end

  let step_mv = 1000 * step
  let error = 100 * abs(v1_read - v1_final) / abs(step)
  let drift = 100 * abs(v1_final - v1_drift) / abs(step)
  set error_{$case} = $&error
  set drift_{$case} = $&drift
  echo "vin_{$case}_v = $volts"
  echo "step_{$case}_mv = $&step_mv"
  echo "error_{$case}_pct = $&error"
end

* steps inside a conversion at 8 MHz from a reset, with the decisions that the conversion deck made at
* each case's input at tt with the extracted first integrator, and only the measured transfer stretched
* the transfers before it leave vmid_clamp and the bias lines where a running conversion has them
* vin is placed for a 400 mV step as above and is not aimed again, since another input would call for
* other decisions
foreach index 1 2
  if $index = 1
    set case = fall_frame
    set wanted = -0.4
    set dac_level = $refp
    set measured_clock = 15
    let position = 0
    foreach level 0 0 1 0 0 0 0 0 0 1 1 1
      let position = position + 1
      alterparam decision$&position = $level
    end
  end
  if $index = 2
    set case = rise_frame
    set wanted = 0.4
    set dac_level = $refn
    set measured_clock = 16
    let position = 0
    foreach level 1 1 1 0 1 1 1 1 1 1 0 0
      let position = position + 1
      alterparam decision$&position = $level
    end
  end
  let input = $dac_level + ($start_level + $wanted - $middle - $zero_level) / $gain
  if input < 0
    let input = 0
  end
  if input > $supply
    let input = $supply
  end
  set volts = $&input
  alterparam vin_volts = $volts
  alterparam long_clock = $measured_clock
  reset
  let fall_time = 125n * ($measured_clock + 2)
  let stop_time = fall_time + 62.5n + 337.5n + 20n
  set clock_fall = $&fall_time
  tran 1n $&stop_time

  let missing = -1e30
  let case_start = missing
  let long_end = missing
  let search_from = $clock_fall - 20n
  meas tran case_start when v(tr1)=$half rise=1 td=$&search_from
  meas tran long_end when v(tr1)=$half fall=1 td=$&search_from
  if case_start = missing or long_end = missing
    echo "settle bench: the stretched transfer of $case was not found"
    quit 1
  end
  let begin_time = case_start - 1n
  let read_time = case_start + $read_offset
  let final_time = long_end - 5n
  let drift_time = long_end - 55n
  let v1_start = missing
  let v1_read = missing
  let v1_final = missing
  let v1_drift = missing
  meas tran v1_start find v(v1) at=$&begin_time
  meas tran v1_read find v(v1) at=$&read_time
  meas tran v1_final find v(v1) at=$&final_time
  meas tran v1_drift find v(v1) at=$&drift_time
  if v1_start = missing or v1_read = missing or v1_final = missing or v1_drift = missing
    echo "settle bench: a level of $case was not found"
    quit 1
  end

  * a step far from its aim means that the decisions were not the ones the case stands for
  let step = v1_final - v1_start
  if abs(step - $wanted) > 0.25 * abs($wanted)
    let step_mv = 1000 * step
    echo "settle bench: v1 stepped by $&step_mv mV in $case, far from its aim"
    quit 1
  end

  let step_mv = 1000 * step
  let error = 100 * abs(v1_read - v1_final) / abs(step)
  let drift = 100 * abs(v1_final - v1_drift) / abs(step)
  set error_{$case} = $&error
  set drift_{$case} = $&drift
  echo "vin_{$case}_v = $volts"
  echo "step_{$case}_mv = $&step_mv"
  echo "error_{$case}_pct = $&error"
end

* figures, each the worse of its two polarities, and for 400 mV also of the steps inside a conversion
let worse = $error_rise_400
foreach value $error_fall_400 $error_rise_frame $error_fall_frame
  if $value > worse
    let worse = $value
  end
end
echo "error_pct = $&worse"
if $?error_rise_450
  let worse = $error_rise_450
  if $error_fall_450 > worse
    let worse = $error_fall_450
  end
  echo "error_450_pct = $&worse"
  let worse = $error_rise_largest
  if $error_fall_largest > worse
    let worse = $error_fall_largest
  end
  echo "error_largest_pct = $&worse"
end
let worse = 0
foreach value $drift_rise_400 $drift_fall_400 $drift_rise_frame $drift_fall_frame
  if $value > worse
    let worse = $value
  end
end
if $?drift_rise_450
  foreach value $drift_rise_450 $drift_fall_450 $drift_rise_largest $drift_fall_largest
    if $value > worse
      let worse = $value
    end
  end
end
echo "final_drift_pct = $&worse"
.endc
.end

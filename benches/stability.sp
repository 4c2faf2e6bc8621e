Loop gain and high-gain window of the integrator amplifiers
.param phase_one=0 phase_two=1 resetting=0 drive_g1=0 drive_v1=0 drive_g2=0 drive_v2=0 servo1=1 servo2=0
+ force1=0 force2=0

* supply, references and bias current through their source impedances
vdd avdd 0 {vdd}
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 100
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 100
vmiddle middle 0 {(vrefp + vrefn)/2}
rin middle vin 1k
iref avdd iref 10u

* switch phases held at the levels of one configuration, step 1 with integ1's DAC on vrefp
* phase 2: integ1 transfers and integ2 auto-zeroes; phase 1: integ1 auto-zeroes and integ2 transfers;
* phase 1 in reset: both inverters shorted, both auto-zeroed
vaz1 az1 0 {vdd*max(phase_one, resetting)}
vaz1b az1b 0 {vdd*(1 - max(phase_one, resetting))}
vrs rs 0 {vdd*resetting}
vrsb rsb 0 {vdd*(1 - resetting)}
vtr1 tr1 0 {vdd*phase_two}
vtr1b tr1b 0 {vdd*(1 - phase_two)}
vin1 in1 0 {vdd*phase_one}
vin1b in1b 0 {vdd*(1 - phase_one)}
vmd1 md1 0 0
vmd1b md1b 0 {vdd}
vr01 r01 0 0
vr01b r01b 0 {vdd}
vaz2 az2 0 {vdd*max(phase_two, resetting)}
vaz2b az2b 0 {vdd*(1 - max(phase_two, resetting))}
vtr2 tr2 0 {vdd*phase_one*(1 - resetting)}
vtr2b tr2b 0 {vdd*(1 - phase_one*(1 - resetting))}
vp1 p1 0 {vdd*phase_one}
vp1b p1b 0 {vdd*(1 - phase_one)}
vp1d p1d 0 {vdd*phase_one}
vp1db p1db 0 {vdd*(1 - phase_one)}
va2v a2v 0 {vdd*phase_one*(1 - resetting)}
va2vb a2vb 0 {vdd*(1 - phase_one*(1 - resetting))}
va2m a2m 0 {vdd*max(phase_two, resetting)}
va2mb a2mb 0 {vdd*(1 - max(phase_two, resetting))}
vaxm axm 0 {vdd*phase_one}
vaxmb axmb 0 {vdd*(1 - phase_one)}
vaxr0 axr0 0 0
vaxr0b axr0b 0 {vdd}
vaxv axv 0 {vdd*phase_two}
vaxvb axvb 0 {vdd*(1 - phase_two)}
vaxr axr 0 0
vaxrb axrb 0 {vdd}
vdac_p dac_p 0 {vdd}
vdac_n dac_n 0 0

xbias avdd 0 iref vbn vbp vrefp vrefn vbp_integ vmid_clamp asadel_bias
xinteg1 avdd 0 vin vrefn vrefn vrefp vrefn v1 vbp_integ vmid_clamp dac_p dac_n
+ az1 az1b rs rsb tr1 tr1b in1 in1b md1 md1b r01 r01b asadel_integ1
xinteg2 avdd 0 v1 vrefp vrefn v2 vbp_integ vmid_clamp az2 az2b rs rsb tr2 tr2b tr1 tr1b p1 p1b asadel_integ2
xadder avdd 0 vin vrefn vrefn v1 v2 vrefp vrefn y ycm p1d p1db a2v a2vb a2m a2mb tr1 tr1b
+ axm axmb axr0 axr0b axv axvb axr axrb asadel_adder
cw_v1 v1 0 20f
cw_v2 v2 0 20f

* operating point: a 1 TH inductor from a servo holds each inverter input, open for AC
* the servo puts the output on its target in transfer and the input on the output otherwise
* it is held within the rails, since an input above the supply opens the reset switch's pfet and gives a false solution
* in transfer the input is the output plus 1000 times its error, which leaves the output within 0.3 mV of its target
* a servo that added the error to the input itself left a singular operating point wherever the inverter saturates,
* and gmin and source stepping then failed at ss_hot and ff_hot
* the summing nodes and the adder's top plates float on capacitors, so inductors give them their levels
vtarget1 target1 0 {(vrefp + vrefn)/2}
vtarget2 target2 0 {(vrefp + vrefn)/2}
bservo1 servo1 0 v = min(max(v(v1) + {servo1}*1000*(v(v1) - v(target1)), 0), {vdd})
bservo2 servo2 0 v = min(max(v(v2) + {servo2}*1000*(v(v2) - v(target2)), 0), {vdd})
rservo1 servo1 servo1_coil {1m + force1*1e15}
lservo1 servo1_coil xinteg1.g 1T
rservo2 servo2 servo2_coil {1m + force2*1e15}
lservo2 servo2_coil xinteg2.g 1T

* for the gain windows the servo lets go and a source drives the inverter input directly
vforce1 force1 0 {(vrefp + vrefn)/2}
rforce1 force1 xinteg1.g {1e15 - force1*(1e15 - 1m)}
vforce2 force2 0 {(vrefp + vrefn)/2}
rforce2 force2 xinteg2.g {1e15 - force2*(1e15 - 1m)}
lsumming1 middle xinteg1.x 1T
lsumming2 middle xinteg2.x 1T
ltop_y vrefp y 1T
ltop_ycm vrefp ycm 1T

* loop break: each inverter's input g and output are driven for AC through 1 F, one at a time,
* and the currents give the two-port admittances y11, y21 (input driven) and y12, y22 (output driven)
* the return ratio of the inverter's transconductance gm is then T = -gm y12 / (y11 y22 - y12 (y21 - gm)),
* with gm the real part of y21 at 10 kHz where the capacitors pass nothing
vdrive_g1 drive_g1 0 dc 0 ac {drive_g1}
cdrive_g1 drive_g1 xinteg1.g 1
vdrive_v1 drive_v1 0 dc 0 ac {drive_v1}
cdrive_v1 drive_v1 v1 1
vdrive_g2 drive_g2 0 dc 0 ac {drive_g2}
cdrive_g2 drive_g2 xinteg2.g 1
vdrive_v2 drive_v2 0 dc 0 ac {drive_v2}
cdrive_v2 drive_v2 v2 1

.control
set num_threads=1
let middle_vector = (@vrefp_source[dc] + @vrefn_source[dc]) / 2
set middle = $&middle_vector
let missing = -1e30
set failed = 0

* high-gain windows, each inverter in its transfer configuration with its input driven, the other one's input
* held at vmid so that no servo takes part in the sweep, first across the
* rails in 5 mV steps to find the inputs that put the output 0.55 V either side of vmid, then between them
* in 0.05 mV steps; the window is the run of output levels about the gain peak where abs(dv/dg) is 35 dB or more
foreach stage 1 2
  if $stage = 1
    alterparam phase_one = 0
    alterparam phase_two = 1
    alterparam servo1 = 0
    alterparam servo2 = 0
    alterparam force1 = 1
    alterparam force2 = 1
    set swing_low = -292
    set swing_high = 320
  else
    alterparam phase_one = 1
    alterparam phase_two = 0
    alterparam servo1 = 0
    alterparam servo2 = 0
    alterparam force1 = 1
    alterparam force2 = 1
    set swing_low = -269
    set swing_high = 223
  end
  alterparam resetting = 0
  reset
  let supply_level = @vdd[dc]
  dc vforce$stage 0 $&supply_level 5m
  if $stage = 1
    let output = v(v1)
  else
    let output = v(v2)
  end
  let high_output = $middle + 0.55
  let low_output = $middle - 0.55
  let input_low = missing
  let input_high = missing
  meas dc input_low when output=$&high_output fall=1
  meas dc input_high when output=$&low_output fall=1
  if input_low = missing or input_high = missing
    echo "stability bench: integ$stage output does not cross vmid +- 0.55 V"
    quit 1
  end
  let sweep_low = input_low - 5m
  let sweep_high = input_high + 5m
  dc vforce$stage $&sweep_low $&sweep_high 0.05m
  if $stage = 1
    let output = v(v1)
  else
    let output = v(v2)
  end
  let gain_db = db(abs(deriv(output)) + 1e-9)
  let count = length(gain_db)
  let peak = 0
  let index = 1
  while index < count
    if gain_db[index] > gain_db[peak]
      let peak = index
    end
    let index = index + 1
  end
  let low_end = peak
  let high_end = peak
  if gain_db[peak] >= 35
    while low_end > 0
      if gain_db[low_end - 1] < 35
        break
      end
      let low_end = low_end - 1
    end
    while high_end < count - 1
      if gain_db[high_end + 1] < 35
        break
      end
      let high_end = high_end + 1
    end
  end

  * the output falls as the input rises, so the high end of the run is the low end of the window
  let window_low_mv = 1000 * (output[high_end] - $middle)
  let window_high_mv = 1000 * (output[low_end] - $middle)
  let peak_gain_db = gain_db[peak]
  let margin = window_high_mv - $swing_high
  if $swing_low - window_low_mv < margin
    let margin = $swing_low - window_low_mv
  end
  echo "integ{$stage}_peak_gain_db = $&peak_gain_db"
  echo "integ{$stage}_window_low_mv = $&window_low_mv"
  echo "integ{$stage}_window_high_mv = $&window_high_mv"
  echo "integ{$stage}_window_margin_mv = $&margin"
end
alterparam force1 = 0
alterparam force2 = 0

* loop gains: configurations phase 2, phase 1 and reset in that order, so that each reset loop
* takes gm from its auto-zero loop at the same operating point, where the reset switch is open
set worst = 1000
foreach configuration 2 1 0
  alterparam phase_one = 0
  alterparam phase_two = 0
  alterparam resetting = 0
  if $configuration = 2
    alterparam phase_two = 1
    alterparam servo1 = 1
    alterparam servo2 = 0
  end
  if $configuration = 1
    alterparam phase_one = 1
    alterparam servo1 = 0
    alterparam servo2 = 1
  end
  if $configuration = 0
    alterparam phase_one = 1
    alterparam resetting = 1
    alterparam servo1 = 0
    alterparam servo2 = 0
  end
  foreach stage 1 2
    set mode = autozero
    set mode_code = 1
    if $configuration = 0
      set mode = reset
      set mode_code = 0
    end
    if $configuration = 3 - $stage
      set mode = transfer
      set mode_code = 2
    end

    alterparam drive_g1 = 0
    alterparam drive_v1 = 0
    alterparam drive_g2 = 0
    alterparam drive_v2 = 0
    alterparam drive_g$stage = 1
    reset
    ac dec 20 10k 10g
    let y11 = -i(vdrive_g$stage)
    let y21 = -i(vdrive_v$stage)
    set input_plot = $curplot

    alterparam drive_g$stage = 0
    alterparam drive_v$stage = 1
    reset
    ac dec 20 10k 10g
    let y12 = -i(vdrive_g$stage)
    let y22 = -i(vdrive_v$stage)
    let y11 = {$input_plot}.y11
    let y21 = {$input_plot}.y21

    let gm = real(y21[0])
    if $mode_code = 0
      if $stage = 1
        let gm = $gm_autozero_1
      else
        let gm = $gm_autozero_2
      end
    end
    if $mode_code = 1
      set gm_autozero_{$stage} = $&gm
    end
    let loop = -gm * y12 / (y11 * y22 - y12 * (y21 - gm))
    let loop_magnitude = mag(loop)
    let loop_phase = 180 / pi * cph(loop)
    let low_gain_db = db(loop_magnitude[0])
    let high_gain_db = db(loop_magnitude[length(loop_magnitude) - 1])
    echo "integ{$stage}_{$mode}_loop_db = $&low_gain_db"
    if low_gain_db <= 0 or high_gain_db >= 0
      echo "stability bench: integ$stage $mode loop gain does not cross unity, $&low_gain_db dB at 10 kHz and $&high_gain_db dB at 10 GHz"
      echo "integ{$stage}_{$mode}_pm_deg = nan"
      set failed = 1
    else
      let unity = missing
      let phase_at_unity = missing
      meas ac unity when loop_magnitude=1 fall=1
      if unity = missing
        echo "stability bench: integ$stage $mode unity crossing not found"
        quit 1
      end
      meas ac phase_at_unity find loop_phase at=$&unity
      if phase_at_unity = missing
        echo "stability bench: integ$stage $mode phase at unity not found"
        quit 1
      end
      let margin = 180 + phase_at_unity
      let unity_mhz = unity / 1e6
      echo "integ{$stage}_{$mode}_ugf_mhz = $&unity_mhz"
      echo "integ{$stage}_{$mode}_pm_deg = $&margin"
      if margin < $worst
        set worst = $&margin
      end
    end
  end
end
if $failed = 1
  echo "phase_margin_deg = nan"
else
  echo "phase_margin_deg = $worst"
end
let supply_level = @vdd[dc]
echo "supply_v = $&supply_level"
.endc
.end

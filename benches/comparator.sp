Comparator decision bench: clock generator, adder and comparator

* supplies
* the clock generator has its own source so that supply_ua holds the adder and the comparator alone
vdd avdd 0 {vdd}
vclkdd clkdd 0 {vdd}
vss avss 0 0
vrefp_src vrefp_pin 0 {vrefp}
rrefp vrefp_pin vrefp 100
vrefn_src vrefn_pin 0 {vrefn}
rrefn vrefn_pin vrefn 100

* clock and sequencer levels
vclk clk_pin 0 pulse(0 {vdd} 10n 0.2n 0.2n 62.3n 125n)
rclk clk_pin clk 50
vreset reset_int 0 pwl(0 0 1 0)
vstep2 step2 0 pwl(0 0 1 0)
vhold hold_en 0 pwl(0 0 1 0)
vrun run 0 pwl(0 {vdd} 1 {vdd})

* analog inputs
* vin is vmid plus the searched offset, with a preset step before the second decision of a run
vmid vmid_pin 0 {(vrefp + vrefn)/2}
voffset vin_set vmid_pin dc 0
vpreset preset 0 dc 0
bvin vin_pin vin_set v = v(preset)*pwl(time, 0, 1, 150n, 1, 151n, 0, 1, 0)
rvin vin_pin vin 1k
rv1 vmid_pin v1 5k
rv2 vmid_pin v2 5k
rres vmid_pin res 5k
rres0 vmid_pin res0 5k

* the adder takes C1 onto v1 with tr1, as in the core
xclkgen clkdd avss clk reset_int step2 hold_en run
+ p1 p1b p1e p1eb p2 p2b p2e p2eb p1d p1db
+ az1 az1b rs rsb tr1 tr1b in1 in1b md1 md1b r01 r01b az2 az2b tr2 tr2b
+ hd hdb hde hdeb a2v a2vb a2m a2mb axm axmb axr0 axr0b axv axvb axr axrb asadel_clkgen
xadder avdd avss vin res res0 v1 v2 vrefp vrefn y ycm p1d p1db a2v a2vb a2m a2mb tr1 tr1b
+ axm axmb axr0 axr0b axv axvb axr axrb asadel_adder
xcomparator avdd avss y ycm p2b bit dac_p dac_n asadel_comparator

* loads
* three switch gates of integ1 and the wire to it on each reference select, one bridge on bit
cdac_p dac_p 0 50f
cdac_n dac_n 0 50f
cbit bit 0 30f

.control
set num_threads=1
save v(avdd) v(p2b) v(p1d) v(y) v(ycm) v(bit) v(dac_p) v(dac_n) i(vdd)

* kept results, made before the first run so that destroy leaves them
* the clock starts in phase 2 so that the sequencer latches of the clock generator start known
* the first clock clears the adder, and every figure comes from the decision of the third clock
* at ss_hot the second clock's y - ycm still lay 1.1 mV from the third's at the same vin
let tperiod = 125n
let tshort = 10n + 1.5*tperiod - 0.5n
let tlong = 10n + 2.5*tperiod - 0.5n
let tsupply = 10n + tperiod
let tsupply_end = 10n + 2*tperiod
let missing = -1e30
let half = 0
let low = -0.1
let high = 0.1
let step = 0
let middle = 0
let trip = 0
let last = 0
let sample_time = 0
let ydiff_first = 0
let vin_first = 0
let ydiff_trip = 0
let gain = 0
let one_hot = 0
let hot_first = 0
let hot_second = 0
let supply_current = 0
let worst = 0
let failed = 0
let window = 0
let side = 1
let overdrive = 0
let preset_level = 0
let expected = 0
let supply_level = -1
let supply_mean_v = -1

* a step ceiling of 0.2 ns and reltol 1e-5 over every run
* with longer steps the latch stalled at its balance point, or flipped when p1d reset y after it had decided
* looser settings moved the trip point at ff_hot by up to 1.1 mV on y - ycm, as much as the overdrive
set step_ceiling = 0.2n
option reltol=1e-5

* trip point
* vin offsets from vmid, the first two runs also give the gain from vin to y - ycm
while step < 10
  let middle = (low + high)/2
  alter voffset dc = $&middle
  tran 1n $&tlong 0 $step_ceiling
  let half = v(avdd)[0]/2
  if step < 2
    let fire_edge = missing
    meas tran fire_edge when v(p2b)=$&half rise=3 > /dev/null
    if fire_edge = missing
      echo "comparator bench: no third fire edge"
      quit 1
    end
    let sample_time = fire_edge - 0.3n
    let ydiff = v(y) - v(ycm)
    meas tran ydiff_sample find ydiff at=$&sample_time > /dev/null
    if step = 0
      let ydiff_first = ydiff_sample
      let vin_first = middle
    else
      let gain = (ydiff_sample - ydiff_first)/(middle - vin_first)
    end
  end
  if v(bit)[length(v(bit)) - 1] > half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let trip = (low + high)/2
if gain <= 0
  echo "comparator bench: y - ycm does not rise with vin"
  quit 1
end
if abs(trip) > 0.099
  echo "comparator bench: no trip point inside the search range"
  quit 1
end

* zero input
* two decisions at the trip point, each checked at the end of its phase 1
* the supply is taken over the clock between them
alter voffset dc = $&trip
tran 1n $&tlong 0 $step_ceiling
let fire_edge = missing
meas tran fire_edge when v(p2b)=$&half rise=3 > /dev/null
if fire_edge = missing
  echo "comparator bench: no third fire edge"
  quit 1
end
let sample_time = fire_edge - 0.3n
let ydiff = v(y) - v(ycm)
meas tran ydiff_sample find ydiff at=$&sample_time > /dev/null
let ydiff_trip = ydiff_sample
meas tran dac_p_first find v(dac_p) at=$&tshort > /dev/null
meas tran dac_n_first find v(dac_n) at=$&tshort > /dev/null
let last = length(v(bit)) - 1
let hot_first = (dac_p_first gt half) + (dac_n_first gt half)
let hot_second = (v(dac_p)[last] gt half) + (v(dac_n)[last] gt half)
if hot_first = 1 and hot_second = 1
  let one_hot = 1
end
meas tran supply_mean avg i(vdd) from=$&tsupply to=$&tsupply_end > /dev/null
let supply_current = -supply_mean*1e6
meas tran supply_mean_v avg v(avdd) from=$&tsupply to=$&tsupply_end > /dev/null
let supply_level = supply_mean_v
destroy all

* decisions 1 mV either side of the trip point, each from the opposite bit
* a decision counts only if bit last crosses between fire and p1d and ends the clock on the right side
while side > -2
  let overdrive = trip + side*1m/gain
  let preset_level = -0.2*side
  alter voffset dc = $&overdrive
  alter vpreset dc = $&preset_level
  tran 1n $&tlong 0 $step_ceiling
  let fire_rise = missing
  let p1d_rise = missing
  let bit_cross = missing
  meas tran fire_rise when v(p2b)=$&half rise=3 > /dev/null
  meas tran p1d_rise when v(p1d)=$&half rise=3 > /dev/null
  if fire_rise = missing or p1d_rise = missing
    echo "comparator bench: no third fire or p1d edge"
    quit 1
  end
  meas tran bit_cross when v(bit)=$&half cross=last > /dev/null
  let last = length(v(bit)) - 1
  let expected = (side + 1)/2*v(avdd)[0]
  if bit_cross < fire_rise or bit_cross > p1d_rise or abs(v(bit)[last] - expected) > half
    let failed = 1
  else
    if bit_cross - fire_rise > worst
      let worst = bit_cross - fire_rise
    end
  end
  let window = p1d_rise - fire_rise
  destroy all
  let side = side - 2
end

* figures
let offset = ydiff_trip*1e3
echo "offset_mv = $&offset"
if failed = 0
  let decision = worst*1e9
  echo "decision_ns = $&decision"
else
  echo "decision_ns = nan"
end
let window_time = window*1e9
echo "window_ns = $&window_time"
echo "zero_input_one_hot = $&one_hot"
echo "supply_ua = $&supply_current"
if supply_level > 0
  echo "supply_v = $&supply_level"
else
  echo "supply_v = nan"
end
.endc
.end

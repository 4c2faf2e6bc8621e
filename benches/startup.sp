Start-up of the converter from a supply ramp, held in reset
.include $ROOT/spice/asadel_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply, references and input ramp from 0 V to their corner values in 1 us
vdd avdd 0 pwl(0 0 1u {vdd})
vrefp_source vrefp_s 0 pwl(0 0 1u {vrefp})
rrefp vrefp_s vrefp 100
vrefn_source vrefn_s 0 pwl(0 0 1u {vrefn})
rrefn vrefn_s vrefn 100
vin_source vin_s 0 pwl(0 0 1u {(vrefp + vrefn)/2})
rin vin_s vin 1k
iref avdd iref 10u

* clock running from the start, its edges 31.25 ns either side of each multiple of 125 ns
* the clock and the sequencer's levels pass through kit buffers on the ramping supply, as from the routed sequencer
vclk_d clk_d 0 pulse(0 {vdd} 31.25n 200p 200p 62.3n 125n)
xclk_buffer clk_d 0 0 avdd avdd clk_buffered sky130_fd_sc_hd__buf_2
rclk clk_buffered clk 50
vhigh_d high_d 0 {vdd}
xreset_buffer high_d 0 0 avdd avdd reset_int sky130_fd_sc_hd__buf_2
xrun_buffer 0 0 0 avdd avdd run sky130_fd_sc_hd__buf_2
xstep2_buffer 0 0 0 avdd avdd step2 sky130_fd_sc_hd__buf_2
xhold_buffer 0 0 0 avdd avdd hold_en sky130_fd_sc_hd__buf_2

xcore avdd 0 vin vrefp vrefn iref clk reset_int step2 hold_en run bit asadel_core
xbit_load bit 0 0 avdd avdd bit_seen sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(avdd) v(xcore.vbn) v(xcore.vbp) v(xcore.xinteg1.g) v(xcore.xinteg2.g)
tran 125n 8u

let supply_level = -1e30
meas tran supply_level avg v(avdd) from=1u to=8u
if supply_level = -1e30
  echo "startup bench: supply measure failed"
  quit 1
end
echo "supply_v = $&supply_level"
set supply = $&supply_level

* one read per clock, each 31.25 ns into phase 2, where reset holds both integrators auto-zeroed
linearize v(xcore.vbn) v(xcore.vbp) v(xcore.xinteg1.g) v(xcore.xinteg2.g)
let samples = length(time)
if samples < 60
  echo "startup bench: too few reads"
  quit 1
end
let last = samples - 1
let ramp_end = 0
while time[ramp_end] < 1u - 1n
  let ramp_end = ramp_end + 1
end
let worst = 0
let node_index = 1
while node_index < 5
  * a failed let keeps the last node's trace, so each trace starts as one value and its length is checked
  let trace = 0
  if node_index = 1
    let trace = v(xcore.vbn)
    set node = vbn
  end
  if node_index = 2
    let trace = v(xcore.vbp)
    set node = vbp
  end
  if node_index = 3
    let trace = v(xcore.xinteg1.g)
    set node = integ1_g
  end
  if node_index = 4
    let trace = v(xcore.xinteg2.g)
    set node = integ2_g
  end

  if length(trace) < samples
    echo "startup bench: no trace of $node"
    quit 1
  end

  * a line left at a rail has not started, yet it would read as settled
  let final = trace[last]
  if final < 0.1 or final > $supply - 0.1
    echo "startup bench: $node ends at $&final V, within 0.1 V of a rail"
    quit 1
  end

  * settled from the read after the last one more than 5 mV from the final read
  let last_outside = -1
  let index = 0
  while index < samples
    if abs(trace[index] - final) > 5m
      let last_outside = index
    end
    let index = index + 1
  end
  let settle = 0
  if last_outside >= ramp_end
    let settle = time[last_outside + 1] - time[ramp_end]
  end
  if settle > worst
    let worst = settle
  end
  let settle_us = 1e6 * settle
  let final_v = final
  let drift_mv = 1000 * (trace[last] - trace[last - 8])
  echo "settle_{$node}_us = $&settle_us"
  echo "final_{$node}_v = $&final_v"
  echo "drift_{$node}_mv = $&drift_mv"
  let node_index = node_index + 1
end
let settle_us = 1e6 * worst
echo "settle_us = $&settle_us"
.endc
.end

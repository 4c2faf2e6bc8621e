Asadel conversion of DC inputs in back-to-back frames
.include $ROOT/spice/asadel_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply, references, input and bias current through their source impedances
vdd avdd 0 {vdd}
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 100
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 100
* one level a frame, each changed in clock 76 of the frame before, after its last use in step 1
vin_source vin_s 0 pwl(0 0.9)
rin vin_s vin 1k
iref avdd iref 10u

* clock, first falling edge at 125 ns launches clock 0
vclk_source clk_s 0 pulse(0 {vdd} 62.5n 200p 200p 62.3n 125n)
rclk clk_s clk 50

xcore avdd 0 vin vrefp vrefn iref clk reset_int step2 hold_en run bit asadel_core

* sequencer
aclk [clk] [clk_d] logic_in
abit [bit] [bit_d] logic_in
.model logic_in adc_bridge(in_low = {0.4*vdd} in_high = {0.6*vdd} rise_delay = 10p fall_delay = 10p)

arst_n rst_n_d high
aenable enable_d high
.model high d_pullup(load = 0)
.model low d_pulldown(load = 0)

* trim words, most significant bit first
aoffset10 offset10_d low
aoffset9 offset9_d low
aoffset8 offset8_d low
aoffset7 offset7_d low
aoffset6 offset6_d low
aoffset5 offset5_d low
aoffset4 offset4_d low
aoffset3 offset3_d low
aoffset2 offset2_d low
aoffset1 offset1_d low
aoffset0 offset0_d low
again8 gain8_d low
again7 gain7_d low
again6 gain6_d low
again5 gain5_d low
again4 gain4_d low
again3 gain3_d low
again2 gain2_d low
again1 gain1_d low
again0 gain0_d low

acosim [clk_d rst_n_d enable_d bit_d
+ offset10_d offset9_d offset8_d offset7_d offset6_d offset5_d offset4_d offset3_d offset2_d offset1_d offset0_d
+ gain8_d gain7_d gain6_d gain5_d gain4_d gain3_d gain2_d gain1_d gain0_d]
+ [reset_int_d step2_d hold_en_d run_d valid_d
+ code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ raw13_d raw12_d raw11_d raw10_d raw9_d raw8_d raw7_d raw6_d raw5_d raw4_d raw3_d raw2_d raw1_d raw0_d]
+ null asadel_cosim
* the outputs follow the falling clk edge by 2 ns, the clock tree, flop and buffer of a routed sequencer
.model asadel_cosim d_cosim(simulation = "$ROOT/build/cosim/asadel_cosim.so" delay = 2n)

agates [reset_int_d step2_d hold_en_d run_d] [reset_int_q step2_q hold_en_q run_q] logic_out

* output buffers of the routed sequencer, on a digital supply of their own
vdigital dvdd 0 {vdd}
xbuffer_reset reset_int_q 0 0 dvdd dvdd reset_int sky130_fd_sc_hd__buf_2
xbuffer_step2 step2_q 0 0 dvdd dvdd step2 sky130_fd_sc_hd__buf_2
xbuffer_hold hold_en_q 0 0 dvdd dvdd hold_en sky130_fd_sc_hd__buf_2
xbuffer_run run_q 0 0 dvdd dvdd run sky130_fd_sc_hd__buf_2
aresult [valid_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ raw13_d raw12_d raw11_d raw10_d raw9_d raw8_d raw7_d raw6_d raw5_d raw4_d raw3_d raw2_d raw1_d raw0_d]
+ [valid code11_out code10_out code9_out code8_out code7_out code6_out code5_out code4_out code3_out code2_out code1_out code0_out
+ raw13_out raw12_out raw11_out raw10_out raw9_out raw8_out raw7_out raw6_out raw5_out raw4_out raw3_out raw2_out raw1_out raw0_out] logic_out
.model logic_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} input_load = 1f t_rise = 100p t_fall = 100p)

.options klu

.control
set num_threads=1
* trtol stays at the 1 that ngspice sets for decks with XSPICE devices, because looser settings moved the codes
save valid code11_out code10_out code9_out code8_out code7_out code6_out code5_out code4_out code3_out code2_out code1_out code0_out
+ raw13_out raw12_out raw11_out raw10_out raw9_out raw8_out raw7_out raw6_out raw5_out raw4_out raw3_out raw2_out raw1_out raw0_out vdd#branch
let frames = 1
let stop_time = 200n + frames * 10u
tran 5n $&stop_time

* the measures take the names of the bits, so the bridge nodes carry a suffix that keeps them apart
* frame k runs clocks 0 to 79 from 187.5 ns + k 10 us, and valid is high during its clock 77
let frame = 0
while frame < frames
  let frame_start = 187.5n + frame * 10u
  let frame_end = frame_start + 10u
  let before_time = frame_start + 9512.5n
  let read_time = frame_start + 9662.5n
  meas tran valid_before find v(valid) at = $&before_time
  meas tran valid_during find v(valid) at = $&read_time
  meas tran code11 find v(code11_out) at = $&read_time
  meas tran code10 find v(code10_out) at = $&read_time
  meas tran code9 find v(code9_out) at = $&read_time
  meas tran code8 find v(code8_out) at = $&read_time
  meas tran code7 find v(code7_out) at = $&read_time
  meas tran code6 find v(code6_out) at = $&read_time
  meas tran code5 find v(code5_out) at = $&read_time
  meas tran code4 find v(code4_out) at = $&read_time
  meas tran code3 find v(code3_out) at = $&read_time
  meas tran code2 find v(code2_out) at = $&read_time
  meas tran code1 find v(code1_out) at = $&read_time
  meas tran code0 find v(code0_out) at = $&read_time
  meas tran raw13 find v(raw13_out) at = $&read_time
  meas tran raw12 find v(raw12_out) at = $&read_time
  meas tran raw11 find v(raw11_out) at = $&read_time
  meas tran raw10 find v(raw10_out) at = $&read_time
  meas tran raw9 find v(raw9_out) at = $&read_time
  meas tran raw8 find v(raw8_out) at = $&read_time
  meas tran raw7 find v(raw7_out) at = $&read_time
  meas tran raw6 find v(raw6_out) at = $&read_time
  meas tran raw5 find v(raw5_out) at = $&read_time
  meas tran raw4 find v(raw4_out) at = $&read_time
  meas tran raw3 find v(raw3_out) at = $&read_time
  meas tran raw2 find v(raw2_out) at = $&read_time
  meas tran raw1 find v(raw1_out) at = $&read_time
  meas tran raw0 find v(raw0_out) at = $&read_time
  meas tran supply_current avg i(vdd) from = $&frame_start to = $&frame_end
  let frame = frame + 1
end
rusage totiter trantime
.endc
.end

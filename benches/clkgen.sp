Clock generator gaps in the converter
.include $ROOT/spice/asadel_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply, references, input and bias current through their source impedances
vdd avdd 0 {vdd}
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 100
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 100
vin_source vin_s 0 0.7
rin vin_s vin 1k
iref avdd iref 10u

* clock, the falling edge at 125 ns launches clock 0
vclk_source clk_s 0 pulse(0 {vdd} 62.5n 200p 200p 62.3n 125n)
rclk clk_s clk 50

* sequencer levels of a short frame, launched 2 ns after the falling edge
* clocks 0 to 2 reset, 3 to 5 step 1 with the hold in clock 5, 6 and 7 transfer, 8 to 10 step 2, 11 output
vreset_d reset_d 0 pwl(0 {vdd} 502n {vdd} 502.1n 0 877n 0 877.1n {vdd} 1127n {vdd} 1127.1n 0 1502n 0 1502.1n {vdd})
vrun_d run_d 0 pwl(0 0 502n 0 502.1n {vdd} 877n {vdd} 877.1n 0 1127n 0 1127.1n {vdd} 1502n {vdd} 1502.1n 0)
vstep2_d step2_d 0 pwl(0 0 877n 0 877.1n {vdd} 1502n {vdd} 1502.1n 0)
vhold_d hold_d 0 pwl(0 0 752n 0 752.1n {vdd} 877n {vdd} 877.1n 0)

* output drivers of the sequencer
xreset_buffer reset_d 0 0 avdd avdd reset_int sky130_fd_sc_hd__buf_2
xrun_buffer run_d 0 0 avdd avdd run sky130_fd_sc_hd__buf_2
xstep2_buffer step2_d 0 0 avdd avdd step2 sky130_fd_sc_hd__buf_2
xhold_buffer hold_d 0 0 avdd avdd hold_en sky130_fd_sc_hd__buf_2

xcore avdd 0 vin vrefp vrefn iref clk reset_int step2 hold_en run bit asadel_core

* the sequencer's input gate on bit
xbit_load bit 0 0 avdd avdd bit_seen sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(avdd)
+ v(xcore.az1) v(xcore.az1b) v(xcore.tr1) v(xcore.tr1b) v(xcore.az2) v(xcore.az2b) v(xcore.tr2) v(xcore.tr2b)
+ v(xcore.rs) v(xcore.rsb) v(xcore.in1) v(xcore.in1b) v(xcore.md1) v(xcore.md1b) v(xcore.r01) v(xcore.r01b)
+ v(xcore.p1) v(xcore.p1b) v(xcore.a2v) v(xcore.a2vb) v(xcore.a2m) v(xcore.a2mb)
+ v(xcore.axm) v(xcore.axmb) v(xcore.axr0) v(xcore.axr0b) v(xcore.axv) v(xcore.axvb) v(xcore.axr) v(xcore.axrb)
+ v(xcore.xinteg1.dp) v(xcore.xinteg1.dpn) v(xcore.xinteg1.dn) v(xcore.xinteg1.dnn)
tran 0.05n 1690n 0 0.5n

let supply_level = -1
meas tran supply_level avg v(avdd) from=200n to=1690n
if supply_level < 0
  echo "clkgen bench: supply measure failed"
  quit 1
end
echo "supply_v = $&supply_level"

* each phase as a true line and its complement, for the gap script
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(avdd)
+ v(xcore.az1) v(xcore.az1b) v(xcore.tr1) v(xcore.tr1b) v(xcore.az2) v(xcore.az2b) v(xcore.tr2) v(xcore.tr2b)
+ v(xcore.rs) v(xcore.rsb) v(xcore.in1) v(xcore.in1b) v(xcore.md1) v(xcore.md1b) v(xcore.r01) v(xcore.r01b)
+ v(xcore.p1) v(xcore.p1b) v(xcore.a2v) v(xcore.a2vb) v(xcore.a2m) v(xcore.a2mb)
+ v(xcore.axm) v(xcore.axmb) v(xcore.axr0) v(xcore.axr0b) v(xcore.axv) v(xcore.axvb) v(xcore.axr) v(xcore.axrb)
+ v(xcore.xinteg1.dp) v(xcore.xinteg1.dpn) v(xcore.xinteg1.dn) v(xcore.xinteg1.dnn)
.endc
.end

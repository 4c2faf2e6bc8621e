.subckt asadel_core avdd avss vin vrefp vrefn iref clk reset_int step2 hold_en run bit

xbias avdd avss iref vbn vbp vrefp vrefn vbp_integ vmid_clamp asadel_bias

xclkgen avdd avss clk reset_int step2 hold_en run
+ p1 p1b p1e p1eb p2 p2b p2e p2eb p1d p1db
+ az1 az1b rs rsb tr1 tr1b in1 in1b md1 md1b r01 r01b az2 az2b tr2 tr2b
+ hd hdb hde hdeb a2v a2vb a2m a2mb axm axmb axr0 axr0b axv axvb axr axrb asadel_clkgen

xinteg1 avdd avss vin res res0 vrefp vrefn v1 vbp_integ vmid_clamp dac_p dac_n
+ az1 az1b rs rsb tr1 tr1b in1 in1b md1 md1b r01 r01b asadel_integ1

* integ2 samples v1 on the same line that starts integ1's transfer
xinteg2 avdd avss v1 vrefp vrefn v2 vbp_integ vmid_clamp az2 az2b rs rsb tr2 tr2b tr1 tr1b p1 p1b asadel_integ2

xhold avdd avss v2 vrefp vrefn res res0 vbn vbp hd hdb hde hdeb asadel_hold

xadder avdd avss vin res res0 v1 v2 vrefp vrefn y ycm p1d p1db a2v a2vb a2m a2mb tr1 tr1b
+ axm axmb axr0 axr0b axv axvb axr axrb asadel_adder

xcomparator avdd avss y ycm p2b bit dac_p dac_n asadel_comparator

* wire estimates between the blocks
cw_v1 v1 avss 20f
cw_v2 v2 avss 20f
cw_res res avss 15f
cw_res0 res0 avss 15f
cw_dac_p dac_p avss 10f
cw_dac_n dac_n avss 10f
.ends asadel_core

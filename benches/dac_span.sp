dac_span: lsb array span and top-plate gain of the split array

* supplies, reference and ground return
vdd vdd_src 0 {vdd}
rvdd vdd_src VDDA 1
rvss VSSA 0 1
vref vref_src 0 {vref}
rvref vref_src VREF 10

* both inputs at the common mode, sampled once
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src VINP 1k
rinn inn_src VINN 1k
vsample sample_src 0 pwl(0 0 10n 0 11n {vdd} 210n {vdd} 211n 0)
rsample sample_src sample_in 50
xbufs sample sample_in VDDA VSSA sg13g2_buf_2
xsampler VINP VINN TOPP TOPN LSBP LSBN sample VREF VDDA VSSA sampler

* code steps on the n side, from midscale: bit 4 at 300 ns, lsb count 0 to 15 at 400 ns, bit 11 off at 500 ns
* the p side takes the complement
vunit unit_src 0 pwl(0 0 300n 0 301n {vdd})
vcount count_src 0 pwl(0 0 400n 0 401n {vdd})
vmsb msb_src 0 pwl(0 {vdd} 500n {vdd} 501n 0)
vunitb unitb_src 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vcountb countb_src 0 pwl(0 {vdd} 400n {vdd} 401n 0)
vmsbb msbb_src 0 pwl(0 0 500n 0 501n {vdd})
runit unit_src unit 50
rcount count_src count 50
rmsb msb_src msb 50
runitb unitb_src unitb 50
rcountb countb_src countb 50
rmsbb msbb_src msbb 50

* p array
xarrp TOPP LSBP bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bph bpq VSSA dac_array
xip11 ip11 msbb VDDA VSSA sg13g2_inv_1
xip10 ip10 VDDA VDDA VSSA sg13g2_inv_1
xip9 ip9 VDDA VDDA VSSA sg13g2_inv_1
xip8 ip8 VDDA VDDA VSSA sg13g2_inv_1
xip7 ip7 VDDA VDDA VSSA sg13g2_inv_1
xip6 ip6 VDDA VDDA VSSA sg13g2_inv_1
xip5 ip5 VDDA VDDA VSSA sg13g2_inv_1
xip4 ip4 unitb VDDA VSSA sg13g2_inv_1
xip3 ip3 countb VDDA VSSA sg13g2_inv_1
xip2 ip2 countb VDDA VSSA sg13g2_inv_1
xip1 ip1 countb VDDA VSSA sg13g2_inv_1
xip0 ip0 countb VDDA VSSA sg13g2_inv_1
xiph iph VDDA VDDA VSSA sg13g2_inv_1
xipq ipq VDDA VDDA VSSA sg13g2_inv_1
xdp11 ip11 bp11 VREF VDDA VSSA dac_driver units=128
xdp10 ip10 bp10 VREF VDDA VSSA dac_driver units=64
xdp9 ip9 bp9 VREF VDDA VSSA dac_driver units=32
xdp8 ip8 bp8 VREF VDDA VSSA dac_driver units=16
xdp7 ip7 bp7 VREF VDDA VSSA dac_driver units=8
xdp6 ip6 bp6 VREF VDDA VSSA dac_driver units=4
xdp5 ip5 bp5 VREF VDDA VSSA dac_driver units=2
xdp4 ip4 bp4 VREF VDDA VSSA dac_driver units=1
xdp3 ip3 bp3 VREF VDDA VSSA dac_driver units=8
xdp2 ip2 bp2 VREF VDDA VSSA dac_driver units=4
xdp1 ip1 bp1 VREF VDDA VSSA dac_driver units=2
xdp0 ip0 bp0 VREF VDDA VSSA dac_driver units=1
xdph iph bph VREF VDDA VSSA dac_driver units=1
xdpq ipq bpq VREF VDDA VSSA dac_driver units=1

* n array
xarrn TOPN LSBN bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnh bnq VSSA dac_array
xin11 in11 msb VDDA VSSA sg13g2_inv_1
xin10 in10 VSSA VDDA VSSA sg13g2_inv_1
xin9 in9 VSSA VDDA VSSA sg13g2_inv_1
xin8 in8 VSSA VDDA VSSA sg13g2_inv_1
xin7 in7 VSSA VDDA VSSA sg13g2_inv_1
xin6 in6 VSSA VDDA VSSA sg13g2_inv_1
xin5 in5 VSSA VDDA VSSA sg13g2_inv_1
xin4 in4 unit VDDA VSSA sg13g2_inv_1
xin3 in3 count VDDA VSSA sg13g2_inv_1
xin2 in2 count VDDA VSSA sg13g2_inv_1
xin1 in1 count VDDA VSSA sg13g2_inv_1
xin0 in0 count VDDA VSSA sg13g2_inv_1
xinh inh VSSA VDDA VSSA sg13g2_inv_1
xinq inq VSSA VDDA VSSA sg13g2_inv_1
xdn11 in11 bn11 VREF VDDA VSSA dac_driver units=128
xdn10 in10 bn10 VREF VDDA VSSA dac_driver units=64
xdn9 in9 bn9 VREF VDDA VSSA dac_driver units=32
xdn8 in8 bn8 VREF VDDA VSSA dac_driver units=16
xdn7 in7 bn7 VREF VDDA VSSA dac_driver units=8
xdn6 in6 bn6 VREF VDDA VSSA dac_driver units=4
xdn5 in5 bn5 VREF VDDA VSSA dac_driver units=2
xdn4 in4 bn4 VREF VDDA VSSA dac_driver units=1
xdn3 in3 bn3 VREF VDDA VSSA dac_driver units=8
xdn2 in2 bn2 VREF VDDA VSSA dac_driver units=4
xdn1 in1 bn1 VREF VDDA VSSA dac_driver units=2
xdn0 in0 bn0 VREF VDDA VSSA dac_driver units=1
xdnh inh bnh VREF VDDA VSSA dac_driver units=1
xdnq inq bnq VREF VDDA VSSA dac_driver units=1

xcmp TOPP TOPN VSSA outp outn dip din VSSA VSSA VSSA VSSA VSSA VSSA VDDA VSSA comparator

.ic v(TOPP)={vcm} v(TOPN)={vcm} v(LSBP)={vref} v(LSBN)=0
.save v(TOPP) v(TOPN) v(bn11) v(bn4) v(bn0) v(bp11) v(bp4) v(bp0)
.tran 0.2n 600n

* each step measured 95 ns after its edge
.meas tran n_top0 find v(TOPN) at=295n
.meas tran n_top1 find v(TOPN) at=395n
.meas tran n_top2 find v(TOPN) at=495n
.meas tran n_top3 find v(TOPN) at=595n
.meas tran p_top0 find v(TOPP) at=295n
.meas tran p_top1 find v(TOPP) at=395n
.meas tran p_top2 find v(TOPP) at=495n
.meas tran p_top3 find v(TOPP) at=595n
.meas tran n_unit0 find v(bn4) at=295n
.meas tran n_unit1 find v(bn4) at=395n
.meas tran n_count1 find v(bn0) at=395n
.meas tran n_count2 find v(bn0) at=495n
.meas tran n_msb2 find v(bn11) at=495n
.meas tran n_msb3 find v(bn11) at=595n
.meas tran p_unit0 find v(bp4) at=295n
.meas tran p_unit1 find v(bp4) at=395n
.meas tran p_count1 find v(bp0) at=395n
.meas tran p_count2 find v(bp0) at=495n
.meas tran p_msb2 find v(bp11) at=495n
.meas tran p_msb3 find v(bp11) at=595n

* gain of one unit and of one count, each over its own bottom-plate swing; 15 counts at once for resolution
.meas tran n_unit_gain param='(n_top1-n_top0)/(n_unit1-n_unit0)'
.meas tran n_count_gain param='(n_top2-n_top1)/(n_count2-n_count1)/15'
.meas tran p_unit_gain param='(p_top1-p_top0)/(p_unit1-p_unit0)'
.meas tran p_count_gain param='(p_top2-p_top1)/(p_count2-p_count1)/15'
.meas tran span_units param='16*n_count_gain/n_unit_gain'
.meas tran span_p_units param='16*p_count_gain/p_unit_gain'
* bit 11 carries 128 of the array's 256 units
.meas tran gain_error_n_pct param='100*(1-2*(n_top3-n_top2)/(n_msb3-n_msb2))'
.meas tran gain_error_p_pct param='100*(1-2*(p_top3-p_top2)/(p_msb3-p_msb2))'
.meas tran gain_error_pct param='max(gain_error_n_pct,gain_error_p_pct)'


* bit 11 drivers, 10 to 90% of the swing over ln 9
.meas tran fall_1090 trig v(bn11) val={0.9*vref} fall=1 targ v(bn11) val={0.1*vref} fall=1
.meas tran rise_1090 trig v(bp11) val={0.1*vref} rise=1 targ v(bp11) val={0.9*vref} rise=1
.meas tran driver_fall_tau_ns param='fall_1090/log(9)*1e9'
.meas tran driver_rise_tau_ns param='rise_1090/log(9)*1e9'
.meas tran driver_tau_ns param='max(driver_fall_tau_ns,driver_rise_tau_ns)'

.end

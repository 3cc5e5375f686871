sampling: full-scale steps through 1 kohm, top plates sampled at the end of the two-clock window

* supplies, reference and ground return
vdd vdd_src 0 {vdd}
rvdd vdd_src VDDA 1
rvss VSSA 0 1
vref vref_src 0 {vref}
rvref vref_src VREF 10

* input steps at the start of each window: -1 V, +1 V, -1 V, 0 V differential
.param vfs={vref/2}
vinp inp_src 0 pwl(0 {vcm-vfs} 300n {vcm-vfs} 301n {vcm+vfs} 600n {vcm+vfs} 601n {vcm-vfs} 900n {vcm-vfs} 901n {vcm})
vinn inn_src 0 pwl(0 {vcm+vfs} 300n {vcm+vfs} 301n {vcm-vfs} 600n {vcm-vfs} 601n {vcm+vfs} 900n {vcm+vfs} 901n {vcm})
rinp inp_src VINP 1k
rinn inn_src VINN 1k

* sample from the logic, high from r0 to r2 of each conversion, 50 ohm and 1 ns edges
vsample sample_src 0 pulse(0 {vdd} 0 1n 1n 199n 300n)
rsample sample_src sample_in 50
xbufs sample sample_in VDDA VSSA sg13g2_buf_2

xsampler VINP VINN TOPP TOPN LSBP LSBN sample VREF VDDA VSSA sampler

* p array at the complement of midscale, lsb count 15, half and quarter at VREF
xarrp TOPP LSBP bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bph bpq VSSA dac_array
xip11 ip11 VSSA VDDA VSSA sg13g2_inv_1
xip10 ip10 VDDA VDDA VSSA sg13g2_inv_1
xip9 ip9 VDDA VDDA VSSA sg13g2_inv_1
xip8 ip8 VDDA VDDA VSSA sg13g2_inv_1
xip7 ip7 VDDA VDDA VSSA sg13g2_inv_1
xip6 ip6 VDDA VDDA VSSA sg13g2_inv_1
xip5 ip5 VDDA VDDA VSSA sg13g2_inv_1
xip4 ip4 VDDA VDDA VSSA sg13g2_inv_1
xip3 ip3 VDDA VDDA VSSA sg13g2_inv_1
xip2 ip2 VDDA VDDA VSSA sg13g2_inv_1
xip1 ip1 VDDA VDDA VSSA sg13g2_inv_1
xip0 ip0 VDDA VDDA VSSA sg13g2_inv_1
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

* n array at midscale, lsb count 0, half and quarter at VSSA
xarrn TOPN LSBN bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnh bnq VSSA dac_array
xin11 in11 VDDA VDDA VSSA sg13g2_inv_1
xin10 in10 VSSA VDDA VSSA sg13g2_inv_1
xin9 in9 VSSA VDDA VSSA sg13g2_inv_1
xin8 in8 VSSA VDDA VSSA sg13g2_inv_1
xin7 in7 VSSA VDDA VSSA sg13g2_inv_1
xin6 in6 VSSA VDDA VSSA sg13g2_inv_1
xin5 in5 VSSA VDDA VSSA sg13g2_inv_1
xin4 in4 VSSA VDDA VSSA sg13g2_inv_1
xin3 in3 VSSA VDDA VSSA sg13g2_inv_1
xin2 in2 VSSA VDDA VSSA sg13g2_inv_1
xin1 in1 VSSA VDDA VSSA sg13g2_inv_1
xin0 in0 VSSA VDDA VSSA sg13g2_inv_1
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

* comparator in reset as the top plates' load
xcmp TOPP TOPN VSSA outp outn dip din VSSA VSSA VSSA VSSA VSSA VSSA VDDA VSSA comparator

* top plates and lsb nodes float in hold, where the operating point is taken
.ic v(TOPP)={vcm} v(TOPN)={vcm} v(LSBP)={vref} v(LSBN)=0

.save v(TOPP) v(TOPN) v(inp_src) v(inn_src) v(sample)
.tran 0.2n 1140n

* each window's sample 30 ns after r2, before the comparator's first decision at f2
.meas tran up_topp find v(TOPP) at=530n
.meas tran up_topn find v(TOPN) at=530n
.meas tran up_inp find v(inp_src) at=530n
.meas tran up_inn find v(inn_src) at=530n
.meas tran down_topp find v(TOPP) at=830n
.meas tran down_topn find v(TOPN) at=830n
.meas tran down_inp find v(inp_src) at=830n
.meas tran down_inn find v(inn_src) at=830n
.meas tran cm_topp find v(TOPP) at=1130n
.meas tran cm_topn find v(TOPN) at=1130n
.meas tran cm_inp find v(inp_src) at=1130n
.meas tran cm_inn find v(inn_src) at=1130n
.meas tran lsb param='vref/2048'
.meas tran error_up_lsb param='(up_topp-up_topn-up_inp+up_inn)/lsb'
.meas tran error_down_lsb param='(down_topp-down_topn-down_inp+down_inn)/lsb'
.meas tran error_cm_lsb param='(cm_topp-cm_topn-cm_inp+cm_inn)/lsb'
.meas tran settling_error_lsb param='max(abs(error_up_lsb),abs(error_down_lsb))'

.end

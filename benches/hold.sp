hold: droop of the held top plates over the conversion at +0.95 V

* supplies, reference and ground return
vdd vdd_src 0 {vdd}
rvdd vdd_src VDDA 1
rvss VSSA 0 1
vref vref_src 0 {vref}
rvref vref_src VREF 10

* +0.95 V differential, the top of the tested range
vinp inp_src 0 {vcm+0.475}
vinn inn_src 0 {vcm-0.475}
rinp inp_src VINP 1k
rinn inn_src VINN 1k

* one sampling window, r0 at 10 ns
vsample sample_src 0 pwl(0 0 10n 0 11n {vdd} 210n {vdd} 211n 0)
rsample sample_src sample_in 50
xbufs sample sample_in VDDA VSSA sg13g2_buf_2
xsampler VINP VINN TOPP TOPN LSBP LSBN sample VREF VDDA VSSA sampler

* at r3 the code moves from midscale to 3993, which brings both top plates near the common mode
vcode code_src 0 pwl(0 0 310n 0 311n {vdd})
vcodeb codeb_src 0 pwl(0 {vdd} 310n {vdd} 311n 0)
rcode code_src code 50
rcodeb codeb_src codeb 50

* p array, complement of the n side
xarrp TOPP LSBP bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bph bpq VSSA dac_array
xip11 ip11 VSSA VDDA VSSA sg13g2_inv_1
xip10 ip10 codeb VDDA VSSA sg13g2_inv_1
xip9 ip9 codeb VDDA VSSA sg13g2_inv_1
xip8 ip8 codeb VDDA VSSA sg13g2_inv_1
xip7 ip7 codeb VDDA VSSA sg13g2_inv_1
xip6 ip6 VDDA VDDA VSSA sg13g2_inv_1
xip5 ip5 VDDA VDDA VSSA sg13g2_inv_1
xip4 ip4 codeb VDDA VSSA sg13g2_inv_1
xip3 ip3 codeb VDDA VSSA sg13g2_inv_1
xip2 ip2 VDDA VDDA VSSA sg13g2_inv_1
xip1 ip1 VDDA VDDA VSSA sg13g2_inv_1
xip0 ip0 codeb VDDA VSSA sg13g2_inv_1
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

* n array, midscale then 3993
xarrn TOPN LSBN bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnh bnq VSSA dac_array
xin11 in11 VDDA VDDA VSSA sg13g2_inv_1
xin10 in10 code VDDA VSSA sg13g2_inv_1
xin9 in9 code VDDA VSSA sg13g2_inv_1
xin8 in8 code VDDA VSSA sg13g2_inv_1
xin7 in7 code VDDA VSSA sg13g2_inv_1
xin6 in6 VSSA VDDA VSSA sg13g2_inv_1
xin5 in5 VSSA VDDA VSSA sg13g2_inv_1
xin4 in4 code VDDA VSSA sg13g2_inv_1
xin3 in3 code VDDA VSSA sg13g2_inv_1
xin2 in2 VSSA VDDA VSSA sg13g2_inv_1
xin1 in1 VSSA VDDA VSSA sg13g2_inv_1
xin0 in0 code VDDA VSSA sg13g2_inv_1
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
.save v(TOPP) v(TOPN)
.tran 1n 2810n

* 24 cycles of hold, from r4 to r28
.meas tran topp_start find v(TOPP) at=410n
.meas tran topn_start find v(TOPN) at=410n
.meas tran topp_end find v(TOPP) at=2810n
.meas tran topn_end find v(TOPN) at=2810n
.meas tran hold_droop_signed_lsb param='(topp_end-topn_end-topp_start+topn_start)/(vref/2048)'
.meas tran hold_droop_lsb param='abs(hold_droop_signed_lsb)'

.end

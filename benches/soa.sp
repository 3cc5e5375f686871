soa: largest voltage across any terminal pair of every sampler device over sampling and hold

* supplies, reference and ground return
vdd vdd_src 0 {vdd}
rvdd vdd_src VDDA 1
rvss VSSA 0 1
vref vref_src 0 {vref}
rvref vref_src VREF 10

* full scale of alternating sign, stepped at the start of each window
.param vfs={vref/2}
vinp inp_src 0 pwl(0 {vcm-vfs} 600n {vcm-vfs} 601n {vcm+vfs} 1200n {vcm+vfs} 1201n {vcm-vfs} 1800n {vcm-vfs} 1801n {vcm+vfs} 2400n {vcm+vfs} 2401n {vcm-vfs})
vinn inn_src 0 pwl(0 {vcm+vfs} 600n {vcm+vfs} 601n {vcm-vfs} 1200n {vcm-vfs} 1201n {vcm+vfs} 1800n {vcm+vfs} 1801n {vcm-vfs} 2400n {vcm-vfs} 2401n {vcm+vfs})
rinp inp_src VINP 1k
rinn inn_src VINN 1k

* five windows of 200 ns sampling and 400 ns hold, SAMPLE from a kit buffer
vsample sample_src 0 pulse(0 {vdd} 0 1n 1n 199n 600n)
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

.save v(VINP) v(VINN) v(TOPP) v(TOPN) v(LSBP) v(LSBN) v(sample) v(VREF) v(VDDA) v(VSSA)
+ v(xsampler.s) v(xsampler.sb) v(xsampler.ndelay) v(xsampler.pdelay) v(xsampler.nkick) v(xsampler.pkick)
+ v(xsampler.nboost) v(xsampler.pboost) v(xsampler.ngate) v(xsampler.pgate) v(xsampler.compp) v(xsampler.compn)
.tran 0.2n 3000n

* largest of the six terminal-pair voltages of each device, over the whole run
.func terminal_max(d,g,s,b) {max(max(max(abs(g-s),abs(g-d)),max(abs(g-b),abs(d-s))),max(abs(d-b),abs(s-b)))}
.meas tran soa_nsb_v max par('terminal_max(v(xsampler.sb),v(sample),v(VSSA),v(VSSA))')
.meas tran soa_psb_v max par('terminal_max(v(xsampler.sb),v(sample),v(VDDA),v(VDDA))')
.meas tran soa_ns_v max par('terminal_max(v(xsampler.s),v(xsampler.sb),v(VSSA),v(VSSA))')
.meas tran soa_ps_v max par('terminal_max(v(xsampler.s),v(xsampler.sb),v(VDDA),v(VDDA))')
.meas tran soa_ndn_v max par('terminal_max(v(xsampler.ndelay),v(xsampler.s),v(VSSA),v(VSSA))')
.meas tran soa_pdn_v max par('terminal_max(v(xsampler.ndelay),v(xsampler.s),v(VDDA),v(VDDA))')
.meas tran soa_nkn_v max par('terminal_max(v(xsampler.nkick),v(xsampler.ndelay),v(VSSA),v(VSSA))')
.meas tran soa_pkn_v max par('terminal_max(v(xsampler.nkick),v(xsampler.ndelay),v(VDDA),v(VDDA))')
.meas tran soa_ndp_v max par('terminal_max(v(xsampler.pdelay),v(xsampler.sb),v(VSSA),v(VSSA))')
.meas tran soa_pdp_v max par('terminal_max(v(xsampler.pdelay),v(xsampler.sb),v(VDDA),v(VDDA))')
.meas tran soa_nkp_v max par('terminal_max(v(xsampler.pkick),v(xsampler.pdelay),v(VSSA),v(VSSA))')
.meas tran soa_pkp_v max par('terminal_max(v(xsampler.pkick),v(xsampler.pdelay),v(VDDA),v(VDDA))')
.meas tran soa_rcn_v max par('terminal_max(v(xsampler.nboost),v(xsampler.ngate),v(VDDA),v(xsampler.nboost))')
.meas tran soa_rcp_v max par('terminal_max(v(xsampler.pboost),v(xsampler.pgate),v(VDDA),v(xsampler.pboost))')
.meas tran soa_gnp_v max par('terminal_max(v(xsampler.ngate),v(xsampler.sb),v(xsampler.nboost),v(xsampler.nboost))')
.meas tran soa_gnn_v max par('terminal_max(v(xsampler.ngate),v(xsampler.sb),v(VSSA),v(VSSA))')
.meas tran soa_gpp_v max par('terminal_max(v(xsampler.pgate),v(xsampler.s),v(xsampler.pboost),v(xsampler.pboost))')
.meas tran soa_gpn_v max par('terminal_max(v(xsampler.pgate),v(xsampler.s),v(VSSA),v(VSSA))')
.meas tran soa_np_v max par('terminal_max(v(TOPP),v(xsampler.ngate),v(VINP),v(VSSA))')
.meas tran soa_pp_v max par('terminal_max(v(TOPP),v(xsampler.pgate),v(VINP),v(VDDA))')
.meas tran soa_tnp_v max par('terminal_max(v(xsampler.compp),v(xsampler.ngate),v(VINP),v(VSSA))')
.meas tran soa_tpp_v max par('terminal_max(v(xsampler.compp),v(xsampler.pgate),v(VINP),v(VDDA))')
.meas tran soa_cp_v max par('terminal_max(v(xsampler.compp),v(xsampler.pkick),v(VSSA),v(VSSA))')
.meas tran soa_nn_v max par('terminal_max(v(TOPN),v(xsampler.ngate),v(VINN),v(VSSA))')
.meas tran soa_pn_v max par('terminal_max(v(TOPN),v(xsampler.pgate),v(VINN),v(VDDA))')
.meas tran soa_tnn_v max par('terminal_max(v(xsampler.compn),v(xsampler.ngate),v(VINN),v(VSSA))')
.meas tran soa_tpn_v max par('terminal_max(v(xsampler.compn),v(xsampler.pgate),v(VINN),v(VDDA))')
.meas tran soa_cn_v max par('terminal_max(v(xsampler.compn),v(xsampler.pkick),v(VSSA),v(VSSA))')
.meas tran soa_rp_v max par('terminal_max(v(LSBP),v(xsampler.sb),v(VREF),v(VREF))')
.meas tran soa_rn_v max par('terminal_max(v(LSBN),v(xsampler.s),v(VSSA),v(VSSA))')

.meas tran soa_max_v param='max(max(max(max(max(soa_nsb_v,soa_psb_v),max(soa_ns_v,soa_ps_v)),
+ max(max(soa_ndn_v,soa_pdn_v),max(soa_nkn_v,soa_pkn_v))),max(max(max(soa_ndp_v,soa_pdp_v),
+ max(soa_nkp_v,soa_pkp_v)),max(max(soa_rcn_v,soa_rcp_v),max(soa_gnp_v,soa_gnn_v)))),
+ max(max(max(max(soa_gpp_v,soa_gpn_v),max(soa_np_v,soa_pp_v)),max(max(soa_tnp_v,soa_tpp_v),
+ max(soa_cp_v,soa_nn_v))),max(max(max(soa_pn_v,soa_tnn_v),max(soa_tpn_v,soa_cn_v)),
+ max(soa_rp_v,soa_rn_v))))'

.end

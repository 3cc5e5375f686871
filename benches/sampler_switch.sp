sampler_switch: on-resistance of the input switches in track and top-plate load in hold

* supplies and reference
vdd vdd_src 0 {vdd}
rvdd vdd_src VDDA 1
rvss VSSA 0 1
vref vref_src 0 {vref}
rvref vref_src VREF 10

* inputs at 0.1, 0.6 and 1.1 V, top plates 5 mV above
vinp VINP 0 pwl(0 0.1 300n 0.1 301n 0.6 600n 0.6 601n 1.1 900n 1.1 901n {vcm})
vinn VINN 0 pwl(0 0.1 300n 0.1 301n 0.6 600n 0.6 601n 1.1 900n 1.1 901n {vcm})
* then in hold a 200 mV ramp on each top plate about the common mode
vtopp TOPP 0 pwl(0 0.105 300n 0.105 301n 0.605 600n 0.605 601n 1.105 900n 1.105 901n {vcm-0.1} 1000n {vcm-0.1} 1100n {vcm+0.1})
vtopn TOPN 0 pwl(0 0.105 300n 0.105 301n 0.605 600n 0.605 601n 1.105 900n 1.105 901n {vcm-0.1} 1000n {vcm-0.1} 1100n {vcm+0.1})

vsample sample_src 0 pwl(0 0 10n 0 11n {vdd} 920n {vdd} 921n 0)
rsample sample_src sample_in 50
xbufs sample sample_in VDDA VSSA sg13g2_buf_2

xsampler VINP VINN TOPP TOPN LSBP LSBN sample VREF VDDA VSSA sampler

* lsb nodes loaded as by the arrays
xclp LSBP VSSA cap_cmim w=25u l=25u
xcln LSBN VSSA cap_cmim w=25u l=25u

.ic v(LSBP)={vref} v(LSBN)=0
.save i(vtopp) i(vtopn)
.tran 0.5n 1120n

* switch current at the end of each level
.meas tran ip_low avg i(vtopp) from=280n to=295n
.meas tran ip_mid avg i(vtopp) from=580n to=595n
.meas tran ip_high avg i(vtopp) from=880n to=895n
.meas tran in_low avg i(vtopn) from=280n to=295n
.meas tran in_mid avg i(vtopn) from=580n to=595n
.meas tran in_high avg i(vtopn) from=880n to=895n
.meas tran ron_p_low param='-0.005/ip_low'
.meas tran ron_p_mid param='-0.005/ip_mid'
.meas tran ron_p_high param='-0.005/ip_high'
.meas tran ron_n_low param='-0.005/in_low'
.meas tran ron_n_mid param='-0.005/in_mid'
.meas tran ron_n_high param='-0.005/in_high'
.meas tran ron_low_ohm param='max(ron_p_low,ron_n_low)'
.meas tran ron_mid_ohm param='max(ron_p_mid,ron_n_mid)'
.meas tran ron_high_ohm param='max(ron_p_high,ron_n_high)'
.meas tran ron_rail_ohm param='max(ron_low_ohm,ron_high_ohm)'
.meas tran ron_ratio param='max(max(ron_low_ohm,ron_mid_ohm),ron_high_ohm)/min(min(ron_low_ohm,ron_mid_ohm),ron_high_ohm)'

* charge into each top plate over the ramp
.meas tran qp integ i(vtopp) from=1000n to=1110n
.meas tran qn integ i(vtopn) from=1000n to=1110n
.meas tran top_load_p_ff param='-qp/0.2*1e15'
.meas tran top_load_n_ff param='-qn/0.2*1e15'
.meas tran top_load_ff param='max(top_load_p_ff,top_load_n_ff)'

.end

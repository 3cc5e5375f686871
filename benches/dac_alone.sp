dac_alone: lsb array span of one drawn dac side, bottom plates driven through 100 ohm

vref vref_src 0 {vref}
rvss VSSA 0 1

* the plates start at the held levels and leak only through 1 tohm, so the deck has an operating point
rtop TOP VSSA 1t
rlsb LSB VSSA 1t
.ic v(TOP)={vcm} v(LSB)=0

* bit 4 up at 100 ns, every lsb bit up at 200 ns; the other bits stay low
vunit unit_src 0 pwl(0 0 100n 0 101n {vref})
vcount count_src 0 pwl(0 0 200n 0 201n {vref})
rb4 unit_src B4 100
rb3 count_src B3 100
rb2 count_src B2 100
rb1 count_src B1 100
rb0 count_src B0 100
rb11 VSSA B11 100
rb10 VSSA B10 100
rb9 VSSA B9 100
rb8 VSSA B8 100
rb7 VSSA B7 100
rb6 VSSA B6 100
rb5 VSSA B5 100
rbh VSSA BH 100
rbq VSSA BQ 100

xdut TOP LSB B11 B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BH BQ VSSA dac_array

.save v(TOP) v(B4) v(B0)
.tran 0.1n 300n uic

.meas tran top0 find v(TOP) at=95n
.meas tran top1 find v(TOP) at=195n
.meas tran top2 find v(TOP) at=295n
.meas tran unit0 find v(B4) at=95n
.meas tran unit1 find v(B4) at=195n
.meas tran count1 find v(B0) at=195n
.meas tran count2 find v(B0) at=295n

* 15 counts at once for resolution
.meas tran unit_gain param='(top1-top0)/(unit1-unit0)'
.meas tran count_gain param='(top2-top1)/(count2-count1)/15'
.meas tran span_units param='16*count_gain/unit_gain'

.end

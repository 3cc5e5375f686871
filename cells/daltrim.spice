* daltrim: SAR and single-slope converter, 12, 13 or 14 bits

.subckt daltrim VINP VINN VREF VDDA VSSA VDDD VSSD CLK RST_N RES1 RES0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY

* clocks and conversion control
xclock CLK CMP_EN CLKL CLKC VDDA VSSA clock_gate
xlogic CLKL RST_N RES1 RES0 CMP SAMPLE CMP_EN DRDY DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRVP13 DRVP12 DRVP11 DRVP10 DRVP9 DRVP8 DRVP7 DRVP6 DRVP5 DRVP4 DRVP3 DRVP2 DRVP1 DRVP0 DRVN13 DRVN12 DRVN11 DRVN10 DRVN9 DRVN8 DRVN7 DRVN6 DRVN5 DRVN4 DRVN3 DRVN2 DRVN1 DRVN0 VDDD VSSD daltrim_logic

* sampling and arrays
xsampler VINP VINN TOPP TOPN LSBP LSBN SAMPLE VREF VDDA VSSA sampler
xarrayp TOPP LSBP BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPH BPQ VSSA dac_array
xarrayn TOPN LSBN BN11 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNH BNQ VSSA dac_array

* bottom-plate drivers, one a bit of the 14-bit word: bits 13 to 2 on B11 to B0, 1 and 0 on BH and BQ
* sized by the capacitance each one switches; the half and quarter units take the 1-unit size, already
* at the driver's floor width
* the p side gets the complement word, so its half and quarter units rest at vref in 12-bit mode
xdrvp13 DRVP13 BP11 VREF VDDA VSSA dac_driver units=128
xdrvp12 DRVP12 BP10 VREF VDDA VSSA dac_driver units=64
xdrvp11 DRVP11 BP9 VREF VDDA VSSA dac_driver units=32
xdrvp10 DRVP10 BP8 VREF VDDA VSSA dac_driver units=16
xdrvp9 DRVP9 BP7 VREF VDDA VSSA dac_driver units=8
xdrvp8 DRVP8 BP6 VREF VDDA VSSA dac_driver units=4
xdrvp7 DRVP7 BP5 VREF VDDA VSSA dac_driver units=2
xdrvp6 DRVP6 BP4 VREF VDDA VSSA dac_driver units=1
xdrvp5 DRVP5 BP3 VREF VDDA VSSA dac_driver units=8
xdrvp4 DRVP4 BP2 VREF VDDA VSSA dac_driver units=4
xdrvp3 DRVP3 BP1 VREF VDDA VSSA dac_driver units=2
xdrvp2 DRVP2 BP0 VREF VDDA VSSA dac_driver units=1
xdrvp1 DRVP1 BPH VREF VDDA VSSA dac_driver units=1
xdrvp0 DRVP0 BPQ VREF VDDA VSSA dac_driver units=1
xdrvn13 DRVN13 BN11 VREF VDDA VSSA dac_driver units=128
xdrvn12 DRVN12 BN10 VREF VDDA VSSA dac_driver units=64
xdrvn11 DRVN11 BN9 VREF VDDA VSSA dac_driver units=32
xdrvn10 DRVN10 BN8 VREF VDDA VSSA dac_driver units=16
xdrvn9 DRVN9 BN7 VREF VDDA VSSA dac_driver units=8
xdrvn8 DRVN8 BN6 VREF VDDA VSSA dac_driver units=4
xdrvn7 DRVN7 BN5 VREF VDDA VSSA dac_driver units=2
xdrvn6 DRVN6 BN4 VREF VDDA VSSA dac_driver units=1
xdrvn5 DRVN5 BN3 VREF VDDA VSSA dac_driver units=8
xdrvn4 DRVN4 BN2 VREF VDDA VSSA dac_driver units=4
xdrvn3 DRVN3 BN1 VREF VDDA VSSA dac_driver units=2
xdrvn2 DRVN2 BN0 VREF VDDA VSSA dac_driver units=1
xdrvn1 DRVN1 BNH VREF VDDA VSSA dac_driver units=1
xdrvn0 DRVN0 BNQ VREF VDDA VSSA dac_driver units=1

* comparator and trim
xcomp TOPP TOPN CLKC CMP CMPB DIP DIN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA comparator
.ends daltrim

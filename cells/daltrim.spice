* daltrim: 12-bit SAR and single-slope converter

.subckt daltrim VINP VINN VREF VDDA VSSA VDDD VSSD CLK RST_N TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY

* clocks and conversion control
xclock CLK CMP_EN CLKL CLKC VDDA VSSA clock_gate
xlogic CLKL RST_N CMP SAMPLE CMP_EN DRDY DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRVP11 DRVP10 DRVP9 DRVP8 DRVP7 DRVP6 DRVP5 DRVP4 DRVP3 DRVP2 DRVP1 DRVP0 DRVN11 DRVN10 DRVN9 DRVN8 DRVN7 DRVN6 DRVN5 DRVN4 DRVN3 DRVN2 DRVN1 DRVN0 VDDD VSSD daltrim_logic

* sampling and arrays
xsampler VINP VINN TOPP TOPN LSBP LSBN SAMPLE VREF VDDA VSSA sampler
* the p-side half and quarter caps sit at the count-down array's zero level, vref
xarrayp TOPP LSBP BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 VREF VREF VSSA dac_array
xarrayn TOPN LSBN BN11 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VSSA VSSA VSSA dac_array

* bottom-plate drivers
* sized by the capacitance each one switches, msb units first, then lsb units
xdrvp11 DRVP11 BP11 VREF VDDA VSSA dac_driver units=128
xdrvp10 DRVP10 BP10 VREF VDDA VSSA dac_driver units=64
xdrvp9 DRVP9 BP9 VREF VDDA VSSA dac_driver units=32
xdrvp8 DRVP8 BP8 VREF VDDA VSSA dac_driver units=16
xdrvp7 DRVP7 BP7 VREF VDDA VSSA dac_driver units=8
xdrvp6 DRVP6 BP6 VREF VDDA VSSA dac_driver units=4
xdrvp5 DRVP5 BP5 VREF VDDA VSSA dac_driver units=2
xdrvp4 DRVP4 BP4 VREF VDDA VSSA dac_driver units=1
xdrvp3 DRVP3 BP3 VREF VDDA VSSA dac_driver units=8
xdrvp2 DRVP2 BP2 VREF VDDA VSSA dac_driver units=4
xdrvp1 DRVP1 BP1 VREF VDDA VSSA dac_driver units=2
xdrvp0 DRVP0 BP0 VREF VDDA VSSA dac_driver units=1
xdrvn11 DRVN11 BN11 VREF VDDA VSSA dac_driver units=128
xdrvn10 DRVN10 BN10 VREF VDDA VSSA dac_driver units=64
xdrvn9 DRVN9 BN9 VREF VDDA VSSA dac_driver units=32
xdrvn8 DRVN8 BN8 VREF VDDA VSSA dac_driver units=16
xdrvn7 DRVN7 BN7 VREF VDDA VSSA dac_driver units=8
xdrvn6 DRVN6 BN6 VREF VDDA VSSA dac_driver units=4
xdrvn5 DRVN5 BN5 VREF VDDA VSSA dac_driver units=2
xdrvn4 DRVN4 BN4 VREF VDDA VSSA dac_driver units=1
xdrvn3 DRVN3 BN3 VREF VDDA VSSA dac_driver units=8
xdrvn2 DRVN2 BN2 VREF VDDA VSSA dac_driver units=4
xdrvn1 DRVN1 BN1 VREF VDDA VSSA dac_driver units=2
xdrvn0 DRVN0 BN0 VREF VDDA VSSA dac_driver units=1

* comparator and trim
xcomp TOPP TOPN CLKC CMP CMPB DIP DIN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA comparator
.ends daltrim

* daltrim_logic: conversion control co-simulated in Icarus, with the kit's cells as its analog interface

.subckt daltrim_logic CLKL RST_N RES1 RES0 CMP SAMPLE CMP_EN DRDY DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRVP13 DRVP12 DRVP11 DRVP10 DRVP9 DRVP8 DRVP7 DRVP6 DRVP5 DRVP4 DRVP3 DRVP2 DRVP1 DRVP0 DRVN13 DRVN12 DRVN11 DRVN10 DRVN9 DRVN8 DRVN7 DRVN6 DRVN5 DRVN4 DRVN3 DRVN2 DRVN1 DRVN0 VDDD VSSD

* inputs sliced at half supply
ain [CLKL RST_N CMP RES1 RES0] [clk_d rst_n_d cmp_d res1_d res0_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* compiled wrapper, one vector each way
* delay stands for the flops' clock-to-output time
acosim [clk_d rst_n_d cmp_d res1_d res0_d] [sample_d cmp_en_d drdy_d dout_d13 dout_d12 dout_d11 dout_d10 dout_d9 dout_d8 dout_d7 dout_d6 dout_d5 dout_d4 dout_d3 dout_d2 dout_d1 dout_d0 dac_p_d13 dac_p_d12 dac_p_d11 dac_p_d10 dac_p_d9 dac_p_d8 dac_p_d7 dac_p_d6 dac_p_d5 dac_p_d4 dac_p_d3 dac_p_d2 dac_p_d1 dac_p_d0 dac_n_d13 dac_n_d12 dac_n_d11 dac_n_d10 dac_n_d9 dac_n_d8 dac_n_d7 dac_n_d6 dac_n_d5 dac_n_d4 dac_n_d3 dac_n_d2 dac_n_d1 dac_n_d0] daltrim_vlog
.model daltrim_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/daltrim_cosim.vvp"] delay=150p

* outputs at the logic's levels
aout [sample_d cmp_en_d drdy_d dout_d13 dout_d12 dout_d11 dout_d10 dout_d9 dout_d8 dout_d7 dout_d6 dout_d5 dout_d4 dout_d3 dout_d2 dout_d1 dout_d0 dac_p_d13 dac_p_d12 dac_p_d11 dac_p_d10 dac_p_d9 dac_p_d8 dac_p_d7 dac_p_d6 dac_p_d5 dac_p_d4 dac_p_d3 dac_p_d2 dac_p_d1 dac_p_d0 dac_n_d13 dac_n_d12 dac_n_d11 dac_n_d10 dac_n_d9 dac_n_d8 dac_n_d7 dac_n_d6 dac_n_d5 dac_n_d4 dac_n_d3 dac_n_d2 dac_n_d1 dac_n_d0] [sample_a cmp_en_a DRDY DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 dac_p_a13 dac_p_a12 dac_p_a11 dac_p_a10 dac_p_a9 dac_p_a8 dac_p_a7 dac_p_a6 dac_p_a5 dac_p_a4 dac_p_a3 dac_p_a2 dac_p_a1 dac_p_a0 dac_n_a13 dac_n_a12 dac_n_a11 dac_n_a10 dac_n_a9 dac_n_a8 dac_n_a7 dac_n_a6 dac_n_a5 dac_n_a4 dac_n_a3 dac_n_a2 dac_n_a1 dac_n_a0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* sampler and clock gate controls
xbuf_sample SAMPLE sample_a VDDD VSSD sg13g2_buf_2
xbuf_cmp_en CMP_EN cmp_en_a VDDD VSSD sg13g2_buf_2

* bottom-plate driver inputs, inverted once here and again in each driver
xinv_p13 DRVP13 dac_p_a13 VDDD VSSD sg13g2_inv_1
xinv_p12 DRVP12 dac_p_a12 VDDD VSSD sg13g2_inv_1
xinv_p11 DRVP11 dac_p_a11 VDDD VSSD sg13g2_inv_1
xinv_p10 DRVP10 dac_p_a10 VDDD VSSD sg13g2_inv_1
xinv_p9 DRVP9 dac_p_a9 VDDD VSSD sg13g2_inv_1
xinv_p8 DRVP8 dac_p_a8 VDDD VSSD sg13g2_inv_1
xinv_p7 DRVP7 dac_p_a7 VDDD VSSD sg13g2_inv_1
xinv_p6 DRVP6 dac_p_a6 VDDD VSSD sg13g2_inv_1
xinv_p5 DRVP5 dac_p_a5 VDDD VSSD sg13g2_inv_1
xinv_p4 DRVP4 dac_p_a4 VDDD VSSD sg13g2_inv_1
xinv_p3 DRVP3 dac_p_a3 VDDD VSSD sg13g2_inv_1
xinv_p2 DRVP2 dac_p_a2 VDDD VSSD sg13g2_inv_1
xinv_p1 DRVP1 dac_p_a1 VDDD VSSD sg13g2_inv_1
xinv_p0 DRVP0 dac_p_a0 VDDD VSSD sg13g2_inv_1
xinv_n13 DRVN13 dac_n_a13 VDDD VSSD sg13g2_inv_1
xinv_n12 DRVN12 dac_n_a12 VDDD VSSD sg13g2_inv_1
xinv_n11 DRVN11 dac_n_a11 VDDD VSSD sg13g2_inv_1
xinv_n10 DRVN10 dac_n_a10 VDDD VSSD sg13g2_inv_1
xinv_n9 DRVN9 dac_n_a9 VDDD VSSD sg13g2_inv_1
xinv_n8 DRVN8 dac_n_a8 VDDD VSSD sg13g2_inv_1
xinv_n7 DRVN7 dac_n_a7 VDDD VSSD sg13g2_inv_1
xinv_n6 DRVN6 dac_n_a6 VDDD VSSD sg13g2_inv_1
xinv_n5 DRVN5 dac_n_a5 VDDD VSSD sg13g2_inv_1
xinv_n4 DRVN4 dac_n_a4 VDDD VSSD sg13g2_inv_1
xinv_n3 DRVN3 dac_n_a3 VDDD VSSD sg13g2_inv_1
xinv_n2 DRVN2 dac_n_a2 VDDD VSSD sg13g2_inv_1
xinv_n1 DRVN1 dac_n_a1 VDDD VSSD sg13g2_inv_1
xinv_n0 DRVN0 dac_n_a0 VDDD VSSD sg13g2_inv_1

* estimated wiring
xwsample SAMPLE VSSD cparasitic c=8f
xwcmp_en CMP_EN VSSD cparasitic c=4f
* resolution pins, macro edge to logic
xwres1 RES1 VSSD cparasitic c=4f
xwres0 RES0 VSSD cparasitic c=4f
xwdrvp13 DRVP13 VSSD cparasitic c=2f
xwdrvp12 DRVP12 VSSD cparasitic c=2f
xwdrvp11 DRVP11 VSSD cparasitic c=2f
xwdrvp10 DRVP10 VSSD cparasitic c=2f
xwdrvp9 DRVP9 VSSD cparasitic c=2f
xwdrvp8 DRVP8 VSSD cparasitic c=2f
xwdrvp7 DRVP7 VSSD cparasitic c=2f
xwdrvp6 DRVP6 VSSD cparasitic c=2f
xwdrvp5 DRVP5 VSSD cparasitic c=2f
xwdrvp4 DRVP4 VSSD cparasitic c=2f
xwdrvp3 DRVP3 VSSD cparasitic c=2f
xwdrvp2 DRVP2 VSSD cparasitic c=2f
xwdrvp1 DRVP1 VSSD cparasitic c=2f
xwdrvp0 DRVP0 VSSD cparasitic c=2f
xwdrvn13 DRVN13 VSSD cparasitic c=2f
xwdrvn12 DRVN12 VSSD cparasitic c=2f
xwdrvn11 DRVN11 VSSD cparasitic c=2f
xwdrvn10 DRVN10 VSSD cparasitic c=2f
xwdrvn9 DRVN9 VSSD cparasitic c=2f
xwdrvn8 DRVN8 VSSD cparasitic c=2f
xwdrvn7 DRVN7 VSSD cparasitic c=2f
xwdrvn6 DRVN6 VSSD cparasitic c=2f
xwdrvn5 DRVN5 VSSD cparasitic c=2f
xwdrvn4 DRVN4 VSSD cparasitic c=2f
xwdrvn3 DRVN3 VSSD cparasitic c=2f
xwdrvn2 DRVN2 VSSD cparasitic c=2f
xwdrvn1 DRVN1 VSSD cparasitic c=2f
xwdrvn0 DRVN0 VSSD cparasitic c=2f
.ends daltrim_logic

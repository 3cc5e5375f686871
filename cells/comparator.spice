* comparator: double-tail dynamic comparator with output sr latch and sign-magnitude capacitive trim

.subckt comparator INP INN CLKC OUTP OUTN DIP DIN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA

* antenna diodes, because the inputs reach the gates through Metal4 and join the dac plates above
* the kit's p+ to n-well antenna diode (dpantenna, its well on VDDA), a matched pair
xdap INP VDDA dpantenna w=0.78u l=0.78u
xdan INN VDDA dpantenna w=0.78u l=0.78u

* first stage
* long tail sets about 9 uA a side at typical, so the pair stays near weak inversion
xmt1 cs CLKC VSSA VSSA sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gm/id about 24 /V, 4.4 mV offset sigma from its area, about 10 fF seen at each input
xm1 DIP INP cs VSSA sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm2 DIN INN cs VSSA sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* precharge, only charges the node within the reset half cycle
xmr1 DIP CLKC VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr2 DIN CLKC VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* integration capacitance, sized with the trim bank's residue so one trim unit is about 2.1% of the node
* 3.4 um square, since the drawn node comes to about 58 fF without it, with the bank's dummy units and strips
xcp DIP VSSA cap_cmim w=3.4u l=3.4u
xcn DIN VSSA cap_cmim w=3.4u l=3.4u
* dummy units, top plate on the node and bottom plate on VSSA: two at each end of the bank and one
* above the bit-0 unit, so every bit's plate has the same neighbours
xcpd_0 DIP VSSA cap_cmim w=1.14u l=1.15u
xcpd_1 DIP VSSA cap_cmim w=1.14u l=1.15u
xcpd_2 DIP VSSA cap_cmim w=1.14u l=1.15u
xcpd_3 DIP VSSA cap_cmim w=1.14u l=1.15u
xcpd_4 DIP VSSA cap_cmim w=1.14u l=1.15u
xcnd_0 DIN VSSA cap_cmim w=1.14u l=1.15u
xcnd_1 DIN VSSA cap_cmim w=1.14u l=1.15u
xcnd_2 DIN VSSA cap_cmim w=1.14u l=1.15u
xcnd_3 DIN VSSA cap_cmim w=1.14u l=1.15u
xcnd_4 DIN VSSA cap_cmim w=1.14u l=1.15u

* second stage clock
xmci clkb CLKC VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcp clkb CLKC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dummy of the clock inverter on the DIP side, so both first-stage nodes see the same clock coupling
xmcid clkd CLKC VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcpd clkd CLKC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage latch
* weak tail, because it conducts through the pull-downs until the first stage has integrated
xmt2 tail clkb VDDA VDDA sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* held low through reset, released as its first-stage node falls
xmip lp DIP VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin ln DIN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cross-coupled pair, wider than minimum to keep its offset small at the input
xmlp lp ln tail VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmln ln lp tail VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnp lp ln VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnn ln lp VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output sr latch
* nor pair, holds the decision while both latch nodes are low in reset
xsp1 sp ln VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp2 OUTP OUTN sp VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsn1 OUTP ln VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn2 OUTP OUTN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp3 sn lp VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp4 OUTN OUTP sn VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsn3 OUTN lp VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn4 OUTN OUTP VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim bank

* input inverters
* minimum size, since the trim pins are static during conversions
xmin5 signb TRIM5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip5 signb TRIM5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin4 bitb4 TRIM4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip4 bitb4 TRIM4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin3 bitb3 TRIM3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip3 bitb3 TRIM3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin2 bitb2 TRIM2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip2 bitb2 TRIM2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin1 bitb1 TRIM1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip1 bitb1 TRIM1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin0 bitb0 TRIM0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip0 bitb0 TRIM0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bank enables
* minimum-size static nor gates, for the same reason
* enp is trim5 low and the bit set, enn is trim5 high and the bit set
xep4a enp4 TRIM5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xep4b enp4 bitb4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xep4c ep4m TRIM5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xep4d enp4 bitb4 ep4m VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen4a enn4 signb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen4b enn4 bitb4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen4c en4m signb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen4d enn4 bitb4 en4m VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xep3a enp3 TRIM5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xep3b enp3 bitb3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xep3c ep3m TRIM5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xep3d enp3 bitb3 ep3m VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen3a enn3 signb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen3b enn3 bitb3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen3c en3m signb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen3d enn3 bitb3 en3m VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xep2a enp2 TRIM5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xep2b enp2 bitb2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xep2c ep2m TRIM5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xep2d enp2 bitb2 ep2m VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen2a enn2 signb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen2b enn2 bitb2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen2c en2m signb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen2d enn2 bitb2 en2m VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xep1a enp1 TRIM5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xep1b enp1 bitb1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xep1c ep1m TRIM5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xep1d enp1 bitb1 ep1m VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen1a enn1 signb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen1b enn1 bitb1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen1c en1m signb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen1d enn1 bitb1 en1m VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xep0a enp0 TRIM5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xep0b enp0 bitb0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xep0c ep0m TRIM5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xep0d enp0 bitb0 ep0m VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen0a enn0 signb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen0b enn0 bitb0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen0c en0m signb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen0d enn0 bitb0 en0m VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bank on DIP
* an enabled bit grounds its plates. A disabled bit is shorted to the node by its pmos,
* so no plate floats while the node integrates down from the precharge level.
* switch width scales with the bit, so the off residue and the rc scale with it
* one finger a bit, since the extraction splits a finger-per-unit switch into a transistor a finger
* units near the least cap_cmim that meets the 1.3 um2 area rule (1.14 x 1.15 um), bits 1 to 4
* 45, 30, 15 and 5 nm longer, so that each carry step also holds the couplings between
* neighbouring bits' bottom plates
xgp4 bp4 enp4 VSSA VSSA sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xhp4 bp4 enp4 DIP VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcp4_0 DIP bp4 cap_cmim w=1.14u l=1.155u
xcp4_1 DIP bp4 cap_cmim w=1.14u l=1.155u
xcp4_2 DIP bp4 cap_cmim w=1.14u l=1.155u
xcp4_3 DIP bp4 cap_cmim w=1.14u l=1.155u
xcp4_4 DIP bp4 cap_cmim w=1.14u l=1.155u
xcp4_5 DIP bp4 cap_cmim w=1.14u l=1.155u
xcp4_6 DIP bp4 cap_cmim w=1.14u l=1.155u
xcp4_7 DIP bp4 cap_cmim w=1.14u l=1.155u
xcp4_8 DIP bp4 cap_cmim w=1.14u l=1.155u
xcp4_9 DIP bp4 cap_cmim w=1.14u l=1.155u
xcp4_10 DIP bp4 cap_cmim w=1.14u l=1.155u
xcp4_11 DIP bp4 cap_cmim w=1.14u l=1.155u
xcp4_12 DIP bp4 cap_cmim w=1.14u l=1.155u
xcp4_13 DIP bp4 cap_cmim w=1.14u l=1.155u
xcp4_14 DIP bp4 cap_cmim w=1.14u l=1.155u
xcp4_15 DIP bp4 cap_cmim w=1.14u l=1.155u
xgp3 bp3 enp3 VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xhp3 bp3 enp3 DIP VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcp3_0 DIP bp3 cap_cmim w=1.14u l=1.165u
xcp3_1 DIP bp3 cap_cmim w=1.14u l=1.165u
xcp3_2 DIP bp3 cap_cmim w=1.14u l=1.165u
xcp3_3 DIP bp3 cap_cmim w=1.14u l=1.165u
xcp3_4 DIP bp3 cap_cmim w=1.14u l=1.165u
xcp3_5 DIP bp3 cap_cmim w=1.14u l=1.165u
xcp3_6 DIP bp3 cap_cmim w=1.14u l=1.165u
xcp3_7 DIP bp3 cap_cmim w=1.14u l=1.165u
xgp2 bp2 enp2 VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhp2 bp2 enp2 DIP VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcp2_0 DIP bp2 cap_cmim w=1.14u l=1.18u
xcp2_1 DIP bp2 cap_cmim w=1.14u l=1.18u
xcp2_2 DIP bp2 cap_cmim w=1.14u l=1.18u
xcp2_3 DIP bp2 cap_cmim w=1.14u l=1.18u
xgp1 bp1 enp1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhp1 bp1 enp1 DIP VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp1_0 DIP bp1 cap_cmim w=1.14u l=1.195u
xcp1_1 DIP bp1 cap_cmim w=1.14u l=1.195u
xgp0 bp0 enp0 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhp0 bp0 enp0 DIP VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* bit 0 is one row high and faces the dummy above it, so its length is set on its own
xcp0_0 DIP bp0 cap_cmim w=1.14u l=1.24u

* bank on DIN
xgn4 bn4 enn4 VSSA VSSA sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xhn4 bn4 enn4 DIN VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcn4_0 DIN bn4 cap_cmim w=1.14u l=1.155u
xcn4_1 DIN bn4 cap_cmim w=1.14u l=1.155u
xcn4_2 DIN bn4 cap_cmim w=1.14u l=1.155u
xcn4_3 DIN bn4 cap_cmim w=1.14u l=1.155u
xcn4_4 DIN bn4 cap_cmim w=1.14u l=1.155u
xcn4_5 DIN bn4 cap_cmim w=1.14u l=1.155u
xcn4_6 DIN bn4 cap_cmim w=1.14u l=1.155u
xcn4_7 DIN bn4 cap_cmim w=1.14u l=1.155u
xcn4_8 DIN bn4 cap_cmim w=1.14u l=1.155u
xcn4_9 DIN bn4 cap_cmim w=1.14u l=1.155u
xcn4_10 DIN bn4 cap_cmim w=1.14u l=1.155u
xcn4_11 DIN bn4 cap_cmim w=1.14u l=1.155u
xcn4_12 DIN bn4 cap_cmim w=1.14u l=1.155u
xcn4_13 DIN bn4 cap_cmim w=1.14u l=1.155u
xcn4_14 DIN bn4 cap_cmim w=1.14u l=1.155u
xcn4_15 DIN bn4 cap_cmim w=1.14u l=1.155u
xgn3 bn3 enn3 VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xhn3 bn3 enn3 DIN VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcn3_0 DIN bn3 cap_cmim w=1.14u l=1.165u
xcn3_1 DIN bn3 cap_cmim w=1.14u l=1.165u
xcn3_2 DIN bn3 cap_cmim w=1.14u l=1.165u
xcn3_3 DIN bn3 cap_cmim w=1.14u l=1.165u
xcn3_4 DIN bn3 cap_cmim w=1.14u l=1.165u
xcn3_5 DIN bn3 cap_cmim w=1.14u l=1.165u
xcn3_6 DIN bn3 cap_cmim w=1.14u l=1.165u
xcn3_7 DIN bn3 cap_cmim w=1.14u l=1.165u
xgn2 bn2 enn2 VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhn2 bn2 enn2 DIN VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcn2_0 DIN bn2 cap_cmim w=1.14u l=1.18u
xcn2_1 DIN bn2 cap_cmim w=1.14u l=1.18u
xcn2_2 DIN bn2 cap_cmim w=1.14u l=1.18u
xcn2_3 DIN bn2 cap_cmim w=1.14u l=1.18u
xgn1 bn1 enn1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhn1 bn1 enn1 DIN VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcn1_0 DIN bn1 cap_cmim w=1.14u l=1.195u
xcn1_1 DIN bn1 cap_cmim w=1.14u l=1.195u
xgn0 bn0 enn0 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhn0 bn0 enn0 DIN VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcn0_0 DIN bn0 cap_cmim w=1.14u l=1.24u
.ends comparator

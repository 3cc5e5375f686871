* sampler: cmos input switches with boosted gates and lsb-node resets

.subckt sampler VINP VINN TOPP TOPN LSBP LSBN SAMPLE VREF VDDA VSSA

* sample phases
xmnsb sb SAMPLE VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpsb sb SAMPLE VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmns s sb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmps s sb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* kick clocks
* the capacitor on each delay node holds the kick back until the gate drivers have switched,
* and soaks up the edge that the input couples through the first stage
xmndn ndelay s VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpdn ndelay s VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcdn ndelay VSSA cap_cmim w=1.14u l=1.15u
xmnkn nkick ndelay VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpkn nkick ndelay VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmndp pdelay sb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpdp pdelay sb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcdp pdelay VSSA cap_cmim w=1.14u l=1.15u
xmnkp pkick pdelay VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpkp pkick pdelay VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* boosted rails
* each rail is precharged to VDDA and kicked up by about 0.16 VDDA, which keeps it under 1.6 V
* at 1.32 V with wcs capacitors. The gate load is charged from the rail itself, so the large
* fixed capacitor keeps the boost close to a capacitor ratio at every corner.
xckn nboost nkick cap_cmim w=9.8u l=9.8u
xcln nboost VSSA cap_cmim w=20u l=20u
xmrcn nboost ngate VDDA nboost sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* larger kick for the heavier pmos gate load
xckp pboost pkick cap_cmim w=10.5u l=10.5u
xclp pboost VSSA cap_cmim w=20u l=20u
xmrcp pboost pgate VDDA pboost sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate drivers
xmgnp ngate sb nboost nboost sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgnn ngate sb VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgpp pgate s pboost pboost sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* narrow, its leakage drains pboost through the hold
xmgpn pgate s VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* p side
* 6 um nmos for about 120 ohm at 0.1 V and 16 um pmos for about 160 ohm at 1.1 V at slow.
* Two fingers with the drain in the middle keep the top-plate junction small.
xmnp TOPP ngate VINP VSSA sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmpp TOPP pgate VINP VDDA sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* compp follows VINP while sampling and falls to VSSA once the switches are open, so the
* capacitor takes back the input-dependent part of both channel charges (tuned at slow)
xccp TOPP compp cap_cmim w=1.9u l=1.9u
xmtnp compp ngate VINP VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtpp compp pgate VINP VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcp compp pkick VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* n side
xmnn TOPN ngate VINN VSSA sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmpn TOPN pgate VINN VDDA sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xccn TOPN compn cap_cmim w=1.9u l=1.9u
xmtnn compn ngate VINN VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtpn compn pgate VINN VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcn compn pkick VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* lsb resets
* LSBP counts down from VREF and LSBN up from VSSA, small devices as the nodes have 200 ns to settle
xmrp LSBP sb VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmrn LSBN s VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wiring
xws s VSSA cparasitic c=3f
xwsb sb VSSA cparasitic c=3f
xwnkick nkick VSSA cparasitic c=2f
xwpkick pkick VSSA cparasitic c=3f
xwnboost nboost VSSA cparasitic c=3f
xwpboost pboost VSSA cparasitic c=3f
xwngate ngate VSSA cparasitic c=4f
xwpgate pgate VSSA cparasitic c=4f
xwcompp compp VSSA cparasitic c=1f
xwcompn compn VSSA cparasitic c=1f
xwtopp TOPP VSSA cparasitic c=3f
xwtopn TOPN VSSA cparasitic c=3f
.ends sampler

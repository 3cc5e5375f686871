daltrim_logic co-simulation smoke test

.param vdd=1.2
.csparam vdd={vdd}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/daltrim_logic.spice

* supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src vddd 1
vground vssd 0 0

* 10 MHz clock from a 50 ohm source, rising edges at 50 ns + n x 100 ns
vclock clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clk_src clk 50
xclock1 clk_mid clk vddd vssd sg13g2_buf_2
xclock2 clkl clk_mid vddd vssd sg13g2_buf_2

* reset released at 120 ns, so r0 of the first conversion is at 150 ns
vreset rst_src 0 pwl(0 0 120n 0 121n {vdd})
rreset rst_src rst_n 1k

* comparator latch output for inputs half an LSB above codes 2906, 107 and 107 at 12 bits, then 12345
* at 14 bits; each decision follows its falling edge by 10 ns and holds to the next one
vcompare cmp_src 0 pwl(0n 0 410n 0 411n {vdd} 510n {vdd} 511n 0 610n 0 611n {vdd} 810n {vdd} 811n 0
+ 910n 0 911n {vdd} 1010n {vdd} 1011n 0 1110n 0 1111n {vdd} 2310n {vdd} 2311n 0 2410n 0 2411n {vdd}
+ 3010n {vdd} 3011n 0 3510n 0 3511n {vdd} 3710n {vdd} 3711n 0 3810n 0 3811n {vdd} 5010n {vdd} 5011n 0
+ 5110n 0 5111n {vdd} 5610n {vdd} 5611n 0 6110n 0 6111n {vdd} 6310n {vdd} 6311n 0 6410n 0 6411n {vdd}
+ 7610n {vdd} 7611n 0 7710n 0 7711n {vdd} 8410n {vdd} 8411n 0 9010n 0 9011n {vdd} 10210n {vdd} 10211n 0)
rcompare cmp_src cmp 1k

* RES moves from 00 to 11 in the middle of the third conversion, which must still end at 12 bits
vres1 res1_src 0 pwl(0 0 6675n 0 6676n {vdd})
rres1 res1_src res1 1k
vres0 res0_src 0 pwl(0 0 6675n 0 6676n {vdd})
rres0 res0_src res0 1k

xlogic clkl rst_n res1 res0 cmp sample cmp_en drdy
+ dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ drvp13 drvp12 drvp11 drvp10 drvp9 drvp8 drvp7 drvp6 drvp5 drvp4 drvp3 drvp2 drvp1 drvp0
+ drvn13 drvn12 drvn11 drvn10 drvn9 drvn8 drvn7 drvn6 drvn5 drvn4 drvn3 drvn2 drvn1 drvn0
+ vddd vssd daltrim_logic

* loads standing in for the sampler and clock gate
xload_sample sample 0 cparasitic c=60f
xload_cmp_en cmp_en 0 cparasitic c=5f

.control
set num_threads=1
save clkl sample cmp_en drdy drvn13 drvp13 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.2n 10900n
let failures = 0
let half = vdd / 2

* conversion start and sampling window
let t_start = -1
meas tran t_start when v(clkl)=half rise=2
let t_sample_fall = -1
meas tran t_sample_fall when v(sample)=half fall=1 td=140n
if t_start < 0 or t_sample_fall < 0
  echo "FAIL: sampling edges not found"
  let failures = failures + 1
end
let sample_fall_ns = (t_sample_fall - t_start) * 1e9
echo "sample_fall_ns = $&sample_fall_ns"
if sample_fall_ns < 195 or sample_fall_ns > 205
  let failures = failures + 1
end

* trial code during sampling: word bit 13 set, so drvn13 low and drvp13 high
let t_probe = t_start + 100n
let drvn13_sampling = -1
meas tran drvn13_sampling find v(drvn13) at=$&t_probe
let drvp13_sampling = -1
meas tran drvp13_sampling find v(drvp13) at=$&t_probe
echo "drvn13_sampling_v = $&drvn13_sampling"
echo "drvp13_sampling_v = $&drvp13_sampling"
if drvn13_sampling < 0 or drvn13_sampling > 0.1 * vdd or drvp13_sampling < 0.9 * vdd
  let failures = failures + 1
end

* cmp_en rises with r2
let t_cmp_en = -1
meas tran t_cmp_en when v(cmp_en)=half rise=1 td=140n
let cmp_en_rise_ns = (t_cmp_en - t_start) * 1e9
echo "cmp_en_rise_ns = $&cmp_en_rise_ns"
if t_cmp_en < 0 or cmp_en_rise_ns < 195 or cmp_en_rise_ns > 205
  let failures = failures + 1
end

* one drdy pulse a conversion, and the code each one presents on all 14 pins
let expected = vector(4)
let expected[0] = 2906
let expected[1] = 107
let expected[2] = 107
let expected[3] = 12345
let ready_ns = vector(4)
let ready_ns[0] = 2600
let ready_ns[1] = 5200
let ready_ns[2] = 7800
let ready_ns[3] = 10600
let drdy_pulses = 0
let pulse = 1
while pulse <= 5
  let t_rise = -1
  meas tran t_rise when v(drdy)=half rise=$&pulse
  if t_rise < 0
    break
  end
  let drdy_pulses = drdy_pulses + 1
  let t_read = t_rise + 50n
  let code = 0
  foreach bit 13 12 11 10 9 8 7 6 5 4 3 2 1 0
    let level = -1
    meas tran level find v(dout$bit) at=$&t_read
    if level < 0
      let failures = failures + 1
    end
    if level > half
      let code = code + 2^$bit
    end
  end
  let drdy_ns = (t_rise - t_start) * 1e9
  echo "drdy_ns_$&pulse = $&drdy_ns"
  echo "dout_$&pulse = $&code"
  if pulse <= 4
    let want = expected[pulse - 1]
    if code ne want
      let failures = failures + 1
    end
    let want_ns = ready_ns[pulse - 1]
    if abs(drdy_ns - want_ns) > 5
      let failures = failures + 1
    end
  end
  let pulse = pulse + 1
end
let t_width = -1
meas tran t_width trig v(drdy) val=half rise=1 targ v(drdy) val=half fall=1
let drdy_width_ns = t_width * 1e9
echo "drdy_width_ns = $&drdy_width_ns"
if t_width < 0 or drdy_width_ns < 95 or drdy_width_ns > 105
  let failures = failures + 1
end
echo "drdy_pulses = $&drdy_pulses"
if drdy_pulses ne 4
  let failures = failures + 1
end

echo "failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc
.end

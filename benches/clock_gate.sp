clock_gate: clkl and clkc edges and clkc pulses over one conversion and the start of the next

* supplies and ground returns
vdd vdd_src 0 {vdd}
rvdda vdd_src VDDA 1
rvddd vdd_src VDDD 1
rvssa VSSA 0 1
rvssd VSSD 0 1

* 10 MHz clock, r0 at 50 ns
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_src CLK 50

xclock CLK CMP_EN CLKL CLKC VDDA VSSA clock_gate

* cmp_en as the logic makes it, a flop on clkl and its output buffer
* d moves a quarter cycle ahead of the rising edge that takes it, so cmp_en is high from r2 to r26 and from r28 on
vrst rst_src 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_src rst_n 50
vd d_src 0 pwl(0 0 225n 0 226n {vdd} 2625n {vdd} 2626n 0 2825n 0 2826n {vdd})
rd d_src d_en 50
xflop_en en_q en_qb CLKL d_en rst_n VDDD VSSD sg13g2_dfrbp_1
xbuf_en CMP_EN en_q VDDD VSSD sg13g2_buf_2
xwcmp_en CMP_EN VSSD cparasitic c=4f

* clock load of the logic
* its clock tree is not built yet, so a root buffer with an estimated tree wire stands in, beside three flops
xroot clk_tree CLKL VDDD VSSD sg13g2_buf_8
xwtree clk_tree VSSD cparasitic c=30f
xflop1 q1 q1b CLKL q1b rst_n VDDD VSSD sg13g2_dfrbp_1
xflop2 q2 q2b CLKL q1 rst_n VDDD VSSD sg13g2_dfrbp_1
xflop3 q3 q3b CLKL q2 rst_n VDDD VSSD sg13g2_dfrbp_1
xwclkl CLKL VSSD cparasitic c=20f

* comparator on the dac top plates, 5 mV apart about the common mode, trim code 0
vinp inp_src 0 {vcm+2.5m}
vinn inn_src 0 {vcm-2.5m}
rinp inp_src inp 1k
rinn inn_src inn 1k
xtopp inp VSSA cap_cmim w=50u l=50u
xtopn inn VSSA cap_cmim w=50u l=50u
xcmp inp inn CLKC outp outn dip din VSSA VSSA VSSA VSSA VSSA VSSA VDDA VSSA comparator
xloadp bufp outp VDDD VSSD sg13g2_buf_1
xloadn bufn outn VDDD VSSD sg13g2_buf_1

* comparator in reset as the starting guess
.nodeset v(dip)={vdd} v(din)={vdd} v(xcmp.lp)=0 v(xcmp.ln)=0 v(outp)=0 v(outn)={vdd}

.save v(vdd_src) v(CLK) v(CLKL) v(CLKC) v(CMP_EN)
.tran 0.1n 3175n 0 0.2n

.control
run

let supply = v(vdd_src)[0]
let low = 0.1*supply
let high = 0.9*supply
let half = 0.5*supply
let tend = time[length(time)-1]

* the clock and the enable must each have moved, or nothing below was exercised
meas tran first_clk_fall when v(CLK)=$&half fall=1
meas tran first_en_rise when v(CMP_EN)=$&half rise=1
let exercised = first_en_rise - first_clk_fall

* clock edges, and falling edges with the enable high
let clk_rises = 0
let k = 1
while k lt 100
  let clk_up = -1
  meas tran clk_up when v(CLK)=$&half rise=$&k
  if clk_up lt 0
    break
  end
  let clk_rises = k
  let k = k + 1
end
let clk_falls = 0
let clkc_expected_pulses = 0
let k = 1
while k lt 100
  let clk_down = -1
  meas tran clk_down when v(CLK)=$&half fall=$&k
  if clk_down lt 0
    break
  end
  let clk_falls = k
  meas tran en_at_clk find v(CMP_EN) at=$&clk_down
  if en_at_clk gt half
    let clkc_expected_pulses = clkc_expected_pulses + 1
  end
  let k = k + 1
end

* clkl, every edge
let clkl_rise_ns = 0
let clkl_fall_ns = 0
let k = 1
while k le clk_rises
  meas tran clkl_rise trig v(CLKL) val=$&low rise=$&k targ v(CLKL) val=$&high rise=$&k
  let clkl_rise_ns = max(clkl_rise_ns, 1e9*clkl_rise)
  let k = k + 1
end
let k = 1
while k le clk_falls
  meas tran clkl_fall trig v(CLKL) val=$&high fall=$&k targ v(CLKL) val=$&low fall=$&k
  let clkl_fall_ns = max(clkl_fall_ns, 1e9*clkl_fall)
  let k = k + 1
end

* excursions of clkc past 10%
let crossings_low = 0
let k = 1
while k lt 200
  let up_low = -1
  meas tran up_low when v(CLKC)=$&low rise=$&k
  if up_low lt 0
    break
  end
  let crossings_low = k
  let k = k + 1
end

* excursions past 90%
* a full pulse has been below 10% since the last one fell. It is expected when it rises
* within 5 ns of a falling clock edge with the enable high and ends within 5 ns of the next rising edge.
let crossings_high = 0
let clkc_pulses = 0
let unexpected = 0
let unfinished = 0
let clkc_rise_ns = 0
let clkc_fall_ns = 0
let clkc_delay_ns = 0
let last_fall = 0
let k = 1
while k lt 200
  let up_high = -1
  meas tran up_high when v(CLKC)=$&high rise=$&k
  if up_high lt 0
    break
  end
  let crossings_high = k
  let down_high = -1
  meas tran down_high when v(CLKC)=$&high fall=1 from=$&up_high
  let down_low = -1
  if down_high gt 0
    meas tran down_low when v(CLKC)=$&low fall=1 from=$&down_high
  end
  if down_low gt 0
    meas tran down_end when v(CLKC)=$&high fall=last to=$&down_low
  end
  if down_low lt 0
    let unfinished = unfinished + 1
  end

  meas tran low_before min v(CLKC) from=$&last_fall to=$&up_high
  if low_before lt low
    let clkc_pulses = clkc_pulses + 1
    meas tran rise_start when v(CLKC)=$&low rise=last from=$&last_fall to=$&up_high
    let clkc_rise_ns = max(clkc_rise_ns, 1e9*(up_high - rise_start))
    let on_time = 0
    let clk_before = -1
    meas tran clk_before when v(CLK)=$&half fall=last to=$&up_high
    let clk_after = -1
    meas tran clk_after when v(CLK)=$&half rise=1 from=$&up_high
    if clk_before gt 0
      if clk_after gt 0
        if down_low gt 0
          meas tran en_at_pulse find v(CMP_EN) at=$&clk_before
          let start_delay = up_high - clk_before
          let clkc_delay_ns = max(clkc_delay_ns, 1e9*start_delay)
          let stop_delay = down_end - clk_after
          if en_at_pulse gt half
            if start_delay lt 5e-9
              if stop_delay gt 0
                if stop_delay lt 5e-9
                  let on_time = 1
                end
              end
            end
          end
        end
      end
    end
    let unexpected = unexpected + 1 - on_time
  end

  if down_low lt 0
    break
  end
  let clkc_fall_ns = max(clkc_fall_ns, 1e9*(down_low - down_end))
  let last_fall = down_high
  let k = k + 1
end

* runts, dips, pulses out of time, and a pulse left high at the end
let clkc_glitches = (crossings_low - clkc_pulses) + (crossings_high - clkc_pulses) + unexpected + unfinished
let clkc_missing_pulses = clkc_expected_pulses - (clkc_pulses - unexpected)

* clkc peak while the enable is low, from 5 ns after it falls to 20 ns after it rises
let clkc_peak_while_disabled_v = 0
let window_start = 0
let k = 1
while k lt 100
  let en_up = -1
  meas tran en_up when v(CMP_EN)=$&half rise=$&k
  if en_up lt 0
    meas tran peak_off max v(CLKC) from=$&window_start to=$&tend
    let clkc_peak_while_disabled_v = max(clkc_peak_while_disabled_v, peak_off)
    break
  end
  let window_end = en_up + 20e-9
  meas tran peak_off max v(CLKC) from=$&window_start to=$&window_end
  let clkc_peak_while_disabled_v = max(clkc_peak_while_disabled_v, peak_off)
  let en_down = -1
  meas tran en_down when v(CMP_EN)=$&half fall=$&k
  if en_down lt 0
    break
  end
  let window_start = en_down + 5e-9
  let k = k + 1
end

print clkc_rise_ns clkc_fall_ns clkc_delay_ns clkl_rise_ns clkl_fall_ns
print clkc_pulses clkc_expected_pulses clkc_missing_pulses clkc_glitches clkc_peak_while_disabled_v
.endc

.end

trim_bank: capacitance of each first-stage node at every trim code, and the bank's largest and smallest step

* supplies
vdd VDDA 0 {vdd}
vss VSSA 0 0

* evaluation phase with both first-stage nodes held at 0.8 V
vclk CLKC 0 {vdd}
vinp INP 0 {vcm}
vinn INN 0 {vcm}
vdip DIP 0 dc 0.8 ac 1
vdin DIN 0 dc 0.8 ac 0
vt5 TRIM5 0 0
vt4 TRIM4 0 0
vt3 TRIM3 0 0
vt2 TRIM2 0 0
vt1 TRIM1 0 0
vt0 TRIM0 0 0

xcmp INP INN CLKC OUTP OUTN DIP DIN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA comparator

.control
set num_threads=1
op
setplot const
let supply = op1.v(VDDA)
let frequency = 1e6
let omega = 2*pi*frequency

* dip with trim5 low, din with trim5 high and the ac drive moved across
let cp = vector(32)
let cn = vector(32)
let side = 0
while side lt 2
  let sign = side*supply
  alter vt5 dc = $&sign
  if side eq 1
    alter vdip ac = 0
    alter vdin ac = 1
  end
  let code = 0
  while code lt 32
    let b0 = supply*(floor(code/1) - 2*floor(code/2))
    let b1 = supply*(floor(code/2) - 2*floor(code/4))
    let b2 = supply*(floor(code/4) - 2*floor(code/8))
    let b3 = supply*(floor(code/8) - 2*floor(code/16))
    let b4 = supply*(floor(code/16) - 2*floor(code/32))
    alter vt0 dc = $&b0
    alter vt1 dc = $&b1
    alter vt2 dc = $&b2
    alter vt3 dc = $&b3
    alter vt4 dc = $&b4
    ac lin 1 $&frequency $&frequency
    if side eq 0
      let cp[code] = -imag(i(vdip))/omega
    else
      let cn[code] = -imag(i(vdin))/omega
    end
    destroy
    let code = code + 1
  end
  let side = side + 1
end

* unit weight of each bit in ff, from the code with that bit alone
let unit_p0_ff = 1e15*(cp[1] - cp[0])
let unit_p1_ff = 1e15*(cp[2] - cp[0])/2
let unit_p2_ff = 1e15*(cp[4] - cp[0])/4
let unit_p3_ff = 1e15*(cp[8] - cp[0])/8
let unit_p4_ff = 1e15*(cp[16] - cp[0])/16
let unit_n0_ff = 1e15*(cn[1] - cn[0])
let unit_n1_ff = 1e15*(cn[2] - cn[0])/2
let unit_n2_ff = 1e15*(cn[4] - cn[0])/4
let unit_n3_ff = 1e15*(cn[8] - cn[0])/8
let unit_n4_ff = 1e15*(cn[16] - cn[0])/16

* steps between adjacent codes on both banks, and the inl against the end-point line
let step_max_ff = 0
let step_min_ff = 1e3
let inl_steps = 0
let mean_p = (cp[31] - cp[0])/31
let mean_n = (cn[31] - cn[0])/31
let code = 0
while code lt 31
  let step_p = 1e15*(cp[code+1] - cp[code])
  let step_n = 1e15*(cn[code+1] - cn[code])
  let step_max_ff = max(step_max_ff, max(step_p, step_n))
  let step_min_ff = min(step_min_ff, min(step_p, step_n))
  let inl_p = abs(cp[code+1] - cp[0] - (code+1)*mean_p)/mean_p
  let inl_n = abs(cn[code+1] - cn[0] - (code+1)*mean_n)/mean_n
  let inl_steps = max(inl_steps, max(inl_p, inl_n))
  let code = code + 1
end
let step_ratio = step_max_ff/step_min_ff
let node_p_ff = 1e15*cp[0]
let node_n_ff = 1e15*cn[0]

print unit_p0_ff unit_p1_ff unit_p2_ff unit_p3_ff unit_p4_ff
print unit_n0_ff unit_n1_ff unit_n2_ff unit_n3_ff unit_n4_ff
print step_max_ff step_min_ff step_ratio inl_steps node_p_ff node_n_ff
.endc

.end

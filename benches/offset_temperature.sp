* offset_temperature: ota1 offset at vin over temperature, trim code chosen at 27 C
vdd vdd 0 {vdd}
vcm vcm_src 0 1.65
rvcm vcm_src vcm 1k
ibias vdd ibias 10u
rbias vdd ibias 10meg
.param b0=0 b1=0 b2=0 b3=0 b4=0
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vt4 t4 0 {b4*vdd}

xbias vdd 0 ibias iota1 iota2 itrim 0 bias
riota2 vdd iota2 100k
vtrefp trefp 0 2.15
vtrefn trefn 0 1.15
xtrimref vdd 0 itrim trefp trefn 0 iunit trim_ref
xtrim vdd 0 iunit t0 t1 t2 t3 t4 0 trimp trimn trim_dac
xota vdd 0 outn outp outp outn vcm iota1 trimp trimn 0 ota1

.control
* the same factor to vin as trim_step
let refer = (2 + 2 + 0.3) / 2

* a vector made after the first op lives in that op's plot and is gone
* at the next op, so every working vector is made here in the const plot
let offsets = vector(32)
let code = -16
let word = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let best = 0
let index = 0
let chosen = 0
let cold = 0
let hot = 0
let again = 0

* every code at the trim temperature
* reset puts back the corner's .temp, so option temp follows every reset
while code < 16
  let word = code
  if code < 0
    let word = code + 32
  end
  let bit0 = word % 2
  let bit1 = floor(word / 2) % 2
  let bit2 = floor(word / 4) % 2
  let bit3 = floor(word / 8) % 2
  let bit4 = floor(word / 16) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  option temp=27
  op
  let offsets[code + 16] = (v(outp) - v(outn)) * refer
  let code = code + 1
end

* smallest magnitude, lower code on a tie
let index = 1
while index < 32
  if abs(offsets[index]) < abs(offsets[best])
    let best = index
  end
  let index = index + 1
end
let chosen = best - 16

* chosen code back on the pins
let word = chosen
if chosen < 0
  let word = chosen + 32
end
let bit0 = word % 2
let bit1 = floor(word / 2) % 2
let bit2 = floor(word / 4) % 2
let bit3 = floor(word / 8) % 2
let bit4 = floor(word / 16) % 2
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3
alterparam b4 = $&bit4
reset

* cold, hot, then 27 C again
option temp=-40
op
let cold = 1000 * (v(outp) - v(outn)) * refer
option temp=125
op
let hot = 1000 * (v(outp) - v(outn)) * refer
option temp=27
op
let again = (v(outp) - v(outn)) * refer

let trimmed = 1000 * offsets[best]
let trimmed_abs = abs(trimmed)
let cold_abs = abs(cold)
let hot_abs = abs(hot)
let repeat = 1e6 * abs(again - offsets[best])
echo "trim_code = $&chosen"
echo "offset_27c_mv = $&trimmed"
echo "offset_27c_abs_mv = $&trimmed_abs"
echo "offset_cold_mv = $&cold"
echo "offset_cold_abs_mv = $&cold_abs"
echo "offset_hot_mv = $&hot"
echo "offset_hot_abs_mv = $&hot_abs"
echo "repeat_uv = $&repeat"
.endc
.end

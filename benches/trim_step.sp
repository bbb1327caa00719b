* trim_step: ota1 offset against the trim code, referred to vin
vdd vdd 0 {vdd}
vcm vcm_src 0 1.65
rvcm vcm_src vcm 1k
ibias vdd ibias 10u
rbias vdd ibias 10meg
vrefp vrefp 0 2.15
vrefn vrefn 0 1.15
.param b0=0 b1=0 b2=0 b3=0 b4=0
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vt4 t4 0 {b4*vdd}

xbias vdd 0 ibias iota1 iota2 itrim 0 bias
riota2 vdd iota2 100k
xtrimref vdd 0 itrim vrefp vrefn 0 iunit trim_ref
xtrim vdd 0 iunit t0 t1 t2 t3 t4 0 trimp trimn trim_dac
* unity feedback, so the differential output is the input-referred offset
xota vdd 0 outn outp outp outn vcm iota1 trimp trimn 0 ota1

.control
* cs1 = cd1 = 2 pF with 0.3 pF of plate and switch parasitics, an upper bound
let refer = (2 + 2 + 0.3) / 2
let offsets = vector(32)
let code = -16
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
  op
  let offsets[code + 16] = (v(outp) - v(outn)) * refer
  let code = code + 1
end
let steps = offsets[1,31] - offsets[0,30]
let worst = 1000 * vecmax(abs(steps))
let smallest = 1000 * vecmin(abs(steps))
let span = 1000 * (offsets[31] - offsets[0])
echo "step_mv = $&worst"
echo "step_min_mv = $&smallest"
echo "range_mv = $&span"
.endc
.end

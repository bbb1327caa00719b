trim dac transfer over all codes
vdd vdd 0 {vdd}

* 10 uA pulled out of iref, as the bias mirror does
vsref iref iref_sink dc 0
iref iref_sink 0 dc 10u
rref iref_sink 0 10meg

* code pins, static
vt0 t0_drive 0 dc 0
vt1 t1_drive 0 dc 0
vt2 t2_drive 0 dc 0
vt3 t3_drive 0 dc 0
vt4 t4_drive 0 dc 0
rt0 t0_drive t0 1k
rt1 t1_drive t1 1k
rt2 t2_drive t2 1k
rt3 t3_drive t3 1k
rt4 t4_drive t4 1k

xdut vdd 0 iref t0 t1 t2 t3 t4 0 outp outn trim_dac

* outputs held at the ota1 sink level
voutp outp 0 dc 0.6
voutn outn 0 dc 0.9

* differential output current as a voltage, 1 V per A, for .noise
hsense_p sense_p 0 voutp 1
hsense_d sense_d sense_p voutn -1
* .noise needs an input source with an ac value, only the output density is used
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1meg

.control
op
let vhigh = v(vdd)
let iref_drop = v(vdd) - v(iref)
echo "iref_drop_v = $&iref_drop"
set supply_level = "$&vhigh"
setplot new
set results = $curplot
let vhigh = $supply_level
let diff = vector(32)
let ip = vector(32)
let n = 0

* each op makes a plot of its own, which is read into the results plot and dropped
while n < 32
  let u = n + 16 - 32*floor((n + 16)/32)
  let b0 = vhigh*(u - 2*floor(u/2))
  let b1 = vhigh*(floor(u/2) - 2*floor(u/4))
  let b2 = vhigh*(floor(u/4) - 2*floor(u/8))
  let b3 = vhigh*(floor(u/8) - 2*floor(u/16))
  let b4 = vhigh*(floor(u/16) - 2*floor(u/32))
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  op
  let delta = i(voutp) - i(voutn)
  let plus = i(voutp)
  let supply = -i(vdd) - i(vsref)
  set point = $curplot
  set delta_value = "$&delta"
  set plus_value = "$&plus"
  set supply_value = "$&supply"
  setplot $results
  destroy $point
  let diff[n] = $delta_value
  let ip[n] = $plus_value
  let supply = $supply_value
  let n = n + 1
end

* n = 0 is code -16 and n = 31 is code +15
let unit = (diff[31] - diff[0])/62
let unit_ua = unit*1e6
let steps = diff[1,31] - diff[0,30]
let dnl = abs(steps/unit - 2)
let dnl_lsb = vecmax(dnl)
let monotonic = 1
if vecmin(steps) <= 0
  let monotonic = 0
end
let idd_ua = supply*1e6
let zero_ua = diff[16]*1e6
let unit_outp_ua = (ip[31] - ip[0])/31*1e6
echo "unit_ua = $&unit_ua"
echo "dnl_lsb = $&dnl_lsb"
echo "monotonic = $&monotonic"
echo "idd_ua = $&idd_ua"
echo "code0_diff_ua = $&zero_ua"
echo "unit_outp_ua = $&unit_outp_ua"
let step_units = steps/unit
print step_units

* output compliance from 0.3 V to vdd-1.0 V, all 31 units on one side
let vstop = vhigh - 1.0
set sweep_stop = "$&vstop"
dc voutp 0.3 $sweep_stop 0.05
let iout = i(voutp)
let outp_compliance_pct = 100*(vecmax(iout) - vecmin(iout))/mean(iout)
let gout_ns = 1e9*(iout[length(iout)-1] - iout[0])/($sweep_stop - 0.3)
echo "outp_compliance_pct = $&outp_compliance_pct"
echo "outp_gout_ns = $&gout_ns"

alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $supply_level
dc voutn 0.3 $sweep_stop 0.05
let iout = i(voutn)
let outn_compliance_pct = 100*(vecmax(iout) - vecmin(iout))/mean(iout)
echo "outn_compliance_pct = $&outn_compliance_pct"

* noise of the differential current at code 0
alter vt4 dc = 0
noise v(sense_d) vnoise_input lin 1 1k 1k
let inoise_pa = 1e12*onoise_spectrum
echo "inoise_1k_pa = $&inoise_pa"

.endc
.end

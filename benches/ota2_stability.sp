ota2 differential and cmfb loop phase margins
* written by benches/gen_stability.py
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 1.65
rcm vcmsrc vcm 1k
vbot vbot 0 1.65

.include $ROOT/circuits/bias.spice

* integration phase
ibias2 vdd ibias2 10u
rbias2 vdd ibias2 10meg
xbias2 vdd 0 ibias2 iota1_2 iota2_2 itrim2 0 bias
rspare20 vdd iota1_2 100k
rspare21 vdd itrim2 100k
vsup2 vdd vdda2 0
xdut2 vdda2 0 inp2 inn2 oap2 oan2 vcm iota2_2 0 ota2
vtp2 outp2 oap2 dc 0 ac 0
vtn2 outn2 oan2 dc 0 ac 0 180
itip2 0 outp2 dc 0 ac 0
itin2 0 outn2 dc 0 ac 0 180
ibv2 xdut2.cmfb xdut2.topg dc 0 ac 0
ibi2 0 xdut2.cmfb dc 0 ac 0
xcip2 outp2 inn2 cap_cmim w=31.6u l=31.6u
xcin2 outn2 inp2 cap_cmim w=31.6u l=31.6u
rdcp2 outp2 inn2 1g
rdcn2 outn2 inp2 1g
xcsp02 inp2 vbot cap_cmim w=20u l=20u
xcsn02 inn2 vbot cap_cmim w=20u l=20u
xcsp12 inp2 vbot cap_cmim w=17.3u l=17.3u
xcsn12 inn2 vbot cap_cmim w=17.3u l=17.3u
xwp2 outp2 0 cparasitic c=141f
xwn2 outn2 0 cparasitic c=141f

* hold phase
ibias1 vdd ibias1 10u
rbias1 vdd ibias1 10meg
xbias1 vdd 0 ibias1 iota1_1 iota2_1 itrim1 0 bias
rspare10 vdd iota1_1 100k
rspare11 vdd itrim1 100k
vsup1 vdd vdda1 0
xdut1 vdda1 0 inp1 inn1 oap1 oan1 vcm iota2_1 0 ota2
vtp1 outp1 oap1 dc 0 ac 0
vtn1 outn1 oan1 dc 0 ac 0 180
itip1 0 outp1 dc 0 ac 0
itin1 0 outn1 dc 0 ac 0 180
ibv1 xdut1.cmfb xdut1.topg dc 0 ac 0
ibi1 0 xdut1.cmfb dc 0 ac 0
xcip1 outp1 inn1 cap_cmim w=31.6u l=31.6u
xcin1 outn1 inp1 cap_cmim w=31.6u l=31.6u
rdcp1 outp1 inn1 1g
rdcn1 outn1 inp1 1g
xwp1 outp1 0 cparasitic c=141f
xwn1 outn1 0 cparasitic c=141f

* replica of the gate resistor, read at the operating point
irep 0 rep dc 1u
xrep rep 0 0 rppd w=2u l=8u

.control
op
let rgate = v(rep)/1u
echo "rgate_ohm = $&rgate"
let idd = i(vsup2)*1e6
echo "idd_ua = $&idd"

* differential loop, integration phase, broken at the outputs
alter vtp2 acmag=1
alter vtn2 acmag=1
ac dec 40 10k 3g
let tv = -(v(oap2)-v(oan2))/(v(outp2)-v(outn2))
alter vtp2 acmag=0
alter vtn2 acmag=0
alter itip2 acmag=1
alter itin2 acmag=1
ac dec 40 10k 3g
let iab = -(i(vtp2)-i(vtn2))/2
alter itip2 acmag=0
alter itin2 acmag=0
let ti = -iab/(1+iab)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
let pmv = 180 + phu
while pmv > 180
let pmv = pmv - 360
end
while pmv < -180
let pmv = pmv + 360
end
let fmhz = fu/1e6
let t0 = tdb[0]
echo "pm_diff_deg = $&pmv"
echo "ugf_diff_mhz = $&fmhz"
echo "dc_loop_diff2_db = $&t0"

* cmfb loop, integration phase, broken at the top source gate resistor
alter ibv2 acmag=1
ac dec 40 10k 3g
let tv = -v(xdut2.cmfb)/(v(xdut2.cmfb) + op1.rgate)
alter ibv2 acmag=0
alter ibi2 acmag=1
ac dec 40 10k 3g
let iab = (v(xdut2.cmfb)-v(xdut2.topg))/op1.rgate - 1
alter ibi2 acmag=0
let ti = -iab/(1+iab)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
let pmv = 180 + phu
while pmv > 180
let pmv = pmv - 360
end
while pmv < -180
let pmv = pmv + 360
end
let fmhz = fu/1e6
let t0 = tdb[0]
echo "pm_cm_deg = $&pmv"
echo "ugf_cm_mhz = $&fmhz"
echo "dc_loop_cm2_db = $&t0"

* differential loop, hold phase, broken at the outputs
alter vtp1 acmag=1
alter vtn1 acmag=1
ac dec 40 10k 3g
let tv = -(v(oap1)-v(oan1))/(v(outp1)-v(outn1))
alter vtp1 acmag=0
alter vtn1 acmag=0
alter itip1 acmag=1
alter itin1 acmag=1
ac dec 40 10k 3g
let iab = -(i(vtp1)-i(vtn1))/2
alter itip1 acmag=0
alter itin1 acmag=0
let ti = -iab/(1+iab)
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
let pmv = 180 + phu
while pmv > 180
let pmv = pmv - 360
end
while pmv < -180
let pmv = pmv + 360
end
let fmhz = fu/1e6
let t0 = tdb[0]
echo "pm_diff_p1_deg = $&pmv"
echo "ugf_diff_p1_mhz = $&fmhz"
echo "dc_loop_diff1_db = $&t0"

* cmfb loop, hold phase, broken at the top source gate resistor
alter ibv1 acmag=1
ac dec 40 10k 3g
let tv = -v(xdut1.cmfb)/(v(xdut1.cmfb) + op1.rgate)
alter ibv1 acmag=0
alter ibi1 acmag=1
ac dec 40 10k 3g
let iab = (v(xdut1.cmfb)-v(xdut1.topg))/op1.rgate - 1
alter ibi1 acmag=0
let ti = -iab/(1+iab)
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
let pmv = 180 + phu
while pmv > 180
let pmv = pmv - 360
end
while pmv < -180
let pmv = pmv + 360
end
let fmhz = fu/1e6
let t0 = tdb[0]
echo "pm_cm_p1_deg = $&pmv"
echo "ugf_cm_p1_mhz = $&fmhz"
echo "dc_loop_cm1_db = $&t0"
.endc
.end

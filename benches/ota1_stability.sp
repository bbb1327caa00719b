ota1 differential and cmfb loop phase margins
* written by benches/gen_stability.py
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 1.65
rcm vcmsrc vcm 1k
vtrefp trefp 0 2.15
vtrefn trefn 0 1.15
vbot vbot 0 1.65

.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/trim_ref.spice
.include $ROOT/circuits/trim_dac.spice

* integration phase
ibias2 vdd ibias2 10u
rbias2 vdd ibias2 10meg
xbias2 vdd 0 ibias2 iota1_2 iota2_2 itrim2 0 bias
rspare20 vdd iota2_2 100k
xtrimref2 vdd 0 itrim2 trefp trefn 0 iunit2 trim_ref
xtrim2 vdd 0 iunit2 0 0 0 0 0 0 trimp2 trimn2 trim_dac
vsup2 vdd vdda2 0
xdut2 vdda2 0 cinp2 cinn2 oap2 oan2 vcm iota1_2 trimp2 trimn2 0 ota1
vtp2 outp2 oap2 dc 0 ac 0
vtn2 outn2 oan2 dc 0 ac 0 180
itip2 0 outp2 dc 0 ac 0
itin2 0 outn2 dc 0 ac 0 180
ibv2 xdut2.cmfb xdut2.topg dc 0 ac 0
ibi2 0 xdut2.cmfb dc 0 ac 0
* chopper held straight
xchin_sp2 inp2 vdd cinp2 0 sg13_hv_nmos w=12u l=0.45u ng=1
xchin_sn2 inn2 vdd cinn2 0 sg13_hv_nmos w=12u l=0.45u ng=1
xchin_xp2 inp2 0 cinn2 0 sg13_hv_nmos w=12u l=0.45u ng=1
xchin_xn2 inn2 0 cinp2 0 sg13_hv_nmos w=12u l=0.45u ng=1
xchout_sp2_n outp2 vdd v1p2 0 sg13_hv_nmos w=24u l=0.6u ng=1
xchout_sp2_p outp2 0 v1p2 vdd sg13_hv_pmos w=48u l=0.5u ng=1
xchout_sn2_n outn2 vdd v1n2 0 sg13_hv_nmos w=24u l=0.6u ng=1
xchout_sn2_p outn2 0 v1n2 vdd sg13_hv_pmos w=48u l=0.5u ng=1
xchout_xp2_n outp2 0 v1n2 0 sg13_hv_nmos w=24u l=0.6u ng=1
xchout_xp2_p outp2 vdd v1n2 vdd sg13_hv_pmos w=48u l=0.5u ng=1
xchout_xn2_n outn2 0 v1p2 0 sg13_hv_nmos w=24u l=0.6u ng=1
xchout_xn2_p outn2 vdd v1p2 vdd sg13_hv_pmos w=48u l=0.5u ng=1
xcip2 v1p2 inn2 cap_cmim w=60u l=60u
xcin2 v1n2 inp2 cap_cmim w=60u l=60u
rdcp2 v1p2 inn2 100meg
rdcn2 v1n2 inp2 100meg
xcsp02 inp2 vbot cap_cmim w=36.5u l=36.5u
xcsn02 inn2 vbot cap_cmim w=36.5u l=36.5u
xcsp12 inp2 vbot cap_cmim w=36.5u l=36.5u
xcsn12 inn2 vbot cap_cmim w=36.5u l=36.5u
xclp02 v1p2 0 cap_cmim w=16.3u l=16.3u
xcln02 v1n2 0 cap_cmim w=16.3u l=16.3u

* hold phase
ibias1 vdd ibias1 10u
rbias1 vdd ibias1 10meg
xbias1 vdd 0 ibias1 iota1_1 iota2_1 itrim1 0 bias
rspare10 vdd iota2_1 100k
xtrimref1 vdd 0 itrim1 trefp trefn 0 iunit1 trim_ref
xtrim1 vdd 0 iunit1 0 0 0 0 0 0 trimp1 trimn1 trim_dac
vsup1 vdd vdda1 0
xdut1 vdda1 0 cinp1 cinn1 oap1 oan1 vcm iota1_1 trimp1 trimn1 0 ota1
vtp1 outp1 oap1 dc 0 ac 0
vtn1 outn1 oan1 dc 0 ac 0 180
itip1 0 outp1 dc 0 ac 0
itin1 0 outn1 dc 0 ac 0 180
ibv1 xdut1.cmfb xdut1.topg dc 0 ac 0
ibi1 0 xdut1.cmfb dc 0 ac 0
* chopper held straight
xchin_sp1 inp1 vdd cinp1 0 sg13_hv_nmos w=12u l=0.45u ng=1
xchin_sn1 inn1 vdd cinn1 0 sg13_hv_nmos w=12u l=0.45u ng=1
xchin_xp1 inp1 0 cinn1 0 sg13_hv_nmos w=12u l=0.45u ng=1
xchin_xn1 inn1 0 cinp1 0 sg13_hv_nmos w=12u l=0.45u ng=1
xchout_sp1_n outp1 vdd v1p1 0 sg13_hv_nmos w=24u l=0.6u ng=1
xchout_sp1_p outp1 0 v1p1 vdd sg13_hv_pmos w=48u l=0.5u ng=1
xchout_sn1_n outn1 vdd v1n1 0 sg13_hv_nmos w=24u l=0.6u ng=1
xchout_sn1_p outn1 0 v1n1 vdd sg13_hv_pmos w=48u l=0.5u ng=1
xchout_xp1_n outp1 0 v1n1 0 sg13_hv_nmos w=24u l=0.6u ng=1
xchout_xp1_p outp1 vdd v1n1 vdd sg13_hv_pmos w=48u l=0.5u ng=1
xchout_xn1_n outn1 0 v1p1 0 sg13_hv_nmos w=24u l=0.6u ng=1
xchout_xn1_p outn1 vdd v1p1 vdd sg13_hv_pmos w=48u l=0.5u ng=1
xcip1 v1p1 inn1 cap_cmim w=60u l=60u
xcin1 v1n1 inp1 cap_cmim w=60u l=60u
rdcp1 v1p1 inn1 100meg
rdcn1 v1n1 inp1 100meg
xcpp1 inp1 0 cap_cmim w=8.1u l=8.1u
xcpn1 inn1 0 cap_cmim w=8.1u l=8.1u
xclp01 v1p1 0 cap_cmim w=16.3u l=16.3u
xcln01 v1n1 0 cap_cmim w=16.3u l=16.3u
xclp11 v1p1 0 cap_cmim w=20u l=20u
xcln11 v1n1 0 cap_cmim w=20u l=20u

* replica of the gate resistor, read at the operating point
irep 0 rep dc 1u
xrep rep 0 0 rppd w=2u l=8u

.control
op
let rgate = v(rep)/1u
echo "rgate_ohm = $&rgate"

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

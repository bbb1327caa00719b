ota1 differential dc gain at zero and +-0.8 V output
vdd vdd 0 {vdd}
vsup vdd vdda 0
vcmsrc vcmsrc 0 1.65
rcm vcmsrc vcm 1k
iref iref 0 10u
rref iref 0 10meg
itp vdd trimp 2.95u
itn vdd trimn 2.95u

* differential input around vcm, swept open loop
vid vid 0 0
einp inp vcm vid 0 0.5
einn inn vcm vid 0 -0.5
xdut vdda 0 inp inn outp outn vcm iref trimp trimn ota1

* next-stage sampling caps and wiring on each output
xlp outp 0 cap_cmim w=20u l=20u
xln outn 0 cap_cmim w=20u l=20u
xwp outp 0 cap_cmim w=16.3u l=16.3u
xwn outn 0 cap_cmim w=16.3u l=16.3u

.control
op
let idd = i(vsup)*1e6
echo "idd_ua = $&idd"

* 5 uV steps give about 10 mV of output per step at 66 dB
dc vid -10m 10m 5u
let vod = v(outp)-v(outn)
let slope = deriv(vod)
* a level the output never reaches leaves its crossing outside the sweep,
* and its gain at 1e-6 (-120 dB): the amplifier has no gain there
foreach lvl zero plus minus top bottom
  let vid_$lvl = 1
  let a_$lvl = 1e-6
end
meas dc vid_zero when vod=0 cross=1
meas dc vid_plus when vod=0.8 cross=1
meas dc vid_minus when vod=-0.8 cross=1
meas dc vid_top when vod=1.0 cross=1
meas dc vid_bottom when vod=-1.0 cross=1
if vid_zero < 0.5
  meas dc a_zero find slope at=$&vid_zero
end
if vid_plus < 0.5
  meas dc a_plus find slope at=$&vid_plus
end
if vid_minus < 0.5
  meas dc a_minus find slope at=$&vid_minus
end
if vid_top < 0.5
  meas dc a_top find slope at=$&vid_top
end
if vid_bottom < 0.5
  meas dc a_bottom find slope at=$&vid_bottom
end
let gz = db(a_zero)
let gp = db(a_plus)
let gm = db(a_minus)
let voff = vid_zero*1e3
echo "gain_zero_db = $&gz"
echo "gain_plus_db = $&gp"
echo "gain_minus_db = $&gm"
echo "offset_mv = $&voff"
let gt = db(a_top)
let gb = db(a_bottom)
echo "gain_plus_1v_db = $&gt"
echo "gain_minus_1v_db = $&gb"
.endc
.end

ota1 differential dc gain at zero and +-0.8 V output
vdd vdd 0 {vdd}
vsup vdd vdda 0
vcmsrc vcmsrc 0 1.65
rcm vcmsrc vcm 1k

* bias and trim dac at code 0, as in the macro; where the configuration
* supplies these cells, it drops these copies
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/trim_ref.spice
.include $ROOT/circuits/trim_dac.spice
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias vdd 0 ibias iref iota2 itrim 0 bias
riota2 vdd iota2 100k
vtrefp trefp 0 2.15
vtrefn trefn 0 1.15
xtrimref vdd 0 itrim trefp trefn 0 iunit trim_ref
xtrim vdd 0 iunit 0 0 0 0 0 0 trimp trimn trim_dac

* differential input around vcm, swept open loop
vid vid 0 0
einp inp vcm vid 0 0.5
einn inn vcm vid 0 -0.5
xdut vdda 0 inp inn outp outn vcm iref trimp trimn 0 ota1

* next-stage sampling caps and wiring on each output
xlp outp 0 cap_cmim w=20u l=20u
xln outn 0 cap_cmim w=20u l=20u
xwp outp 0 cap_cmim w=16.3u l=16.3u
xwn outn 0 cap_cmim w=16.3u l=16.3u

* replica of a cmfb tail sink on the same gate, for its saturation voltage
vrep rep 0 0.5
xrep rep xdut.csb 0 0 sg13_hv_nmos w=80u l=2u ng=8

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

* output common mode that the cmfb leaves at zero output
let cm = (v(outp) + v(outn))/2 - v(vcm)
meas dc cm_zero find cm at=$&vid_zero
let cm_zero_mv = cm_zero*1e3
echo "cm_zero_mv = $&cm_zero_mv"

* cmfb tail sink drains at +-1.0 V output, the lowest against the saturation voltage
let sink_low = 10
if vid_top < 0.5
  meas dc sink_s1a_top find v(xdut.s1a) at=$&vid_top
  meas dc sink_s1b_top find v(xdut.s1b) at=$&vid_top
  meas dc sink_s2a_top find v(xdut.s2a) at=$&vid_top
  meas dc sink_s2b_top find v(xdut.s2b) at=$&vid_top
  let sink_low = min(sink_low, min(min(sink_s1a_top, sink_s1b_top), min(sink_s2a_top, sink_s2b_top)))
else
  let sink_low = 0
end
if vid_bottom < 0.5
  meas dc sink_s1a_bottom find v(xdut.s1a) at=$&vid_bottom
  meas dc sink_s1b_bottom find v(xdut.s1b) at=$&vid_bottom
  meas dc sink_s2a_bottom find v(xdut.s2a) at=$&vid_bottom
  meas dc sink_s2b_bottom find v(xdut.s2b) at=$&vid_bottom
  let sink_low = min(sink_low, min(min(sink_s1a_bottom, sink_s1b_bottom), min(sink_s2a_bottom, sink_s2b_bottom)))
else
  let sink_low = 0
end

let gt = db(a_top)
let gb = db(a_bottom)
echo "gain_plus_1v_db = $&gt"
echo "gain_minus_1v_db = $&gb"

let sink_low_mv = sink_low*1e3
echo "sink_low_mv = $&sink_low_mv"

* saturation voltage: where the replica's current falls 2% below its
* saturation line, the tangent at 0.5 V
dc vrep 0.02 0.6 0.002
let irep = -i(vrep)
let grep = deriv(irep)
meas dc irep_sat find irep at=0.5
meas dc grep_sat find grep at=0.5
let ratio = irep/(irep_sat - grep_sat*(0.5 - v(rep)))
meas dc vdsat when ratio=0.98 cross=1
let sink_vdsat_mv = vdsat*1e3
let sink_margin_mv = dc1.sink_low_mv - sink_vdsat_mv
echo "sink_vdsat_mv = $&sink_vdsat_mv"
echo "sink_margin_mv = $&sink_margin_mv"
.endc
.end

* int1_settling: first integrator step through the real switch sequence
.include $ROOT/circuits/int1.spice
.include $ROOT/circuits/int2.spice

* the switched-capacitor nodes have no dc path with their switches open;
* 100 gohm from every node gives the operating point one, leaking 17 pa
.option rshunt=1e11

vdd vdd 0 {vdd}
vcm vcm_src 0 1.65
rvcm vcm_src vcm 1k
vrefp refp_src 0 2.15
rrefp refp_src vrefp 200
vrefn refn_src 0 1.15
rrefn refn_src vrefn 200
ibias vdd ibias 10u
rbias vdd ibias 10meg
vt t0 0 0

* chop = 1 runs the same step with the chopper toggling at the end of every
* phase 2, so the core outputs of ota1 reverse at the start of each hold
* phase, after the step too
.param chop=0
vchop chop 0 {chop*vdd}

* the clock starts high, so that the operating point is taken in phase 1.
* the phase 2 after the step lasts 600 ns instead of 98 ns, so the value
* that the step settles to is read from the same run; up to the normal end
* of that phase the sequence is the real one
vclk clk_src 0 pwl(0 {vdd} 49n {vdd} 51n 0 149n 0 151n {vdd} 249n {vdd} 251n 0 349n 0 351n {vdd}
+ 449n {vdd} 451n 0 549n 0 551n {vdd} 649n {vdd} 651n 0 749n 0 751n {vdd} 849n {vdd} 851n 0 949n 0
+ 951n {vdd} 1049n {vdd} 1051n 0 1649n 0 1651n {vdd})
rclk clk_src clk 100

* vin steps from 0 to +1 V at 900 ns, in a phase 2 while its switches are open
vinp inp_src 0 pwl(0 1.65 900n 1.65 902n 2.15)
rinp inp_src vinp 1k
vinn inn_src 0 pwl(0 1.65 900n 1.65 902n 1.15)
rinn inn_src vinn 1k

* the comparator decides from a pattern that alternates d and holds it low
* in the phase 2 after the step, so input and reference add
vpat pat_src 0 pulse(1.70 1.60 50n 2n 2n 198n 400n)
rpat pat_src pat 1k
vpatref patref_src 0 1.65
rpatref patref_src patref 1k

xbias vdd 0 ibias iota1 iota2 itrim 0 bias
xtrimref vdd 0 itrim vrefp vrefn 0 iunit trim_ref
xtrim vdd 0 iunit t0 t0 t0 t0 t0 0 trimp trimn trim_dac
xclock vdd 0 clk chop 0 p1 p1b p1e p1eb p2 p2b p2e p2eb chs chsb chx chxb chso chsob chxo chxob clock_gen
xcomp vdd 0 pat patref p1 d db comparator
xdac vdd 0 p2 d db dp dpb dn dnb dac_logic
xint1 vdd 0 vinp vinn vrefp vrefn vcm iota1 trimp trimn p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb chs chsb chx chxb chso chsob chxo chxob v1p v1n sum1p sum1n 0 int1
xint2 vdd 0 v1p v1n vrefp vrefn vcm iota2 p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb v2p v2n sum2p sum2n sum1p sum1n 0 int2

* int2 drives a comparator of its own, as in the modulator
xload vdd 0 v2p v2n p1 dl dlb comparator

* summing nodes and outputs start at vcm, the latches in a defined state
.ic v(sum1p)=1.65 v(sum1n)=1.65 v(v1p)=1.65 v(v1n)=1.65 v(sum2p)=1.65 v(sum2n)=1.65 v(v2p)=1.65 v(v2n)=1.65
.ic v(d)=0 v(db)={vdd} v(dl)=0 v(dlb)={vdd}
.ic v(xclock.chm)={vdd} v(xclock.chmb)=0 v(xclock.chq)=0 v(xclock.chqb)={vdd}
.ic v(chs)={vdd} v(chsb)=0 v(chx)=0 v(chxb)={vdd} v(chso)={vdd} v(chsob)=0 v(chxo)=0 v(chxob)={vdd}

.control
save v(vdd) v(v1p) v(v1n) v(sum1p) v(sum1n) v(p1) v(p1e) v(p2) v(p2e) v(d) v(chs) v(chop)
* steps of at most 0.5 ns: against 0.1 ns, a third of the time points; at tt
* and slow the settling error moved by 1 and 9 uV of the 0.74 V step, and
* the hold steps by under 0.5 uV
tran 0.1n 1770n 0 0.5n
let half = mean(v(vdd))/2
let v1 = v(v1p) - v(v1n)

* normal phase 2 length from the phase before the step
meas tran tonprev when v(p2)=$&half rise=5
meas tran toffprev when v(p2e)=$&half fall=1 td=$&tonprev
meas tran ton when v(p2)=$&half rise=6
meas tran toff when v(p2e)=$&half fall=1 td=$&ton
meas tran tp2 when v(p2)=$&half fall=1 td=$&toff
meas tran dstep find v(d) at=$&ton
meas tran chsbefore find v(chs) at=$&tonprev
meas tran chsstep find v(chs) at=$&ton
let tend = ton + toffprev - tonprev
let twin = ton + 80e-9
let t40 = ton + 40e-9
let t60 = ton + 60e-9
let tsettled = toff - 5e-9
let tafter = tp2 + 1e-9

meas tran vstart find v1 at=$&ton
meas tran vsettled find v1 at=$&tsettled
meas tran vhigh max v1 from=$&twin to=$&tend
meas tran vlow min v1 from=$&twin to=$&tend
meas tran v40 find v1 at=$&t40
meas tran v60 find v1 at=$&t60
meas tran vbefore find v1 at=$&toff
meas tran vafter find v1 at=$&tafter

* the hold phase after the step, as long as the one before it
meas tran th1 when v(p1)=$&half rise=5
meas tran th2 when v(p1e)=$&half fall=1 td=$&th1
meas tran tp1 when v(p1)=$&half rise=1 td=$&tp2
let tholdend = tp1 + th2 - th1
let tholdwin = tholdend - 20e-9
meas tran vholdend find v1 at=$&tholdend
meas tran hhigh max v1 from=$&tholdwin to=$&tholdend
meas tran hlow min v1 from=$&tholdwin to=$&tholdend
meas tran hpeak max v1 from=$&tp1 to=$&tholdend
meas tran hdip min v1 from=$&tp1 to=$&tholdend

* two hold phases before the step, each with a chopper change when chop = 1:
* the charge left on ci1, as V1 plus the summing-node difference, from the
* fall of p2e to the end of the hold. The summing nodes follow ota1's offset,
* which reverses with the chopper, and V1 with them, but ci1 keeps only what
* the switches put there.
let q1 = v1 + v(sum1p) - v(sum1n)
meas tran tfa when v(p2e)=$&half fall=3
meas tran tea when v(p1e)=$&half fall=4
meas tran tfb when v(p2e)=$&half fall=4
meas tran teb when v(p1e)=$&half fall=5
let tca = tfa + 20e-9
let tcb = tfb + 20e-9
meas tran v1fa find q1 at=$&tfa
meas tran v1ea find q1 at=$&tea
meas tran v1fb find q1 at=$&tfb
meas tran v1eb find q1 at=$&teb
meas tran levela find v(chs) at=$&tca
meas tran levelb find v(chs) at=$&tcb
meas tran chopping find v(chop) at=1n
let holda = (v1ea - v1fa) * 1e6
let holdb = (v1eb - v1fb) * 1e6

let stepv = vsettled - vstart
let deviation = abs(vhigh - vsettled)
if abs(vsettled - vlow) > deviation
  let deviation = abs(vsettled - vlow)
end
let error = 100 * deviation / abs(stepv)
let tau = 20 / ln(abs(v40 - vsettled) / abs(v60 - vsettled))
let window = (tend - twin) * 1e9
let offstep = (vafter - vbefore) * 1e3
let dlevel = dstep / v(vdd)[0]
let flipped = abs(chsstep - chsbefore) / v(vdd)[0]
let drift = 100 * (hhigh - hlow) / abs(stepv)
let reversal = hpeak - vholdend
if abs(hdip - vholdend) > abs(reversal)
  let reversal = hdip - vholdend
end
echo "error_pct = $&error"
echo "step_v = $&stepv"
echo "tau_ns = $&tau"
echo "window_ns = $&window"
echo "switch_off_step_mv = $&offstep"
echo "d_in_phase = $&dlevel"
echo "chopper_flipped = $&flipped"
echo "hold_drift_pct = $&drift"
echo "hold_disturbance_v = $&reversal"
if chopping > half
  if levela > levelb
    echo "hold_step_to_straight_uv = $&holda"
    echo "hold_step_to_crossed_uv = $&holdb"
  else
    echo "hold_step_to_straight_uv = $&holdb"
    echo "hold_step_to_crossed_uv = $&holda"
  end
else
  echo "hold_step_at_rest_uv = $&holda"
end
.endc
.end

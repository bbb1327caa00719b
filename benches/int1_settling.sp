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
vclk clk_src 0 pulse({vdd} 0 49n 2n 2n 98n 200n)
rclk clk_src clk 100
vt t0 0 0

* vin steps from 0 to +1 V at 900 ns, in a phase 2 while its switches are open;
* the clock starts high so that the operating point is taken in phase 1
vinp inp_src 0 pwl(0 1.65 900n 1.65 902n 2.15)
rinp inp_src vinp 1k
vinn inn_src 0 pwl(0 1.65 900n 1.65 902n 1.15)
rinn inn_src vinn 1k

* d alternates, changing 20 ns into each phase 1 as the comparator would,
* and is low in the phase 2 after the step, so input and reference add
vd d_src 0 pulse(0 {vdd} 369n 2n 2n 198n 400n)
rd d_src d 1k
vdb db_src 0 pulse({vdd} 0 369n 2n 2n 198n 400n)
rdb db_src db 1k

xbias vdd 0 ibias iota1 iota2 itrim bias
xtrim vdd 0 itrim t0 t0 t0 t0 t0 trimp trimn trim_dac
xclock vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clock_gen
xdac vdd 0 p2 d db dp dpb dn dnb dac_logic
xint1 vdd 0 vinp vinn vrefp vrefn vcm iota1 trimp trimn p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb v1p v1n sum1p sum1n int1
xint2 vdd 0 v1p v1n vrefp vrefn vcm iota2 p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb v2p v2n sum2p sum2n int2
ccomp1 v2p 0 30f
ccomp2 v2n 0 30f

* summing nodes and outputs start at vcm
.ic v(sum1p)=1.65 v(sum1n)=1.65 v(v1p)=1.65 v(v1n)=1.65 v(sum2p)=1.65 v(sum2n)=1.65 v(v2p)=1.65 v(v2n)=1.65

.control
save v(vdd) v(v1p) v(v1n) v(p2) v(p2e)
tran 0.1n 1300n
let half = mean(v(vdd))/2
let v1 = v(v1p) - v(v1n)
* the phase 2 after the step: from the rise of p2 to the fall of p2e
meas tran ton when v(p2)=$&half rise=6
meas tran toff when v(p2e)=$&half fall=1 td=$&ton
let twin = ton + 80e-9
meas tran vstart find v1 at=$&ton
meas tran vend find v1 at=$&toff
meas tran vhigh max v1 from=$&twin to=$&toff
meas tran vlow min v1 from=$&twin to=$&toff
let stepv = vend - vstart
let deviation = vhigh - vend
if vend - vlow > deviation
  let deviation = vend - vlow
end
let error = 100 * deviation / abs(stepv)
echo "error_pct = $&error"
echo "step_v = $&stepv"
.endc
.end

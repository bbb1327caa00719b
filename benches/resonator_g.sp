* resonator_g: charge that v2 sends into the first integrator through cg
.include $ROOT/circuits/int1.spice

* the switched-capacitor nodes have no dc path with their switches open;
* 100 gohm from every node gives the operating point one, leaking 17 pa
.option rshunt=1e11
* the figure is a difference of means over whole cycles, as in the model's
* fit, which moved its coefficients by under 1e-4 of their value at 1e-3;
* klu left g unchanged to 4 digits in 0.7 of the time
.option reltol=1e-3 klu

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
vchop chop 0 0

* the clock starts high, so that the operating point is taken in phase 1;
* rising edges at 150 ns and every 200 ns after it
vclk clk_src 0 pulse({vdd} 0 49n 2n 2n 98n 200n)
rclk clk_src clk 100

* d is held high and the input sits at full scale, so the first dac and
* the input cancel and v1 stays near its start
vd d 0 {vdd}
vdb db 0 0
vinp inp_src 0 2.15
rinp inp_src vinp 1k
vinn inn_src 0 1.15
rinn inn_src vinn 1k

* v2 is +x for cycles 0 to 7 and -x from cycle 8 on, changing in the
* middle of the integration phase of cycle 7 while cg is off v2
.param x=0.5
vv2p v2p_src 0 pwl(0 {1.65 + x/2} 1700n {1.65 + x/2} 1702n {1.65 - x/2})
rv2p v2p_src v2p 100
vv2n v2n_src 0 pwl(0 {1.65 - x/2} 1700n {1.65 - x/2} 1702n {1.65 + x/2})
rv2n v2n_src v2n 100
vsum2p sum2p 0 1.65
vsum2n sum2n 0 1.65

xbias vdd 0 ibias iota1 iota2 itrim 0 bias
riota2 vdd iota2 100k
xtrimref vdd 0 itrim vrefp vrefn 0 iunit trim_ref
xtrim vdd 0 iunit t0 t0 t0 t0 t0 0 trimp trimn trim_dac
xclock vdd 0 clk chop 0 p1 p1b p1e p1eb p2 p2b p2e p2eb chs chsb chx chxb chso chsob chxo chxob clock_gen
xdac vdd 0 p2 d db dp dpb dn dnb dac_logic
xint1 vdd 0 vinp vinn vrefp vrefn vcm iota1 trimp trimn p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb chs chsb chx chxb chso chsob chxo chxob v1p v1n sum1p sum1n 0 int1
xnet2 vdd 0 v1p v1n vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb v2p v2n sum2p sum2n sum1p sum1n int2_network

.ic v(sum1p)=1.65 v(sum1n)=1.65 v(v1p)=1.65 v(v1n)=1.65
.ic v(xclock.chm)={vdd} v(xclock.chmb)=0 v(xclock.chq)=0 v(xclock.chqb)={vdd}
.ic v(chs)={vdd} v(chsb)=0 v(chx)=0 v(chxb)={vdd} v(chso)={vdd} v(chsob)=0 v(chxo)=0 v(chxob)={vdd}

.control
save v(v1p) v(v1n) v(v2p) v(v2n)
tran 0.5n 3500n
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)

* states at the end of the hold phase of cycles 1, 7, 8 and 16. The step
* of cycle 7 holds the change of v2 and that of cycle 0 follows the
* operating point, so neither is used.
meas tran plus_start find v1 at=440n
meas tran plus_end find v1 at=1640n
meas tran minus_start find v1 at=1840n
meas tran minus_end find v1 at=3440n
meas tran v2_plus find v2 at=440n
meas tran v2_minus find v2 at=1840n

* the resonator is inverting, so v1 falls by g v2 in every cycle; g is
* given as a positive number, and the first dac's constant charge and
* ota1's offset drop out of the difference
let plus_step = (plus_end - plus_start) / 6
let minus_step = (minus_end - minus_start) / 8
let g = (minus_step - plus_step) / (v2_plus - v2_minus)
let common_uv = (plus_step + minus_step) / 2 * 1e6
let v1_end = minus_end
echo "g = $&g"
echo "step_common_uv = $&common_uv"
echo "v1_end_v = $&v1_end"
.endc
.end

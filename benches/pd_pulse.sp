power-down pulse of 5 us during conversion at tt, time to the start-up condition after it
.include $ROOT/circuits/int1.spice
.include $ROOT/circuits/int2.spice
.include $ROOT/circuits/modulator.spice

* the switched-capacitor nodes have no dc path with their switches open;
* 100 gohm from every node gives the operating point one, as in the
* modulator bench
.option rshunt=1e11

* pins as in the modulator bench, quarter-scale input; PD and the IBIAS
* source with its own supply change at 2.15 us and 7.15 us
vdd vdd 0 {vdd}
vinp inp_src 0 1.775
rinp inp_src vinp 1k
vinn inn_src 0 1.525
rinn inn_src vinn 1k
vrefp refp_src 0 2.15
rrefp refp_src vrefp 200
vrefn refn_src 0 1.15
rrefn refn_src vrefn 200
vcm vcm_src 0 1.65
rvcm vcm_src vcm 1k
vclk clk_src 0 pulse({vdd} 0 49n 2n 2n 98n 200n)
rclk clk_src clk 100
vpd pd 0 pwl(0 0 2150n 0 2152n {vdd} 7150n {vdd} 7152n 0)
vbias bias_supply 0 pwl(0 {vdd} 2150n {vdd} 2152n 0 7150n 0 7152n {vdd})
ibias bias_supply ibias pwl(0 10u 2150n 10u 2152n 0 7150n 0 7152n 10u)
rbias bias_supply ibias 10meg
vchop chop 0 0
vt t0 0 0

xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk t0 t0 t0 t0 t0 chop pd dout modulator
cdout dout 0 2p
.ic v(xdut.d)=0 v(xdut.db)={vdd}
.ic v(xdut.sum1p)=1.65 v(xdut.sum1n)=1.65 v(xdut.v1p)=1.65 v(xdut.v1n)=1.65
.ic v(xdut.sum2p)=1.65 v(xdut.sum2n)=1.65 v(xdut.v2p)=1.65 v(xdut.v2n)=1.65
.ic v(xdut.xclock.chm)={vdd} v(xdut.xclock.chmb)=0 v(xdut.xclock.chq)=0 v(xdut.xclock.chqb)={vdd}
.ic v(xdut.chs)={vdd} v(xdut.chsb)=0 v(xdut.chx)=0 v(xdut.chxb)={vdd} v(xdut.chso)={vdd} v(xdut.chsob)=0 v(xdut.chxo)=0 v(xdut.chxob)={vdd}

.control
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.d) v(pd) v(vcm)
tran 0.5n 17.2u
let cm1 = (v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm)
let cm2 = (v(xdut.v2p) + v(xdut.v2n))/2 - v(vcm)
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
wrdata wake_waves.txt v(pd) cm1 cm2 v(xdut.d) v1 v2
.endc
.end

wake-up: PD falls, time to the start-up condition
.include $ROOT/circuits/int1.spice
.include $ROOT/circuits/int2.spice
.include $ROOT/circuits/modulator.spice

* the operating point is taken with PD high. 100 gohm from every node gives
* the nodes that power-down leaves floating a path to ground, the state
* that a long power-down leaks them to.
.option rshunt=1e11

* the figure is a 50 mv window on the common modes, so reltol 1e-3 serves,
* as in the start-up bench
.option reltol=1e-3 klu

* pins as in the modulator bench, quarter-scale input; PD and the IBIAS
* source with its own supply change at 0.55 us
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
vpd pd 0 pwl(0 {vdd} 550n {vdd} 552n 0)
vbias bias_supply 0 pwl(0 0 550n 0 552n {vdd})
ibias bias_supply ibias pwl(0 0 550n 0 552n 10u)
rbias bias_supply ibias 10meg
vchop chop 0 0
vt t0 0 0

xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk t0 t0 t0 t0 t0 chop pd dout modulator
cdout dout 0 2p
.ic v(xdut.d)=0 v(xdut.db)={vdd}
.ic v(xdut.xclock.chm)={vdd} v(xdut.xclock.chmb)=0 v(xdut.xclock.chq)=0 v(xdut.xclock.chqb)={vdd}
.ic v(xdut.chs)={vdd} v(xdut.chsb)=0 v(xdut.chx)=0 v(xdut.chxb)={vdd} v(xdut.chso)={vdd} v(xdut.chsob)=0 v(xdut.chxo)=0 v(xdut.chxob)={vdd}

.control
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.d) v(pd) v(vcm)
* a 2 ns step limit: against 0.5 ns, a quarter fewer time points, and the
* same wake-up time at all four corners in design runs of this circuit
* (0.494 us, 0.408 us at fast), the conversion error within 0.0002%
tran 0.5n 8.2u 0 2n
let cm1 = (v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm)
let cm2 = (v(xdut.v2p) + v(xdut.v2n))/2 - v(vcm)
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
wrdata wake_waves.txt v(pd) cm1 cm2 v(xdut.d) v1 v2
.endc
.end

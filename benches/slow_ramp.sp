slow supply ramp: VDD over 100 us with the references and inputs rising with it
.include $ROOT/circuits/int1.spice
.include $ROOT/circuits/int2.spice
.include $ROOT/circuits/modulator.spice

* the switched-capacitor nodes have no dc path with their switches open;
* 100 gohm from every node gives the operating point one
.option rshunt=1e11
.option reltol=1e-3 klu

* every pin source is a share of the ramping supply, so no pin stands above
* VDD while it rises
vdd vdd 0 pwl(0 0 100u {vdd})
bvcm vcm_src 0 v=v(vdd)*1.65/{vdd}
rvcm vcm_src vcm 1k
brefp refp_src 0 v=v(vdd)*2.15/{vdd}
rrefp refp_src vrefp 200
brefn refn_src 0 v=v(vdd)*1.15/{vdd}
rrefn refn_src vrefn 200
binp inp_src 0 v=v(vdd)*1.775/{vdd}
rinp inp_src vinp 1k
binn inn_src 0 v=v(vdd)*1.525/{vdd}
rinn inn_src vinn 1k
bbias bias_supply 0 v=v(vdd)
ibias bias_supply ibias 10u
rbias bias_supply ibias 10meg
vt t0 0 0
vchop chop 0 0
vpd pd 0 0

* clock swings to the ramping supply
vphase phase 0 pulse(0 1 49n 2n 2n 98n 200n)
bclk clk_src 0 v=v(vdd)*v(phase)
rclk clk_src clk 100

xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk t0 t0 t0 t0 t0 chop pd dout modulator
cdout dout 0 2p

.control
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.d) v(vdd) v(vcm)
tran 0.5n 110u uic
let cm1 = (v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm)
let cm2 = (v(xdut.v2p) + v(xdut.v2n))/2 - v(vcm)
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
wrdata ramp_waves.txt v(vdd) cm1 cm2 v(xdut.d) v1 v2
.endc
.end

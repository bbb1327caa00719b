* startup: whole modulator from a supply ramp, clock running
.include $ROOT/circuits/int1.spice
.include $ROOT/circuits/int2.spice
.include $ROOT/circuits/modulator.spice

* supply reaches 90% at 1.8 us
* the switched-capacitor nodes have no dc path with their switches open;
* 100 gohm from every node gives the operating point one, leaking 17 pa
.option rshunt=1e11

* the figure is a 50 mv window on the common modes, so reltol 1e-3 serves.
* The step limit is 2 ns: an earlier circuit stopped on a timestep too small
* at the fast corner with it; design runs of this circuit at all four
* corners read the start-up time of the 0.5 ns runs at b407e4b (0.245 us,
* 0 at fast) with about half the time points
.option reltol=1e-3 klu

vdd vdd 0 pwl(0 0 2u {vdd})
vcm vcm_src 0 1.65
rvcm vcm_src vcm 1k
vrefp refp_src 0 2.15
rrefp refp_src vrefp 200
vrefn refn_src 0 1.15
rrefn refn_src vrefn 200
vinp inp_src 0 1.775
rinp inp_src vinp 1k
vinn inn_src 0 1.525
rinn inn_src vinn 1k
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 10u
rbias bias_supply ibias 10meg
vt t0 0 0
vchop chop 0 0

* clock swings to the ramping supply
vphase phase 0 pulse(0 1 49n 2n 2n 98n 200n)
bclk clk_src 0 v=v(vdd)*v(phase)
rclk clk_src clk 100

xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk t0 t0 t0 t0 t0 chop 0 dout modulator
cdout dout 0 2p

.control
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.d) v(vdd) v(vcm)
* 10 us: the loop settles near 2 us, and the post script judges the
* conversion over the last 32 cycles, as the wake-up bench does
tran 0.5n 10u 0 2n uic
let cm1 = (v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm)
let cm2 = (v(xdut.v2p) + v(xdut.v2n))/2 - v(vcm)
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
wrdata startup_waves.txt v(vdd) cm1 cm2 v(xdut.d) v1 v2
.endc
.end

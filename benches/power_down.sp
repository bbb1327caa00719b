power-down: VDD pin current, IBIAS pin, DOUT and node excursion
.include $ROOT/circuits/int1.spice
.include $ROOT/circuits/int2.spice
.include $ROOT/circuits/modulator.spice

* the switched-capacitor nodes have no dc path with their switches open;
* 100 gohm from every node gives the operating point one, as in the
* modulator bench. At ss, 3.0 V and 125 C the operating point failed
* without it. It adds at most about 30 pa a node to the VDD current.
.option rshunt=1e11

* pins as in the modulator bench, quarter-scale input. PD rises at 0.55 us,
* after two cycles, and the IBIAS source with its own supply goes off with it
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
vpd pd 0 pwl(0 0 550n 0 552n {vdd})
vbias bias_supply 0 pwl(0 {vdd} 550n {vdd} 552n 0)
ibias bias_supply ibias pwl(0 10u 550n 10u 552n 0)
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

* the current is the mean over 10.05 to 12.05 us after PD rises; every
* node is saved from 10 ns after it rises for the excursion. the step is
* held to 10 ns, since in power-down only the clock pin moves, and every
* saved point costs a few kilobytes.
.control
set filetype=binary
tran 0.5n 12.6u 0.56u 10n
meas tran ipd avg i(vdd) from=10.6u to=12.6u
meas tran vbias_max max v(ibias) from=0.6u to=12.6u
meas tran vbias_min min v(ibias) from=0.6u to=12.6u
meas tran dout_max max v(dout) from=0.6u to=12.6u
let idd_ua = -ipd*1e6
echo "idd_ua = $&idd_ua"
let ibias_v = max(abs(vbias_max), abs(vbias_min))
echo "ibias_v = $&ibias_v"
echo "dout_v = $&dout_max"
write pd_nodes.raw
.endc
.end

power-down: VDD pin current, IBIAS pin, DOUT and node excursion
.include $ROOT/circuits/int1.spice
.include $ROOT/circuits/int2.spice
.include $ROOT/circuits/modulator.spice

* the run starts from a supply ramp with no operating point (uic), as the
* start-up bench does: the operating point of the converting macro needed
* source stepping at every corner, and with the fault's patch applied it
* failed at ff, 3.6 V and 125 C. 100 gohm from every node gives the
* switched-capacitor nodes a dc path, as in the modulator bench; it adds at
* most about 30 pa a node to the VDD current.
.option rshunt=1e11

* the figures are tens of nanoamperes and millivolts, so reltol 1e-3 serves,
* as in the start-up bench
.option reltol=1e-3 klu

* pins as in the modulator bench, quarter-scale input. VDD reaches 90% at
* 0.9 us, and the start-up condition holds about 0.25 us later (startup
* bench). PD rises at 1.65 us, after two more cycles, and the IBIAS source
* with its own supply goes off with it. PD falls again at 13.7 us, and the
* first microsecond of the wake-up is searched for excursions as well. The
* clock swings to the ramping supply.
vdd vdd 0 pwl(0 0 1u {vdd})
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
vphase phase 0 pulse(0 1 49n 2n 2n 98n 200n)
bclk clk_src 0 v=v(vdd)*v(phase)
rclk clk_src clk 100
vpd pd 0 pwl(0 0 1650n 0 1652n {vdd} 13.7u {vdd} 13.702u 0)
vbias bias_supply 0 pwl(0 0 1u {vdd} 1650n {vdd} 1652n 0 13.7u 0 13.702u {vdd})
ibias bias_supply ibias pwl(0 0 1u 10u 1650n 10u 1652n 0 13.7u 0 13.702u 10u)
rbias bias_supply ibias 10meg
vchop chop 0 0
vt t0 0 0

xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk t0 t0 t0 t0 t0 chop pd dout modulator
cdout dout 0 2p

* the current is the mean over 10.05 to 12.05 us after PD rises, and its
* two halves must agree to show that nothing is still draining; every
* node is saved from 10 ns after it rises for the excursion. the step is
* held to 10 ns, since in power-down only the clock pin moves, and every
* saved point costs a few kilobytes.
.control
set filetype=binary
tran 0.5n 14.7u 1.66u 10n uic
meas tran ipd avg i(vdd) from=11.7u to=13.7u
meas tran ipd_first avg i(vdd) from=11.7u to=12.7u
meas tran ipd_second avg i(vdd) from=12.7u to=13.7u
meas tran vbias_max max v(ibias) from=1.7u to=13.7u
meas tran vbias_min min v(ibias) from=1.7u to=13.7u
meas tran dout_max max v(dout) from=1.7u to=13.7u
let idd_ua = -ipd*1e6
echo "idd_ua = $&idd_ua"
let idd_first_ua = -ipd_first*1e6
let idd_second_ua = -ipd_second*1e6
echo "idd_first_ua = $&idd_first_ua"
echo "idd_second_ua = $&idd_second_ua"
let idd_change_pct = 100*abs(ipd_second-ipd_first)/abs(ipd_first)
echo "idd_change_pct = $&idd_change_pct"
let ibias_v = max(abs(vbias_max), abs(vbias_min))
echo "ibias_v = $&ibias_v"
echo "dout_v = $&dout_max"
write pd_nodes.raw
.endc
.end

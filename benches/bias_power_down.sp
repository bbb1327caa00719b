bias_power_down: VDD current of the bias block and the blocks it feeds, PD high

* the bias lines float in power-down where a pull-up is missing, and 100
* gohm from every node gives them the path to ground that a long
* power-down leaks them to
.option rshunt=1e11

vdd vdd 0 {vdd}
vpd pd 0 {vdd}
vcm vcm_src 0 1.65
rvcm vcm_src vcm 1k
vrefp refp_src 0 2.15
rrefp refp_src vrefp 200
vrefn refn_src 0 1.15
rrefn refn_src vrefn 200
vt t0 0 0

* the IBIAS source goes off with PD, as in the power_down bench
vbias bias_supply 0 0
ibias bias_supply ibias 0
rbias bias_supply ibias 10meg

* each output drives the block that uses it, with the inputs of both
* OTAs at VCM
xbias vdd 0 ibias iota1 iota2 itrim pd bias
xtrimref vdd 0 itrim vrefp vrefn pd iunit trim_ref
xtrim vdd 0 iunit t0 t0 t0 t0 t0 pd trimp trimn trim_dac
xota1 vdd 0 vcm vcm out1p out1n vcm iota1 trimp trimn pd ota1
xota2 vdd 0 vcm vcm out2p out2n vcm iota2 pd ota2

* the current is taken from a transient, over its second microsecond
.control
tran 10n 2u
meas tran ipd avg i(vdd) from=1u to=2u
let idd_ua = -ipd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end

* int1_network_gain: cs1 against cd1 as the summing node sees them
* two copies of the network, each held in the switch state in which one
* pair of capacitors passes its charge to the summing nodes. The summing
* nodes sit at vcm on sources whose ac current gives the capacitance, so
* routing coupling between driven and summing-side wires is counted.

* sap and san float in the reference copy
.option rshunt=1e11

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vcm vcm 0 1.65

* sampling copy: p1 drives the left plates, p2e takes the right ones to
* the summing nodes, the dac plates sit at vcm through xr1
vinpa vinpa 0 dc 1.65 ac 1
vinna vinna 0 dc 1.65 ac 1 180
vrefpa vrefpa 0 2.15
vrefna vrefna 0 1.15
vsumpa sumpa 0 1.65
vsumna sumna 0 1.65
xa vdd 0 vinpa vinna vrefpa vrefna vcm hi 0 0 hi 0 hi hi
+ 0 hi 0 hi 0 0 0 hi 0 hi vcm vcm vcm vcm vcm vcm sumpa sumna int1_network

* reference copy: phase 2 with d high, vrefp on the p side
vinpb vinpb 0 1.65
vinnb vinnb 0 1.65
vrefpb vrefpb 0 dc 2.15 ac 1
vrefnb vrefnb 0 dc 1.15 ac 1 180
vsumpb sumpb 0 1.65
vsumnb sumnb 0 1.65
xb vdd 0 vinpb vinnb vrefpb vrefnb vcm 0 hi 0 hi hi 0 hi
+ hi 0 0 hi 0 0 0 hi 0 hi vcm vcm vcm vcm vcm vcm sumpb sumnb int1_network

.control
ac lin 1 100k 100k
let w = 2 * pi * 100e3
let cs1p = imag(i(vsumna)) / w
let cs1n = -imag(i(vsumpa)) / w
let cd1p = imag(i(vsumnb)) / w
let cd1n = -imag(i(vsumpb)) / w
let gainp = 100 * (cs1p / cd1p - 1)
let gainn = 100 * (cs1n / cd1n - 1)
let worst = abs(gainp)
if abs(gainn) > worst
  let worst = abs(gainn)
end
let pncs = 100 * (cs1p / cs1n - 1)
let pncd = 100 * (cd1p / cd1n - 1)
let cs1p_pf = cs1p * 1e12
let cs1n_pf = cs1n * 1e12
let cd1p_pf = cd1p * 1e12
let cd1n_pf = cd1n * 1e12
echo "cs1p_pf = $&cs1p_pf"
echo "cs1n_pf = $&cs1n_pf"
echo "cd1p_pf = $&cd1p_pf"
echo "cd1n_pf = $&cd1n_pf"
echo "gain_p_error_pct = $&gainp"
echo "gain_n_error_pct = $&gainn"
echo "gain_error_pct = $&worst"
echo "cs1_pn_pct = $&pncs"
echo "cd1_pn_pct = $&pncd"
.endc
.end

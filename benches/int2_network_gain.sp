* int2_network_gain: cs2 and cd2 against ci2 as the summing node sees them
* three copies of the network, each held in a switch state in which one
* pair of capacitors passes its charge to the summing nodes. The summing
* nodes sit at vcm on sources whose ac current gives the capacitance, so
* routing coupling between driven and summing-side wires is counted.

* floating plates in the reference and integration copies
.option rshunt=1e11

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vcm vcm 0 1.65

* sampling copy: p1 drives the left plates of cs2, p2e takes the right ones
* to the summing nodes, the dac plates sit at vcm through xr1
vv1pa v1pa 0 dc 1.65 ac 1
vv1na v1na 0 dc 1.65 ac 1 180
vrefpa vrefpa 0 2.15
vrefna vrefna 0 1.15
vsumpa sumpa 0 1.65
vsumna sumna 0 1.65
xa vdd 0 v1pa v1na vrefpa vrefna vcm hi 0 0 hi 0 hi hi 0
+ 0 hi 0 hi vcm vcm sumpa sumna vcm vcm int2_network

* reference copy: phase 2 with d high, vrefp on the p side
vrefpb vrefpb 0 dc 2.15 ac 1
vrefnb vrefnb 0 dc 1.15 ac 1 180
vsumpb sumpb 0 1.65
vsumnb sumnb 0 1.65
xb vdd 0 vcm vcm vrefpb vrefnb vcm 0 hi 0 hi hi 0 hi 0
+ hi 0 0 hi vcm vcm sumpb sumnb vcm vcm int2_network

* integration copy: phase 2 with d high, the outputs driven
voutpc outpc 0 dc 1.65 ac 1
voutnc outnc 0 dc 1.65 ac 1 180
vrefpc vrefpc 0 2.15
vrefnc vrefnc 0 1.15
vsumpc sumpc 0 1.65
vsumnc sumnc 0 1.65
xc vdd 0 vcm vcm vrefpc vrefnc vcm 0 hi 0 hi hi 0 hi 0
+ hi 0 0 hi outpc outnc sumpc sumnc vcm vcm int2_network

.control
ac lin 1 100k 100k
let w = 2 * pi * 100e3
let cs2p = imag(i(vsumna)) / w
let cs2n = -imag(i(vsumpa)) / w
let cd2p = imag(i(vsumnb)) / w
let cd2n = -imag(i(vsumpb)) / w
let ci2p = imag(i(vsumnc)) / w
let ci2n = -imag(i(vsumpc)) / w
let a2p = cs2p / ci2p
let a2n = cs2n / ci2n
let b2p = cd2p / ci2p
let b2n = cd2n / ci2n
let a2p_error = 100 * (a2p / 0.4 - 1)
let a2n_error = 100 * (a2n / 0.4 - 1)
let b2p_error = 100 * (b2p / 0.3 - 1)
let b2n_error = 100 * (b2n / 0.3 - 1)
let worst = abs(a2p_error)
foreach error a2n_error b2p_error b2n_error
  if abs($error) > worst
    let worst = abs($error)
  end
end
let cs2p_pf = cs2p * 1e12
let cs2n_pf = cs2n * 1e12
let cd2p_pf = cd2p * 1e12
let cd2n_pf = cd2n * 1e12
let ci2p_pf = ci2p * 1e12
let ci2n_pf = ci2n * 1e12
echo "cs2p_pf = $&cs2p_pf"
echo "cs2n_pf = $&cs2n_pf"
echo "cd2p_pf = $&cd2p_pf"
echo "cd2n_pf = $&cd2n_pf"
echo "ci2p_pf = $&ci2p_pf"
echo "ci2n_pf = $&ci2n_pf"
echo "a2p = $&a2p"
echo "a2n = $&a2n"
echo "b2p = $&b2p"
echo "b2n = $&b2n"
echo "a2p_error_pct = $&a2p_error"
echo "a2n_error_pct = $&a2n_error"
echo "b2p_error_pct = $&b2p_error"
echo "b2n_error_pct = $&b2n_error"
echo "ratio_error_pct = $&worst"
.endc
.end

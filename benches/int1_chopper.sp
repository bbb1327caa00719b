int1_chopper: input and output choppers of the first network in step
* one copy of the network a chopper state, every other switch open. In each
* state the gain from the summing nodes to ota1's inputs times the gain
* from ota1's outputs to the network's outputs must be +1, or the loop
* around ota1 turns positive.

* the summing nodes have no dc path with their switches open
.option rshunt=1e11

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vcm vcm 0 1.65
vrefp vrefp 0 2.15
vrefn vrefn 0 1.15

* straight: CHS and CHSO high
vsumps sumps 0 1.75
vsumns sumns 0 1.55
voutps otaoutps 0 1.75
voutns otaoutns 0 1.55
rinps otainps vcm 1meg
rinns otainns vcm 1meg
routps outps vcm 1meg
routns outns vcm 1meg
xs vdd 0 vcm vcm vrefp vrefn vcm 0 hi 0 hi 0 hi 0
+ 0 hi 0 hi hi 0 hi 0 0 hi otainps otainns otaoutps otaoutns outps outns sumps sumns int1_network

* crossed: CHX and CHXO high
vsumpx sumpx 0 1.75
vsumnx sumnx 0 1.55
voutpx otaoutpx 0 1.75
voutnx otaoutnx 0 1.55
rinpx otainpx vcm 1meg
rinnx otainnx vcm 1meg
routpx outpx vcm 1meg
routnx outnx vcm 1meg
xx vdd 0 vcm vcm vrefp vrefn vcm 0 hi 0 hi 0 hi 0
+ 0 hi 0 hi 0 hi 0 hi hi 0 otainpx otainnx otaoutpx otaoutnx outpx outnx sumpx sumnx int1_network

.control
op
let in_straight = (v(otainps) - v(otainns)) / (v(sumps) - v(sumns))
let out_straight = (v(outps) - v(outns)) / (v(otaoutps) - v(otaoutns))
let in_crossed = (v(otainpx) - v(otainnx)) / (v(sumpx) - v(sumnx))
let out_crossed = (v(outpx) - v(outnx)) / (v(otaoutpx) - v(otaoutnx))
let loop_straight = in_straight * out_straight
let loop_crossed = in_crossed * out_crossed
let in_step = loop_straight
if loop_crossed < in_step
  let in_step = loop_crossed
end
echo "in_straight = $&in_straight"
echo "out_straight = $&out_straight"
echo "in_crossed = $&in_crossed"
echo "out_crossed = $&out_crossed"
echo "in_step = $&in_step"
.endc
.end

trim unit reference current and compliance
vdd vdd 0 {vdd}
vrefp vrefp 0 2.15
vrefn vrefn 0 1.15

* 10 uA from the bias block
iref iref 0 dc 10u

xdut vdd 0 iref vrefp vrefn 0 iout trim_ref

* output held where the trim dac's reference diode holds it
vout vdd iout dc 1.2

.control
op
let iout_ua = i(vout)*1e6
let gates_mv = 1000*(v(xdut.gb) - v(xdut.ga))
let iref_vrefp_ua = -i(vrefp)*1e6
echo "iout_ua = $&iout_ua"
echo "gates_mv = $&gates_mv"
echo "iref_vrefp_ua = $&iref_vrefp_ua"

* output from vdd-0.8 V down to vdd-1.4 V
dc vout 0.8 1.4 0.01
let iout = i(vout)
let compliance_pct = 100*(vecmax(iout) - vecmin(iout))/mean(iout)
echo "compliance_pct = $&compliance_pct"
.endc
.end

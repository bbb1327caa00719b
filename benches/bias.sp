bias mirror currents and compliance
vdd vdd 0 {vdd}

* 10 uA reference with source resistance
ibias vdd ibias_feed dc 10u
rbias vdd ibias_feed 10meg
vibias ibias_feed ibias dc 0

xdut vdd 0 ibias iota1 iota2 itrim 0 bias

* outputs held 1.0 V below the supply
vota1 vdd iota1 dc 1.0
vota2 vdd iota2 dc 1.0
vtrim vdd itrim dc 1.0

.control
op
let iota1_ua = i(vota1)*1e6
let iota2_ua = i(vota2)*1e6
let itrim_ua = i(vtrim)*1e6
let iref_ua = i(vibias)*1e6
let idd_ua = -i(vdd)*1e6 - iref_ua
let vgate = v(ibias)
echo "iota1_ua = $&iota1_ua"
echo "iota2_ua = $&iota2_ua"
echo "itrim_ua = $&itrim_ua"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
echo "vibias = $&vgate"

* output swept from 0.5 V to vdd-0.6 V
let vstop = v(vdd) - 0.5
dc vota1 0.6 $&vstop 0.01
let iout = i(vota1)
let compliance_pct = 100*(vecmax(iout) - vecmin(iout))/mean(iout)
echo "compliance_pct = $&compliance_pct"
let last = length(iout) - 1
let iout_high_ua = iout[0]*1e6
let iout_low_ua = iout[last]*1e6
echo "iout_high_ua = $&iout_high_ua"
echo "iout_low_ua = $&iout_low_ua"
.endc
.end

out_buffer delay and edges into the dout pin load
vdd vdd 0 {vdd}

* the comparator's decision through the sr latch's output resistance,
* toggling every cycle
vd ds 0 pulse(0 {vdd} 20n 1n 1n 199n 400n)
rd ds d 1k
vpd pd 0 0

xdut vdd 0 d pd dout out_buffer
cdout dout 0 2p

.control
save v(vdd) v(d) v(dout) i(vdd)
tran 0.02n 1220n
let vsup = mean(v(vdd))
let half = vsup/2
let high = vsup*0.9
let low = vsup*0.1

* third period
meas tran delay_rise trig v(d) val=$&half rise=3 targ v(dout) val=$&half rise=3
meas tran delay_fall trig v(d) val=$&half fall=3 targ v(dout) val=$&half fall=3
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"

* 10 to 90 percent
meas tran rise trig v(dout) val=$&low rise=3 targ v(dout) val=$&high rise=3
meas tran fall trig v(dout) val=$&high fall=3 targ v(dout) val=$&low fall=3
let rise_ns = rise*1e9
let fall_ns = fall*1e9
let edge_ns = max(rise_ns, fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "edge_ns = $&edge_ns"

* two whole periods
meas tran iavg avg i(vdd) from=420n to=1220n
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end

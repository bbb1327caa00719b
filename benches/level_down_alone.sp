level_down delay from its own input
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* dout as out_buffer drives it into 2 pF, toggling every cycle. The 4 ns
* ramp is 3.2 ns from 10 to 90%, slower than the buffer's 2.7 ns at the
* slow corner, and a slow input edge is the receiver's worst case.
vin in 0 pulse(0 {vdd} 220n 4n 4n 196n 400n)

xdut dvdd 0 vdd in out level_down

* flip-flop d input and about 100 um of wire to it
vfclk fclk 0 pulse(0 {dvdd} 99.5n 1n 1n 99n 200n)
xwire out 0 cparasitic c=20f
xff q qn fclk out dvdd dvdd 0 sg13g2_dfrbp_1
cq q 0 5f
cqn qn 0 5f

.control
save v(vdd) v(dvdd) v(in) v(out)
tran 0.05n 1020n
let vhalf = mean(v(vdd))/2
let dhalf = mean(v(dvdd))/2

* second period
meas tran delay_rise trig v(in) val=$&vhalf rise=2 targ v(out) val=$&dhalf rise=2
meas tran delay_fall trig v(in) val=$&vhalf fall=2 targ v(out) val=$&dhalf fall=2
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end

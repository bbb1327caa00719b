level_down delay, output levels and supply currents
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* separate sources, so each current is the cell's own
vdd vdd 0 {vdd}
vvdd vddl 0 {vdd}
vdvdd dvdd 0 {dvdd}
vdvddf dvddf 0 {dvdd}

* decision d settles 20 ns after each modulator clock edge and toggles every cycle
vd ds 0 pulse(0 {vdd} 220n 2n 2n 198n 400n)
rd ds d 1k

* decimator clock, rising at the modulator's falling edge
vfclk fclks 0 pulse(0 {dvdd} 99.5n 1n 1n 99n 200n)
rfclk fclks fclk 100

* out_buffer into the dout pin load
xbuf vdd 0 d 0 in out_buffer
cdout in 0 2p

xdut dvdd 0 vddl in out level_down

* flip-flop d input and about 100 um of wire to it
xwire out 0 cparasitic c=20f
xff q qn fclk out dvddf dvddf 0 sg13g2_dfrbp_1
cq q 0 5f
cqn qn 0 5f

.control
save v(vdd) v(dvdd) v(d) v(in) v(out) v(fclk) i(vvdd) i(vdvdd)
tran 0.05n 1820n
let vsup = mean(v(vdd))
let dsup = mean(v(dvdd))
let vhalf = vsup/2
let dhalf = dsup/2

* delays over four periods, in at vdd/2 to out at dvdd/2
meas tran rise1 trig v(in) val=$&vhalf rise=1 targ v(out) val=$&dhalf rise=1
meas tran rise2 trig v(in) val=$&vhalf rise=2 targ v(out) val=$&dhalf rise=2
meas tran rise3 trig v(in) val=$&vhalf rise=3 targ v(out) val=$&dhalf rise=3
meas tran rise4 trig v(in) val=$&vhalf rise=4 targ v(out) val=$&dhalf rise=4
meas tran fall1 trig v(in) val=$&vhalf fall=1 targ v(out) val=$&dhalf fall=1
meas tran fall2 trig v(in) val=$&vhalf fall=2 targ v(out) val=$&dhalf fall=2
meas tran fall3 trig v(in) val=$&vhalf fall=3 targ v(out) val=$&dhalf fall=3
meas tran fall4 trig v(in) val=$&vhalf fall=4 targ v(out) val=$&dhalf fall=4
compose rises values $&rise1 $&rise2 $&rise3 $&rise4
compose falls values $&fall1 $&fall2 $&fall3 $&fall4
let delay_rise_ns = 1e9*vecmax(rises)
let delay_fall_ns = 1e9*vecmax(falls)
let delay_ns = max(delay_rise_ns, delay_fall_ns)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"

* whole path from the decision, and what is left before the decimator samples
meas tran path_rise trig v(d) val=$&vhalf rise=4 targ v(out) val=$&dhalf rise=4
meas tran path_fall trig v(d) val=$&vhalf fall=4 targ v(out) val=$&dhalf fall=4
let path_ns = 1e9*max(path_rise, path_fall)
echo "path_ns = $&path_ns"
meas tran margin_rise trig v(out) val=$&dhalf rise=4 targ v(fclk) val=$&dhalf rise=8
meas tran margin_fall trig v(out) val=$&dhalf fall=4 targ v(fclk) val=$&dhalf rise=9
let margin_ns = 1e9*min(margin_rise, margin_fall)
echo "margin_ns = $&margin_ns"

* settled levels at the end of the last high and low half periods
meas tran out_high avg v(out) from=1600n to=1618n
meas tran out_low avg v(out) from=1800n to=1818n
let high_pct = 100*out_high/dsup
let low_pct = 100*out_low/dsup
echo "high_pct = $&high_pct"
echo "low_pct = $&low_pct"

* static vdd current in both states; any path from vdd into dvdd shows here
meas tran ivdd_high avg i(vvdd) from=1600n to=1618n
meas tran ivdd_low avg i(vvdd) from=1800n to=1818n
let vdd_static_pa = -1e12*min(ivdd_high, ivdd_low)
echo "vdd_static_pa = $&vdd_static_pa"
meas tran idvdd_high avg i(vdvdd) from=1600n to=1618n
meas tran idvdd_low avg i(vdvdd) from=1800n to=1818n
let dvdd_static_pa = -1e12*min(idvdd_high, idvdd_low)
echo "dvdd_static_pa = $&dvdd_static_pa"

* mean currents over four toggling periods
meas tran ivdd_mean avg i(vvdd) from=200n to=1800n
meas tran idvdd_mean avg i(vdvdd) from=200n to=1800n
let idd_vdd_ua = -1e6*ivdd_mean
let idd_dvdd_ua = -1e6*idvdd_mean
echo "idd_vdd_ua = $&idd_vdd_ua"
echo "idd_dvdd_ua = $&idd_dvdd_ua"
.endc
.end

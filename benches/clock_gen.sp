clock generator timing and supply current
vdd vdd 0 {vdd}

vclk clks 0 pulse(0 {vdd} 10n 2n 2n 98n 200n)
rclk clks clk 100

* chop rises in the middle of a phase 1, away from the fall of p2e
vchop chop 0 pwl(0 0 860n 0 862n {vdd})

xdut vdd 0 clk chop 0 p1 p1b p1e p1eb p2 p2b p2e p2eb chs chsb chx chxb chso chsob chxo chxob clock_gen

* transmission-gate gates on every phase
cp1 p1 0 0.5p
cp1b p1b 0 0.5p
cp1e p1e 0 0.5p
cp1eb p1eb 0 0.5p
cp2 p2 0 0.5p
cp2b p2b 0 0.5p
cp2e p2e 0 0.5p
cp2eb p2eb 0 0.5p

* chopper switches of the first integrator, at the ota inputs (nmos alone,
* so chsb and chxb carry only their wiring) and outputs
vcm cm 0 {vdd/2}
xsin1 cm chs cm 0 sg13_hv_nmos w=12u l=0.45u ng=1
xsin2 cm chs cm 0 sg13_hv_nmos w=12u l=0.45u ng=1
xsout1_n cm chso cm 0 sg13_hv_nmos w=24u l=0.6u ng=1
xsout1_p cm chsob cm vdd sg13_hv_pmos w=48u l=0.5u ng=1
xsout2_n cm chso cm 0 sg13_hv_nmos w=24u l=0.6u ng=1
xsout2_p cm chsob cm vdd sg13_hv_pmos w=48u l=0.5u ng=1
xxin1 cm chx cm 0 sg13_hv_nmos w=12u l=0.45u ng=1
xxin2 cm chx cm 0 sg13_hv_nmos w=12u l=0.45u ng=1
xxout1_n cm chxo cm 0 sg13_hv_nmos w=24u l=0.6u ng=1
xxout1_p cm chxob cm vdd sg13_hv_pmos w=48u l=0.5u ng=1
xxout2_n cm chxo cm 0 sg13_hv_nmos w=24u l=0.6u ng=1
xxout2_p cm chxob cm vdd sg13_hv_pmos w=48u l=0.5u ng=1

* the clock starts low, in phase 2; starting the phases there gives the
* operating point the state that the non-overlap latch holds, which it did
* not find alone at ff, 3.6 V, -40 C with wcs capacitors
.ic v(p1)=0 v(p1e)=0 v(p1b)={vdd} v(p1eb)={vdd} v(p2)={vdd} v(p2e)={vdd} v(p2b)=0 v(p2eb)=0

* chopper in the straight state. in phase 2 the master follows its input
* and the slave holds; the operating point failed at fast and
* fast_passives_high when the master's nodes were set too, or when the
* chopper phases were left free
.ic v(xdut.chq)=0 v(xdut.chqb)={vdd} v(chs)={vdd} v(chsb)=0 v(chx)=0 v(chxb)={vdd}
.ic v(chso)={vdd} v(chsob)=0 v(chxo)=0 v(chxob)={vdd}

.control
save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(chs) v(chsb) v(chx) v(chxb)
+ v(chso) v(chsob) v(chxo) v(chxob) i(vdd)
* steps of at most 0.1 ns between edges: against 0.02 ns, under a quarter of
* the time points, and the gaps at tt moved by under 3 ps
tran 0.02n 1620n 0 0.1n
let vsup = mean(v(vdd))
let half = vsup/2
let high = vsup*0.9
let low = vsup*0.1

* measured in the third cycle, edges at 410n and 510n

* non-overlap
meas tran g1 trig v(p1) val=$&half fall=3 targ v(p2) val=$&half rise=3
meas tran g2 trig v(p1) val=$&half fall=3 targ v(p2e) val=$&half rise=3
meas tran g3 trig v(p2) val=$&half fall=3 targ v(p1) val=$&half rise=3
meas tran g4 trig v(p2) val=$&half fall=3 targ v(p1e) val=$&half rise=3
compose gaps values $&g1 $&g2 $&g3 $&g4
let nonoverlap_ns = vecmin(gaps)*1e9
echo "nonoverlap_ns = $&nonoverlap_ns"

* early phases
meas tran e1 trig v(p1e) val=$&half fall=3 targ v(p1) val=$&half fall=3
meas tran e2 trig v(p2e) val=$&half fall=3 targ v(p2) val=$&half fall=3
compose leads values $&e1 $&e2
let early_ns = vecmin(leads)*1e9
echo "early_ns = $&early_ns"

* complements
meas tran k1 trig v(p1) val=$&half rise=3 targ v(p1b) val=$&half fall=3
meas tran k2 trig v(p1) val=$&half fall=3 targ v(p1b) val=$&half rise=3
meas tran k3 trig v(p1e) val=$&half rise=3 targ v(p1eb) val=$&half fall=3
meas tran k4 trig v(p1e) val=$&half fall=3 targ v(p1eb) val=$&half rise=3
meas tran k5 trig v(p2) val=$&half rise=3 targ v(p2b) val=$&half fall=3
meas tran k6 trig v(p2) val=$&half fall=3 targ v(p2b) val=$&half rise=3
meas tran k7 trig v(p2e) val=$&half rise=3 targ v(p2eb) val=$&half fall=3
meas tran k8 trig v(p2e) val=$&half fall=3 targ v(p2eb) val=$&half rise=3
* compose would read a negative value as a subtraction, so take the worst one by one
let skmax = abs(k1)
foreach kk k2 k3 k4 k5 k6 k7 k8
  let ka = abs($kk)
  if ka > skmax
    let skmax = ka
  end
end
let skew_ns = skmax*1e9
echo "skew_ns = $&skew_ns"

* edges, 10 to 90 percent
meas tran r1 trig v(p1) val=$&low rise=3 targ v(p1) val=$&high rise=3
meas tran f1 trig v(p1) val=$&high fall=3 targ v(p1) val=$&low fall=3
meas tran r2 trig v(p1b) val=$&low rise=3 targ v(p1b) val=$&high rise=3
meas tran f2 trig v(p1b) val=$&high fall=3 targ v(p1b) val=$&low fall=3
meas tran r3 trig v(p1e) val=$&low rise=3 targ v(p1e) val=$&high rise=3
meas tran f3 trig v(p1e) val=$&high fall=3 targ v(p1e) val=$&low fall=3
meas tran r4 trig v(p1eb) val=$&low rise=3 targ v(p1eb) val=$&high rise=3
meas tran f4 trig v(p1eb) val=$&high fall=3 targ v(p1eb) val=$&low fall=3
meas tran r5 trig v(p2) val=$&low rise=3 targ v(p2) val=$&high rise=3
meas tran f5 trig v(p2) val=$&high fall=3 targ v(p2) val=$&low fall=3
meas tran r6 trig v(p2b) val=$&low rise=3 targ v(p2b) val=$&high rise=3
meas tran f6 trig v(p2b) val=$&high fall=3 targ v(p2b) val=$&low fall=3
meas tran r7 trig v(p2e) val=$&low rise=3 targ v(p2e) val=$&high rise=3
meas tran f7 trig v(p2e) val=$&high fall=3 targ v(p2e) val=$&low fall=3
meas tran r8 trig v(p2eb) val=$&low rise=3 targ v(p2eb) val=$&high rise=3
meas tran f8 trig v(p2eb) val=$&high fall=3 targ v(p2eb) val=$&low fall=3
compose edges values $&r1 $&f1 $&r2 $&f2 $&r3 $&f3 $&r4 $&f4 $&r5 $&f5 $&r6 $&f6 $&r7 $&f7 $&r8 $&f8
let edge_ns = vecmax(edges)*1e9
echo "edge_ns = $&edge_ns"

* two whole cycles
meas tran iavg avg i(vdd) from=410n to=810n
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"

* chop low, straight up to the first fall of p2e with chop high
meas tran slo min v(chs) from=20n to=1005n
meas tran sbhi max v(chsb) from=20n to=1005n
meas tran xhi max v(chx) from=20n to=1005n
meas tran xblo min v(chxb) from=20n to=1005n
meas tran solo min v(chso) from=20n to=1005n
meas tran sobhi max v(chsob) from=20n to=1005n
meas tran xohi max v(chxo) from=20n to=1005n
meas tran xoblo min v(chxob) from=20n to=1005n
let hold_in = max(max(vsup-slo, sbhi), max(xhi, vsup-xblo))
let hold_out = max(max(vsup-solo, sobhi), max(xohi, vsup-xoblo))
let hold_v = max(hold_in, hold_out)
echo "chop_hold_v = $&hold_v"

* chop high: crossed at the falls of p2e near 1010n and 1410n, straight near 1210n
meas tran tp1 when v(p2e)=$&half fall=1 td=1000n
meas tran tp2 when v(p2e)=$&half fall=1 td=1200n
meas tran tp3 when v(p2e)=$&half fall=1 td=1400n
meas tran tq1 when v(p1)=$&half rise=1 td=1000n
meas tran tq2 when v(p1)=$&half rise=1 td=1200n
meas tran tq3 when v(p1)=$&half rise=1 td=1400n

* first edge of each change, where it leaves the rail by a tenth. chsb and
* chxb drive no gate and have logic-size drivers, so only chs and chx count
meas tran d1 when v(chs)=$&high fall=1 td=1000n
meas tran d3 when v(chx)=$&high fall=1 td=1200n
meas tran d5 when v(chs)=$&high fall=1 td=1400n
let dl1 = d1 - tp1
let dl2 = d3 - tp2
let dl3 = d5 - tp3
let delay_ns = min(min(dl1, dl2), dl3)*1e9
echo "chop_delay_ns = $&delay_ns"

* output phases settled to 90% of the swing, against the rise of p1
meas tran u1 when v(chxo)=$&high rise=1 td=1000n
meas tran u2 when v(chxob)=$&low fall=1 td=1000n
meas tran u3 when v(chso)=$&high rise=1 td=1200n
meas tran u4 when v(chsob)=$&low fall=1 td=1200n
meas tran u5 when v(chxo)=$&high rise=1 td=1400n
meas tran u6 when v(chxob)=$&low fall=1 td=1400n
let st1 = max(u1, u2) - tq1
let st2 = max(u3, u4) - tq2
let st3 = max(u5, u6) - tq3
let settle_ns = max(max(st1, st2), st3)*1e9
echo "chop_settle_ns = $&settle_ns"

* break before make, each state through half before the other
meas tran m1 when v(chs)=$&half fall=1 td=1000n
meas tran m2 when v(chx)=$&half rise=1 td=1000n
meas tran m3 when v(chx)=$&half fall=1 td=1200n
meas tran m4 when v(chs)=$&half rise=1 td=1200n
meas tran m5 when v(chs)=$&half fall=1 td=1400n
meas tran m6 when v(chx)=$&half rise=1 td=1400n
let bbm_ns = min(min(m2-m1, m4-m3), m6-m5)*1e9
echo "chop_bbm_ns = $&bbm_ns"
meas tran o1 when v(chso)=$&half fall=1 td=1000n
meas tran o2 when v(chxo)=$&half rise=1 td=1000n
meas tran o3 when v(chxo)=$&half fall=1 td=1200n
meas tran o4 when v(chso)=$&half rise=1 td=1200n
meas tran o5 when v(chso)=$&half fall=1 td=1400n
meas tran o6 when v(chxo)=$&half rise=1 td=1400n
let bbmo_ns = min(min(o2-o1, o4-o3), o6-o5)*1e9
echo "chop_bbm_output_ns = $&bbmo_ns"

* the output switches open only after the input ones have closed
let lag_ns = min(min(o1-m2, o3-m4), o5-m6)*1e9
echo "chop_output_lag_ns = $&lag_ns"

* complements of the output chopper states. the input chopper's complements
* drive no gate, so their skew is left out
meas tran n1 when v(chsob)=$&half rise=1 td=1000n
meas tran n2 when v(chxob)=$&half fall=1 td=1000n
meas tran n3 when v(chxob)=$&half rise=1 td=1200n
meas tran n4 when v(chsob)=$&half fall=1 td=1200n
meas tran n5 when v(chsob)=$&half rise=1 td=1400n
meas tran n6 when v(chxob)=$&half fall=1 td=1400n
let csk1 = max(max(abs(n1-o1), abs(n2-o2)), abs(n3-o3))
let csk2 = max(max(abs(n4-o4), abs(n5-o5)), abs(n6-o6))
let chop_skew_ns = max(csk1, csk2)*1e9
echo "chop_skew_ns = $&chop_skew_ns"

* two clock cycles a state
let period_ns = (m6-m2)*1e9
echo "chop_period_ns = $&period_ns"

* two whole cycles with chop high, one change each way
meas tran ichop avg i(vdd) from=1110n to=1510n
let idd_chop_ua = -ichop*1e6
echo "idd_chop_ua = $&idd_chop_ua"
let idd_extra = idd_chop_ua-idd_ua
echo "idd_chop_extra_ua = $&idd_extra"
.endc
.end

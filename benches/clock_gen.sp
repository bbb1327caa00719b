clock generator timing and supply current
vdd vdd 0 {vdd}

vclk clks 0 pulse(0 {vdd} 10n 2n 2n 98n 200n)
rclk clks clk 100

xdut vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clock_gen

* transmission-gate gates on every phase
cp1 p1 0 0.5p
cp1b p1b 0 0.5p
cp1e p1e 0 0.5p
cp1eb p1eb 0 0.5p
cp2 p2 0 0.5p
cp2b p2b 0 0.5p
cp2e p2e 0 0.5p
cp2eb p2eb 0 0.5p

* the clock starts low, in phase 2; starting the phases there gives the
* operating point the state that the non-overlap latch holds, which it did
* not find alone at ff, 3.6 V, -40 C with wcs capacitors
.ic v(p1)=0 v(p1e)=0 v(p1b)={vdd} v(p1eb)={vdd} v(p2)={vdd} v(p2e)={vdd} v(p2b)=0 v(p2eb)=0

.control
save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) i(vdd)
tran 0.02n 820n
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
.endc
.end

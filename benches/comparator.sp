comparator decision time, offset and supply current
vdd vdd 0 {vdd}

* p1 from clock_gen: rising edges at 10n + k*200n, 95 ns wide
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 95n 200n)
rclk clks clk 100

* +1, -1, +1, -1 mV, then a ramp of 2 mV per cycle that sits at odd mV on the edges
vinp ps 0 pwl(0 1.6505 150n 1.6505 150.5n 1.6495 350n 1.6495 350.5n 1.6505
+ 550n 1.6505 550.5n 1.6495 750n 1.6495 750.5n 1.63520 6800n 1.66545)
vinn ns 0 pwl(0 1.6495 150n 1.6495 150.5n 1.6505 350n 1.6505 350.5n 1.6495
+ 550n 1.6495 550.5n 1.6505 750n 1.6505 750.5n 1.66480 6800n 1.63455)
rinp ps inp 1k
rinn ns inn 1k

xdut vdd 0 inp inn clk q qb comparator
cq q 0 20f
cqb qb 0 20f
.ic v(q)=0 v(qb)={vdd}

.control
save v(vdd) v(clk) v(q) v(qb) v(inp) v(inn) v(ps) v(ns) i(vdd)
tran 0.05n 6800n
let vsup = mean(v(vdd))
let half = vsup/2
let high = vsup*0.9
let low = vsup*0.1

* settling of both outputs over the four 1 mV decisions
meas tran d1 trig v(clk) val=$&half rise=1 targ v(q) val=$&high rise=1
meas tran d2 trig v(clk) val=$&half rise=1 targ v(qb) val=$&low fall=1
meas tran d3 trig v(clk) val=$&half rise=2 targ v(q) val=$&low fall=1
meas tran d4 trig v(clk) val=$&half rise=2 targ v(qb) val=$&high rise=1
meas tran d5 trig v(clk) val=$&half rise=3 targ v(q) val=$&high rise=2
meas tran d6 trig v(clk) val=$&half rise=3 targ v(qb) val=$&low fall=2
meas tran d7 trig v(clk) val=$&half rise=4 targ v(q) val=$&low fall=2
meas tran d8 trig v(clk) val=$&half rise=4 targ v(qb) val=$&high rise=2
let dmax = d1
if d2 > dmax
  let dmax = d2
end
if d3 > dmax
  let dmax = d3
end
if d4 > dmax
  let dmax = d4
end
if d5 > dmax
  let dmax = d5
end
if d6 > dmax
  let dmax = d6
end
if d7 > dmax
  let dmax = d7
end
if d8 > dmax
  let dmax = d8
end
let delay_ns = dmax*1e9
echo "delay_ns = $&delay_ns"

* offset from the ramp: the deciding edge is the last one before q rises
meas tran tq when v(q)=$&half rise=1 td=805n
let edge = floor((tq - 10e-9)/200e-9)
let tedge = 10e-9 + edge*200e-9
let offset_mv = (-29e-3 + (tedge - 810e-9)*(2e-3/200e-9) - 1e-3)*1e3
echo "offset_mv = $&offset_mv"

* differential kickback at the pins and supply current over the four toggling cycles
let kick = abs(v(inp) - v(inn) - v(ps) + v(ns))
meas tran kmax max kick from=0 to=800n
let kick_mv = kmax*1e3
echo "kick_mv = $&kick_mv"
meas tran iavg avg i(vdd) from=0 to=800n
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end

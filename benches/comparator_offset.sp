comparator input offset from decisions over a sweep of the input
vdd vdd 0 {vdd}
.param vid=0

* one decision a run: the latch starts cleared, p1 rises at 10 ns with a 1 ns edge
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 95n 200n)
rclk clks clk 100
vinp ps 0 {1.65 + vid/2}
vinn ns 0 {1.65 - vid/2}
rinp ps inp 1k
rinn ns inn 1k

xdut vdd 0 inp inn clk q qb comparator
cq q 0 20f
cqb qb 0 20f
.ic v(q)=0 v(qb)={vdd}

.control
save v(q) v(vdd)
* 91 decisions from -45 mV to +45 mV in 1 mV steps
let step = 1e-3
let count = 0
while count < 91
  let level = (count - 45) * step
  alterparam vid = $&level
  reset
  tran 0.05n 40n
  meas tran qend find v(q) at=39n
  meas tran vsup find v(vdd) at=39n
  let high = qend/vsup
  echo "decision $&level $&high"
  destroy all
  let count = count + 1
end
.endc
.end

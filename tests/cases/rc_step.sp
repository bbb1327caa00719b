* rc step for the session tests
vin in 0 pulse(0 1 10n 1n 1n 1 2)
r1 in out 1k
c1 out 0 10p
.param rload=1e12
rl out 0 {rload}
.end

rc pulse, the binary raw file of tests/test_rawfile.py
* generator of rc_pulse.raw: run ngspice -b rc_pulse.sp in this folder
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
set filetype=binary
tran 0.1n 20n
write rc_pulse.raw
.endc
.end

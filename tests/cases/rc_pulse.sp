rc pulse, the binary raw file of tests/test_rawfile.py
* tests/test_rawfile.py runs it with ngspice -b in a folder of its own
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
set filetype=binary
tran 0.1n 20n
write rc_pulse.raw
.endc
.end

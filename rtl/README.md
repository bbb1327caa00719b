# sinc3 decimator

`sinc3_decimator` turns the 5 MHz bitstream of the modulator into 19-bit
words at 78.125 kHz. It is a third-order CIC filter in Hogenauer form that
decimates by 64. Three integrators run at the clock rate, and three combs
run once every 64 clocks. Each input bit counts as +1 (DIN high) or -1 (DIN
low), so a word is the 190-tap sinc3 sum of the last samples and lies between
-262144 and +262144. The sum is computed in 20-bit two's complement, which
may wrap inside the integrators because the combs recover the exact value.
The one sum that does not fit 19 bits, +262144 after a run of ones, is
saturated to 262143. A run of zeros gives -262144, which fits.

The block is in the DVDD domain (1.2 V) and is built with the IHP SG13G2
standard cells.

## Ports

| Port | Direction | Use |
|---|---|---|
| CLK | input | 5 MHz modulator clock, DVDD domain |
| RST_N | input | asynchronous reset, active low |
| DIN | input | bitstream from level_down |
| DATA[18:0] | output | two's complement word |
| VALID | output | high for one clock when a whole-window word is loaded on DATA |

## Timing

DIN settles about 20 ns after the rising edge of CLK and holds until the next
rising edge, so it is sampled on the falling edge. The newest sample in a
word was taken 3.5 clock periods before the rising edge that loads DATA and
raises VALID. DATA holds each word for 64 clocks.

RST_N clears every register at once. Its release passes through two
synchronising flip-flops, and the first sample that counts is taken on the
falling edge after the second rising edge that follows the release. Samples
from before the release count as 0. Words are loaded on DATA every 64 rising
edges from that sample, and the first three hold 61, 125 and 189 samples,
which is less than a whole window. They are loaded with VALID held low. The
256th rising edge after the first sample loads the first whole-window word
and raises the first VALID.

## Verification

| Bench | Tool | Figure | Limit |
|---|---|---|---|
| benches/decimator.sh | Verilator | failures (mismatched words, misplaced VALID) | 0 |
| benches/decimator_reset.sh | Icarus Verilog | unknown_outputs | 0 |
| flow/decimator.sh | ORFS, OpenROAD | violations, setup_slack_ns, hold_slack_ns | 0, at least 0, at least 0 |

The self-checking testbench (rtl/tb/sinc3_tb.sv) computes every expected
word as a direct 190-tap FIR with integer weights, saturated to 19 bits, and
compares it with each word that VALID marks. The cases are:
- random bits,
- 320 ones followed by 320 zeros, which fill a whole window at full scale in
  both directions at any decimation phase,
- DC inputs of +0.25 and -0.6 and a sine of half full scale through a
  first-order modulator in the testbench,
- the real-number model of the modulator (model/ragsum_model.sv, default
  parameters) at a quarter of full scale, and at -6 dBFS (0.5 V) and
  11.3 kHz for 256 words,
- a second reset in mid-stream.

After the first reset and the mid-stream one, a VALID on any of the three
partial words counts as a failure, and so does a first VALID that comes
later than the first whole-window word or never comes. A failure is also
counted when the full-scale case never produces 262143 and -262144.

The reset test (rtl/tb/sinc3_reset_tb.sv) drives every input unknown and
then random with a glitching clock, asserts RST_N with DIN unknown, and keeps
DIN unknown until the synchroniser releases. Every output bit is checked
just after each clock edge from the assertion of RST_N to the end, and each
unknown bit counts.

The flow runs the stock ORFS make flow for ihp-sg13g2 in build/ and then
times the routed block in its own OpenROAD session (flow/final_timing.tcl).
That session reads both corners of the standard-cell library (slow at
1.08 V and 125 C, fast at 1.32 V and -40 C) with propagated clocks and a 5%
early and late derate. The flow extracts parasitics with a single rule set,
so the slow corner takes them 11% higher and the fast corner 11% lower.
Violations are the detailed-route DRC count plus the antenna net count of
the final check, each read from the report and checked against the route
log.

# Ragsum

Ragsum is a hard macro for 3.3 V power-management chips. It digitises the
inductor-current sense voltage with a fully differential second-order
switched-capacitor delta-sigma modulator on IHP SG13G2, built from sg13_hv
devices on a 3.0 to 3.6 V supply. Full scale is ±1.0 V differential against
a 1.0 V reference, the clock is 5 MHz, and the target is 70 dB SNDR in a
39 kHz band (oversampling ratio 64). The macro carries a 5-bit production
offset trim. A level shifter takes the bitstream into the 1.2 V domain
(DVDD), where a sinc3 decimator by 64 turns it into 19-bit words at
78.125 kHz.

The first integrator's amplifier is a folded-cascode OTA with a
continuous-time common-mode feedback made of two rppd-degenerated NMOS sense
pairs with split tail sinks, which stay linear over the 2 Vpp output swing
without loading the outputs.

With CHOP high, the first OTA is chopped at half the clock rate by switches
at its inputs and outputs inside the first integrator, with the integrating
capacitors outside the chopper. Its flicker noise and offset move to
2.5 MHz, out of the band. The chopper changes state at the end of each
integration phase, its output switches a few nanoseconds after its input
ones, and the reversal of the OTA's outputs settles in the hold phase that
follows. The trim current enters the OTA inside the chopper, so the trim
acts with CHOP low only. CHOP low is the default mode, in which the chopper
rests straight.

With PD high the macro is powered down. The bias block clamps its gate line
to VSS and holds the reference current of each OTA and of the trim DAC at
VDD, so neither OTA nor the trim DAC carries current. The clock is stopped
at its first gate with phase 2 held, where the comparator rests in reset,
and DOUT is held low. CLK may keep running. The source that feeds IBIAS must
be switched off with PD, because the clamp sinks whatever it delivers. The
nodes that power-down would leave floating between two devices that are
both off are held at a rail. PD low is the default mode.

## Block diagram

```
              VREFP VREFN VCM                         VREFP VREFN VCM
                 |     |   |                             |     |   |
 VINP,VINN --[Cs1]----[Cd1]-+        V1        --[Cs2]----[Cd2]-+        V2
                     |               |                   |               |
               +-----v-----+         |             +-----v-----+         |    +------------+  D
               | ota1      |---------+------------>| ota2      |---------+--->| comparator |--+--> out_buffer --> DOUT
               | with CMFB |<--[Cg]----------------| with CMFB |              | StrongARM  |  |
               +-----------+      resonator        +-----------+              | + SR latch |  |
                  ^   ^                               ^                       +------------+  |
 TRIM[4:0] -> trim_dac |          IBIAS -> bias ------+------------------------------^        |
                       +----------------------------------------------------------------------+
 CLK, CHOP -> clock_gen -> P1 P1E P2 P2E with complements -> switches; dac_logic(P2, D) -> Cd1, Cd2
                        -> CHS CHX (input chopper), CHSO CHXO (output chopper) of ota1
 PD -> bias (gate line clamped, reference lines to VDD), trim_dac, clock_gen (CLK gated), out_buffer (DOUT low)
```

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| VINP, VINN | input | differential input, ±1.0 V full scale around VCM |
| VREFP, VREFN | input | reference, 2.15 V and 1.15 V |
| VCM | input | 1.65 V common mode |
| IBIAS | input | 10 uA into the pin |
| CLK | input | 5 MHz, 0 to VDD |
| T0 to T4 | input | trim code, two's complement, 0 to VDD |
| CHOP | input | chopper of the first OTA, high to chop, 0 to VDD, sampled at the end of each phase 2 |
| PD | input | power-down, high to power down, 0 to VDD |
| DOUT | output | bitstream, drives 2 pF, low in power-down |
| DVDD | supply | 1.08 to 1.32 V, level shifter output and decimator |
| RST_N | input | decimator reset, active low, DVDD domain |
| DATA[18:0] | output | decimated word, two's complement, DVDD domain |
| VALID | output | high for one clock when DATA takes a new word |

The decimator's own clock is the 5 MHz clock at DVDD level. rtl/README.md
gives its timing and reset.

## Results

Every figure below comes from the whole `bash .ci/run` in a fresh clone at
commit e5ad1e2 with an empty HOME (run "CI"), which ran `signoff run` on
signoff/ota1.toml and signoff/ragsum.toml and ended with SIGNOFF PASS for both
in 56.3 minutes on 8 cores, where int1_settling at tt took 3.7 minutes
(220 s), a ratio of 15.3. In every bench that holds ota1, ota1 is its
extracted layout (Magic, capacitance only, parallel fingers merged); every
other block is its schematic with estimated wire loads. The model rows come
from the real-number model fitted at each corner from that corner's block
runs. The worst of the four corners (tt, slow, fast, slow_cold) is given
where a row runs at every corner. doc/datasheet/datasheet.md lists every row
of the same run. Rows marked CHOP high run with the chopper of the first
OTA running; every other row runs with CHOP low, the default mode.

| Figure | Limit | Value | Corner | Netlist | Run |
|---|---|---|---|---|---|
| SNDR at -6 dBFS in 39 kHz, power mean of 8 noise seeds of 2^16 cycles | at least 70 dB | 72.6 dB | slow | model | CI, model |
| SNDR at -6 dBFS, stretch | at least 73 dB | 72.6 dB, missed | slow | model | CI, model |
| SNDR at -6 dBFS, worst of the 8 seeds | reported | 72.1 dB | slow | model | CI, model |
| SNDR at -6 dBFS, comparator offset 40 mV, the largest of the mismatch row | reported | 72.4 dB | slow | model | CI, model |
| Model against transistors, state-corrected mean, quarter-scale DC, 256 cycles | at most 0.3 % | 0.0284 % | fast | model and extracted ota1 | CI, modulator |
| Model against transistors along that run, V1 one cycle ahead, rms | at most 400 uV | 276 uV | slow_cold | model and extracted ota1 | CI, modulator |
| Model against transistors along that run, V1 one cycle ahead, largest | at most 1500 uV | 361 uV | slow_cold | model and extracted ota1 | CI, modulator |
| Model against transistors along that run, V2 one cycle ahead, rms | at most 200 uV | 41.0 uV | tt | model and extracted ota1 | CI, modulator |
| Model against transistors along that run, V2 one cycle ahead, largest | at most 1000 uV | 76.6 uV | tt | model and extracted ota1 | CI, modulator |
| Quarter-scale DC error, state-corrected mean | at most 1 % | 0.0039 % | tt | extracted ota1 | CI, modulator |
| Quarter-scale DC error, every corner | at most 1 % | 0.0079 % | fast | extracted ota1 | CI, modulator |
| Supply current while converting | at most 1.3 mA | 0.949 mA | tt | extracted ota1 | CI, modulator |
| Start-up from 90% of the VDD ramp, with the conversion checked | at most 20 us | 0.245 us | tt | extracted ota1 | CI, startup |
| First OTA input noise, 100 Hz to 39 kHz, .noise estimate | at most 40 uV | 11.0 uV | slow | extracted | CI, ota1_noise |
| First OTA DC gain at 0 V output | at least 60 dB | 72.4 dB | slow | extracted | CI, ota1_gain |
| First OTA DC gain at ±0.8 V output | at least 60 dB | 68.3 dB | slow | extracted | CI, ota1_gain |
| First integrator settling, 80 ns after a full-scale step | at most 0.1 % | 0.0241 % | slow | extracted ota1 | CI, int1_settling |
| ota1 phase margin, differential, integration phase | at least 55 deg | 83.2 deg | slow_cold | extracted | CI, ota1_stability |
| ota1 phase margin, common mode, integration phase | at least 55 deg | 69.8 deg | fast | extracted | CI, ota1_stability |
| ota1 phase margin, differential, hold phase | at least 55 deg | 75.0 deg | slow_cold | extracted | CI, ota1_stability |
| ota1 phase margin, common mode, hold phase | at least 55 deg | 70.2 deg | fast | extracted | CI, ota1_stability |
| ota2 phase margin, differential, integration phase | at least 55 deg | 89.7 deg | fast | schematic | CI, ota2_stability |
| ota2 phase margin, common mode, integration phase | at least 55 deg | 65.3 deg | fast | schematic | CI, ota2_stability |
| ota2 phase margin, differential, hold phase | at least 55 deg | 93.9 deg | fast | schematic | CI, ota2_stability |
| ota2 phase margin, common mode, hold phase | at least 55 deg | 69.7 deg | slow_cold | schematic | CI, ota2_stability |
| Largest trim step at VIN, 27 C | at most 0.8 mV | 0.681 mV | slow | extracted ota1 | CI, trim_step |
| Largest trim step at VIN, 10 mismatch samples | at most 0.8 mV | 0.699 mV | tt | extracted ota1 | CI, trim_step |
| Offset after trim, worst of 20 samples | at most 0.5 mV | 0.263 mV | tt | extracted ota1 | CI, trim |
| Offset before trim, sigma of 20 samples | reported | 2.26 mV | tt | extracted ota1 | CI, trim |
| Same code run twice, change of estimate | at most 1 uV | 0 uV | tt | extracted ota1 | CI, trim |
| Offset with the code nearest zero at 27 C, worst of 20 samples, -40 C | reported, stretch 0.5 mV | 1.11 mV, missed | tt | extracted ota1 | CI, offset_temperature |
| The same at 27 C | reported, stretch 0.5 mV | 0.450 mV | tt | extracted ota1 | CI, offset_temperature |
| The same at 125 C | reported, stretch 0.5 mV | 0.984 mV, missed | tt | extracted ota1 | CI, offset_temperature |
| CMFB tail sink headroom at ±1.0 V output | at least 0 mV | 217 mV | slow_cold | extracted | CI, ota1_gain |
| First OTA gain at ±0.8 V, 10 mismatch samples | at least 60 dB | 73.0 dB | tt | extracted | CI, ota1_gain |
| Comparator offset, worst of 10 mismatch samples | at most 40 mV | 13.5 mV | tt | schematic | CI, comparator_offset |
| Comparator offset, sigma of 10 samples | reported | 7.26 mV | tt | schematic | CI, comparator_offset |
| First integrator gain a1, measured | | 0.3703 | tt | extracted ota1 | CI, modulator |
| Trim DAC monotonic, every corner and 10 mismatch samples | yes | yes | every corner | schematic | CI, trim_dac |
| Trim DAC output current from 0.3 V to VDD - 1.0 V, change | at most 1 % | 0.079 % | fast | schematic | CI, trim_dac |
| Bias current from VDD - 0.6 V to 0.5 V, change | at most 2 % | 1.38 % | fast | schematic | CI, bias |
| Level shifter delay, IN at VDD/2 to OUT at DVDD/2 | at most 10 ns | 1.23 ns | slow | schematic | CI, level_down |
| Level shifter margin, OUT settled to the decimator's clock edge | at least 60 ns | 75.4 ns | slow | schematic | CI, level_down |
| Level shifter OUT high, share of DVDD | at least 90 % | 100 % | every corner | schematic | CI, level_down |
| Level shifter OUT low, share of DVDD | at most 10 % | 0.00008 % | slow | schematic | CI, level_down |
| Level shifter static VDD current | at most 1000 pA | 33 pA | slow | schematic | CI, level_down |
| Decimator bench around the model, mismatched words | 0 | 0 | no analog corner | RTL, Verilator | CI, decimator |
| Decimator reset test, unknown output bits, VALID low for the three partial words | 0 | 0 | no analog corner | RTL, Icarus | CI, decimator_reset |
| Routed decimator, routing and DRC violations | 0 | 0 | | routed layout | CI, decimator_flow |
| Decimator setup slack, slow and fast, 5% derate | at least 0 ns | 19.6 ns | slow and fast | routed layout | CI, decimator_flow |
| Decimator hold slack, slow and fast, 5% derate | at least 0 ns | 0.117 ns | slow and fast | routed layout | CI, decimator_flow |
| ota1 area | reported | 16,615 um² | | layout | CI, signoff/ota1.toml |
| CHOP high: SNDR at -6 dBFS, trim code +15, power mean of 8 seeds | at least 70 dB | 73.1 dB | slow | model | CI, model |
| CHOP high: first integrator settling, 80 ns after a full-scale step | at most 0.1 % | 0.0234 % | slow | extracted ota1 | CI, int1_settling |
| CHOP high: change of V1 over the last 20 ns of the hold phase after the reversal | at most 0.1 % | 0.00014 % | slow | extracted ota1 | CI, int1_settling |
| CHOP high: untrimmed offset at VIN, worst of 10 samples | at most 0.25 mV | 0.231 mV | tt | extracted ota1 | CI, chop_offset |
| CHOP high: quarter-scale DC error, state-corrected mean | at most 1 % | 0.040 % | tt | extracted ota1 | CI, modulator |
| CHOP high: supply current while converting | at most 1.3 mA | 0.962 mA | tt | extracted ota1 | CI, modulator |
| CHOP high: model against transistors, V1 one cycle ahead, rms and largest | at most 400 and 1500 uV | 63.9 and 130 uV | tt | model and extracted ota1 | CI, modulator |
| CHOP high: model against transistors, V2 one cycle ahead, rms and largest | at most 200 and 1000 uV | 40.9 and 70.7 uV | tt | model and extracted ota1 | CI, modulator |
| CHOP high: first OTA input noise, flicker moved out of band removed, .noise estimate | stretch 25 uV | 1.94 uV | slow | extracted | CI, ota1_noise |

The model's other figures at tt in the same run: a1 0.3700, b1 0.3700,
g 0.00233, a2 0.3996, b2 0.2997, ota1 gain 74.1 dB, ota2 gain 67.9 dB,
settling time constants 5.69 ns and 7.19 ns, summing-node parasitic of the
first integrator 0.81 pF (0.19 of its charge share) from the AC admittance
of ota1's input and the switch network at the corner, no slewing step, trim
240 uV a code with CHOP low and 3.2 uV a code left outside the chopper with
CHOP high. SNDR by corner (power mean of 8 seeds, worst seed in brackets):
73.22 dB (72.75) at tt, 72.64 (72.15) at slow, 73.02 (72.73) at fast and
73.00 (72.61) at slow_cold; with CHOP high 73.36, 73.15, 73.29 and 73.67.
With the comparator offset at ±40 mV, the largest the mismatch row allows,
the model read 72.44 dB at slow and at least 72.74 dB elsewhere. A CHOP
toggle at a seeded cycle left the state-corrected mean within 1% at once
(0 cycles) at every corner (CI, model). `make model CORNER=tt` runs the same
bench at one corner and prints these figures.

Along the quarter-scale modulator run at each corner (CI, modulator), the
model's one-step errors were, as V1 rms and largest and V2 rms and largest:
53, 122, 41 and 77 uV at tt; 109, 210, 29 and 68 uV at slow; 111, 209, 35
and 62 uV at fast; 276, 361, 40 and 58 uV at slow_cold. The limits of 400,
1500, 200 and 1000 uV fail on the model with tau1 x4, a2 halved or ota2 gain
at 30 dB replayed over the recorded tt run (tests/test_model.py; the design
notes, trajectory rows, give the figures). The fast run stopped once on a
timestep too small and passed at the next step limit.

Each configuration caught its planted faults in the same run: in
signoff/ragsum.toml, cmfb_sense_swapped (ota1 gain at zero output -3.1 dB at
fast), cs2_halved (model SNDR 67.3 dB at tt), decimator_no_saturation (4
mismatched words) and chopper_out_of_step (chopped settling 402% at fast);
in signoff/ota1.toml, cascode_gate_open (LVS mismatch). signoff/ota1.toml
passed DRC (the kit's KLayout deck), LVS and its gain row at the four
corners. The project's own LU.b and wide-metal script reads zero on every
rule for build/ota1.gds.

The untrimmed sigma of 2.26 mV is that of these 20 draws; the trim range of
±10.3 mV at tt covers more than four times it (design notes, untrimmed
offset and the trim range).

offset_temperature chooses its code from DC operating points of ota1 alone
in unity feedback, taking all 32 codes at 27 C and keeping the one with the
smallest offset at VIN, and then holds that code at -40 C and 125 C. The
production search in benches/trim.py estimates the offset from the
bitstream of a first-order switched-capacitor loop, corrected by the
integrator's end states, and measures only the few codes around a predicted
crossing. Its estimate also carries the switches' charge injection, and the
two benches draw different mismatch for the devices after ota1 in their
netlists, so they can choose different codes for the same seed. The 27 C
figure of 0.450 mV comes from sample 8, whose untrimmed offset in this deck
lies beyond the trim range. With CHOP high the trim has no effect, so the
chopped offset is untrimmed.

Recorded make targets, outside CI, at e5ad1e2 (extracted ota1, the rest
schematic):

| Target | Result |
|---|---|
| make sim CORNER=tt | 1024 decisions of the -6 dBFS sine, V1 up to 0.907 V; the model's one-step errors along it 98 uV rms and 240 uV largest on V1, 47 and 107 uV on V2; the record is too short for the SNDR (at least 1667 decisions) |
| make mode_change | CHOP toggled at cycle 62 at tt: the state-corrected mean within 1% again after 0 cycles; one-step errors on V1 64 uV rms and 307 uV largest; 24.5 minutes |
| make chop_temperature | chopped offset over 10 samples, worst 0.264 mV at -40 C (sample 3, 1 of 10 above 0.25 mV) and 0.283 mV at 125 C (sample 6, 1 of 10 above) |
| make pd_pulse, at 3f07e53 with ota1, ota2, the comparator and the first integrator's network extracted | PD high for 5 us during conversion at tt: the start-up condition 0.394 us after PD falls, against the 20 us of the wake-up row; the state-corrected mean of the last 32 cycles 0.0035% of full scale from the input; 13.9 minutes |
| make slow_ramp, at 07c1712 with ota1, ota2 and the comparator extracted and the first integrator's network schematic | VDD, the references and the inputs rising over 100 us at slow_cold: the start-up condition already met at the end of the ramp (0 us); the state-corrected mean of the last 32 cycles 0.0011% of full scale from the input; 47.2 minutes on a loaded machine |

The comparator and clock generator figures below come from single design
runs outside CI (`signoff sim`, schematic).

| Block | Figure | Value | Corner |
|---|---|---|---|
| comparator | decision time for ±1 mV, clock edge to 90% of the output | 1.76 ns | tt |
| comparator | kickback at the inputs through 1 kohm | 6.0 mV | tt |
| clock_gen | non-overlap between the phases | 3.04 ns | tt |
| clock_gen | lead of each early phase | 1.51 ns | tt |
| clock_gen | skew between a phase and its complement | 0.067 ns | tt |
| clock_gen | chopper phases leaving the rail after the fall of P2E | 1.41 ns | tt |
| clock_gen | break before make between the chopper states | 1.01 ns | tt |
| clock_gen | output chopper opening after the input chopper closes | 2.36 ns (1.56 at fast) | tt |
| clock_gen | VDD current with CHOP low, and the rise with CHOP high | 82.8 uA, 13 uA more | tt |

The clock generator draws 82.8 uA against the 75 uA that the plan gives it
with the switches; the whole modulator stays at 0.949 mA against 1.3 mA
(CI, modulator).

Crossings of the supply, temperature and passives ranges were run once
outside CI on the schematic (design notes, crossing runs).

## Bench run times

Times of single runs in the CI run at e5ad1e2, one ngspice thread each,
with the other runs sharing the eight cores, from the first to the last
file of each run folder.

| Bench | Kind | Run time at tt |
|---|---|---|
| ota1_noise, ota2_stability, bias, trim_dac, decimator_reset | .noise, AC, DC sweeps, Icarus | under 6 s each |
| ota1_gain, ota1_stability | DC, AC | 9 s and 24 s (up to 94 s at slow_cold) |
| decimator | Verilator | 14 s |
| level_down | transient | 18 s |
| offset_temperature | DC, 32 codes at 27 C, then -40 C and 125 C | 22 s a sample on average |
| comparator_offset | 91 single-decision transients | about 28 s a sample |
| chop_offset | one session, 14 cycles with CHOP high | 86 s a sample on average |
| decimator_flow | ORFS flow, 3 threads, and final timing | 2.8 min |
| int1_settling | transient, 8.5 cycles with a 600 ns phase 2, CHOP low and high | 3.7 min each |
| model | block runs, fit and 8 seeds of 2^16 model cycles in both modes | 5.1 min (5.0 to 5.3 over the corners) |
| startup | transient from the VDD ramp, 80 cycles | 8.0 min |
| trim | one session, 14 cycles a code, 4 or 5 codes and the repeat | 5.9 min a sample on average, at most 8.0 |
| modulator | transient, 273 cycles, then the model fit and the replay; at tt the chopped run beside it | 35.5 min (32.4 to 37.4 over the corners) |

The whole CI run took 56.3 minutes on 8 cores, 15.3 times int1_settling at
tt in the same run, within the bound of 20 times. The modulator runs set
it: the run cannot end before the longest of them. Earlier fresh-clone runs:
58.2, 65.1 and 56.5 minutes at 90c5a7d, a21b5af and 1731993, before the
chopper; 88.6 minutes at e2be560 on a machine loaded by other work, where a
modulator run at fast stopped on a timestep too small (since then retried
at a smaller step limit).

## Use

A fresh machine needs `signoff`, ngspice, Magic, Verilator, Icarus Verilog,
Yosys, OpenROAD with the OpenROAD-flow-scripts under FLOW_HOME, and the IHP
SG13G2 kit under PDK_ROOT, and these packages:

    python3 -m pip install "numpy>=1.24" "pytest>=7" "klayout>=0.30" "matplotlib>=3.7"
    make test

`make test` runs the tests of the measurements and scripts. `bash .ci/run`
installs the same packages, runs `make test` and `make layout`, and then
`signoff run` on each configuration in signoff/.

| Target | Does |
|---|---|
| make sim CORNER=tt | whole modulator with a -6 dBFS sine, writes build/bitstream_CORNER.txt and prints its in-band spectrum, with the SNDR where the record is long enough (at least 1667 decisions), and the model's one-step errors along the record |
| make model CORNER=tt | fits the real-number model at the corner from its own block runs and prints its parameters and the SNDR of both modes over 8 seeds of 2^16 cycles |
| make chop_temperature | the chopped offset bench on 10 mismatch samples at -40 C and at 125 C, typical process and supply |
| make mode_change | the whole modulator on transistors at tt with CHOP toggled at a seeded cycle, and the cycles until the state-corrected mean is back within 1% |
| make pd_pulse | the whole modulator at tt with PD high for 5 us during conversion, and the time from PD falling to the start-up condition |
| make slow_ramp | the whole modulator at slow_cold with VDD, the references and the inputs rising over 100 us, and the time from the end of the ramp to the start-up condition |
| make trim SAMPLE=3 | production trim on mismatch samples 1 to SAMPLE, prints code and residual |
| make layout | draws ota1, ota2, the comparator and the first integrator's network into build/NAME.gds, checks LU.b and wide-metal spacing, extracts them and merges their parallel fingers |
| make picture | the layout plots doc/NAME_layout.png |
| make decimator | the decimator's self-checking Verilator bench and its Icarus reset test |
| make decimator_flow | the decimator through the stock ORFS flow, then slow and fast timing with a 5% derate |
| make datasheet | doc/datasheet from the last reports in build/signoff |
| make test | tests of the measurements and scripts |
| make signoff | `signoff run signoff/ragsum.toml` |

benches/sim.toml holds the long sine run and the clock generator design
bench, and signoff/comparator.toml the comparator's. benches/crossings.toml adds the crossings of the
supply, temperature and passives ranges that the locked corners leave out,
for runs outside CI such as
`signoff sim benches/crossings.toml int1_settling --corner fast_hot_low`.

## Sign-off

`signoff` is a tool the project needs. signoff/ragsum.toml runs every bench
at every locked corner, holds each figure to the specification's limits in
signoff/ragsum.limits.toml (a copy of the locked file, included unchanged)
and plants the faults. Each drawn block has a configuration of kind analog
that holds it alone to the kit's DRC deck, netgen LVS and one row:
signoff/ota1.toml its zero-output gain (and plants the layout fault),
signoff/ota2.toml its integration-phase differential phase margin,
signoff/comparator.toml its decision time for ±1 mV and
signoff/int1_network.toml the ratio of Cs1 to Cd1. Only a last line of
SIGNOFF PASS is signed off.
A row that stands in signoff/pending as CONFIG:spec:ROW turns that
configuration's last line to SIGNOFF OPEN. An entry with no colon is an
open item of the project that signoff does not judge: CI
prints the whole list before it runs signoff, and such an item stays open
whatever the last line says.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a file; int1, int2 and modulator include the leaves |
| benches | ngspice decks, their post scripts, and the Python command benches for the modulator, the model and the trim |
| layout | Magic scripts of ota1, ota2, the comparator and the first integrator's network with their shared drawing procedures, the LU.b and wide-metal rule script, the finger merge and the picture script |
| model | real-number model of the modulator and its Verilator testbench |
| rtl | sinc3 decimator, its testbenches and reference page |
| flow | ORFS configuration, constraints and final timing of the decimator |
| ragsum | bitstream reading, state-corrected mean, spectrum and SNDR, offset estimate, trim search, comparator threshold, model fit, start-up and wake-up times, raw files and node excursions, flow reports, ngspice session |
| tests | tests of the measurements and scripts, their cases, and the planted faults |
| signoff | configurations, locked limits and the pending list |
| doc | design review, design notes, the layout plots and the datasheet with its generator |

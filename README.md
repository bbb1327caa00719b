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
| DOUT | output | bitstream, drives 2 pF |
| DVDD | supply | 1.08 to 1.32 V, level shifter output and decimator |
| RST_N | input | decimator reset, active low, DVDD domain |
| DATA[18:0] | output | decimated word, two's complement, DVDD domain |
| VALID | output | high for one clock when DATA takes a new word |

The decimator's own clock is the 5 MHz clock at DVDD level. rtl/README.md
gives its timing and reset.

## Results

Every figure below comes from the whole `bash .ci/run` in a fresh clone at
commit 90c5a7d with an empty HOME (run "CI"), which ran `signoff run` on
signoff/ota1.toml and signoff/ragsum.toml and ended with SIGNOFF PASS for both
in 58.2 minutes on 8 cores. In every bench that holds ota1, ota1 is its
extracted layout (Magic, capacitance only, parallel fingers merged); every
other block is its schematic with estimated wire loads. The model rows come
from the real-number model fitted at each corner from that corner's block
runs. The worst of the four corners (tt, slow, fast, slow_cold) is given
where a row runs at every corner. doc/datasheet/datasheet.md lists every row
of the same run. A second fresh-clone run at a21b5af, whose changes are in the
datasheet script and the documents only, wrote the same values.csv and ended
with SIGNOFF PASS for both configurations in 65.1 minutes, and a third at
1731993, after documents only, did the same in 56.5 minutes.

| Figure | Limit | Value | Corner | Netlist | Run |
|---|---|---|---|---|---|
| SNDR at -6 dBFS in 39 kHz, 2^16 cycles | at least 70 dB | 72.6 dB | slow | model | CI, model |
| SNDR at -6 dBFS, stretch | at least 73 dB | 72.6 dB, missed | slow | model | CI, model |
| Model against transistors, state-corrected mean, quarter-scale DC, 256 cycles | at most 0.3 % | 0.0171 % | slow | model and extracted ota1 | CI, modulator |
| Quarter-scale DC error, state-corrected mean | at most 1 % | 0.0026 % | tt | extracted ota1 | CI, modulator |
| Quarter-scale DC error, every corner | at most 1 % | 0.0091 % | slow | extracted ota1 | CI, modulator |
| Supply current while converting | at most 1.3 mA | 0.950 mA | tt | extracted ota1 | CI, modulator |
| Start-up from 90% of the VDD ramp, with the conversion checked | at most 20 us | 0.245 us | tt | extracted ota1 | CI, startup |
| First OTA input noise, 100 Hz to 39 kHz, .noise estimate | at most 40 uV | 11.0 uV | slow | extracted | CI, ota1_noise |
| First OTA DC gain at 0 V output | at least 60 dB | 72.4 dB | slow | extracted | CI, ota1_gain |
| First OTA DC gain at ±0.8 V output | at least 60 dB | 68.3 dB | slow | extracted | CI, ota1_gain |
| First integrator settling, 80 ns after a full-scale step | at most 0.1 % | 0.0100 % | slow | extracted ota1 | CI, int1_settling |
| ota1 phase margin, differential, integration phase | at least 55 deg | 86.9 deg | fast | extracted | CI, ota1_stability |
| ota1 phase margin, common mode, integration phase | at least 55 deg | 68.1 deg | fast | extracted | CI, ota1_stability |
| ota1 phase margin, differential, hold phase | at least 55 deg | 80.7 deg | fast | extracted | CI, ota1_stability |
| ota1 phase margin, common mode, hold phase | at least 55 deg | 66.3 deg | slow_cold | extracted | CI, ota1_stability |
| ota2 phase margin, differential, integration phase | at least 55 deg | 89.7 deg | fast | schematic | CI, ota2_stability |
| ota2 phase margin, common mode, integration phase | at least 55 deg | 65.3 deg | fast | schematic | CI, ota2_stability |
| ota2 phase margin, differential, hold phase | at least 55 deg | 93.9 deg | fast | schematic | CI, ota2_stability |
| ota2 phase margin, common mode, hold phase | at least 55 deg | 69.7 deg | slow_cold | schematic | CI, ota2_stability |
| Largest trim step at VIN, 27 C | at most 0.8 mV | 0.681 mV | slow | extracted ota1 | CI, trim_step |
| Largest trim step at VIN, 10 mismatch samples | at most 0.8 mV | 0.699 mV | tt | extracted ota1 | CI, trim_step |
| Offset after trim, worst of 20 samples | at most 0.5 mV | 0.318 mV | tt | extracted ota1 | CI, trim |
| Offset before trim, sigma of 20 samples | reported | 4.52 mV | tt | extracted ota1 | CI, trim |
| Same code run twice, change of estimate | at most 1 uV | 0 uV | tt | extracted ota1 | CI, trim |
| CMFB tail sink headroom at ±1.0 V output | at least 0 mV | 217 mV | slow_cold | extracted | CI, ota1_gain |
| First OTA gain at ±0.8 V, 10 mismatch samples | at least 60 dB | 73.0 dB | tt | extracted | CI, ota1_gain |
| Comparator offset, worst of 10 mismatch samples | at most 40 mV | 13.5 mV | tt | schematic | CI, comparator_offset |
| Comparator offset, sigma of 10 samples | reported | 7.26 mV | tt | schematic | CI, comparator_offset |
| First integrator gain a1, measured | | 0.3705 | tt | extracted ota1 | CI, modulator |
| Trim DAC monotonic, every corner and 10 mismatch samples | yes | yes | every corner | schematic | CI, trim_dac |
| Trim DAC output current from 0.3 V to VDD - 1.0 V, change | at most 1 % | 0.079 % | fast | schematic | CI, trim_dac |
| Bias current from VDD - 0.6 V to 0.5 V, change | at most 2 % | 1.38 % | fast | schematic | CI, bias |
| Level shifter delay, IN at VDD/2 to OUT at DVDD/2 | at most 10 ns | 1.23 ns | slow | schematic | CI, level_down |
| Level shifter margin, OUT settled to the decimator's clock edge | at least 60 ns | 75.4 ns | slow | schematic | CI, level_down |
| Level shifter OUT high, share of DVDD | at least 90 % | 100 % | every corner | schematic | CI, level_down |
| Level shifter OUT low, share of DVDD | at most 10 % | 0.00008 % | slow | schematic | CI, level_down |
| Level shifter static VDD current | at most 1000 pA | 33 pA | slow | schematic | CI, level_down |
| Decimator bench around the model, mismatched words | 0 | 0 of 573 | no analog corner | RTL, Verilator | CI, decimator |
| Decimator reset test, unknown output bits | 0 | 0 | no analog corner | RTL, Icarus | CI, decimator_reset |
| Routed decimator, routing and DRC violations | 0 | 0 | | routed layout | CI, decimator_flow |
| Decimator setup slack, slow and fast, 5% derate | at least 0 ns | 19.64 ns | slow and fast | routed layout | CI, decimator_flow |
| Decimator hold slack, slow and fast, 5% derate | at least 0 ns | 0.123 ns | slow and fast | routed layout | CI, decimator_flow |
| ota1 area | reported | 16,615 um² | | layout | CI, signoff/ota1.toml |

The model's other figures at tt in the same run: a1 0.3700, b1 0.3701,
g 0.00235, a2 0.3996, b2 0.2997, ota1 gain 74.1 dB, ota2 gain 67.9 dB,
settling time constants 5.20 ns and 7.12 ns. SNDR by corner: 72.80 dB at
tt, 72.60 at slow, 73.19 at fast and 73.59 at slow_cold (CI, model).
`make model CORNER=tt` runs the same bench at one corner and prints these
figures.

Each configuration caught its planted faults in the same run: in
signoff/ragsum.toml, cmfb_sense_swapped (ota1 gain at zero output -3.1 dB at
fast), cs2_halved (model SNDR 67.3 dB at tt) and decimator_no_saturation (4
mismatched words); in signoff/ota1.toml, cascode_gate_open (LVS mismatch).
signoff/ota1.toml passed DRC (the kit's KLayout deck), LVS and its gain row
at the four corners. The project's own LU.b and wide-metal script reads zero
on every rule for build/ota1.gds.

The untrimmed sigma of 4.52 mV is that of these 20 draws. A 40-sample
operating-point check put the population near 3 mV, and the trim range of
±10.3 mV at tt covers about three sigma (design notes, untrimmed offset and
the trim range).

The comparator and clock generator figures below come from single design
runs outside CI (`signoff sim`, schematic).

| Block | Figure | Value | Corner |
|---|---|---|---|
| comparator | decision time for ±1 mV, clock edge to 90% of the output | 1.76 ns | tt |
| comparator | kickback at the inputs through 1 kohm | 6.0 mV | tt |
| clock_gen | non-overlap between the phases | 3.04 ns | tt |
| clock_gen | lead of each early phase | 1.51 ns | tt |
| clock_gen | skew between a phase and its complement | 0.067 ns | tt |

Crossings of the supply, temperature and passives ranges were run once
outside CI on the schematic (design notes, crossing runs).

offset_temperature chooses its code from DC operating points of ota1 alone
in unity feedback, taking all 32 codes at 27 C and keeping the one with the
smallest offset at VIN, and then holds that code at -40 C and 125 C. The
production search in benches/trim.py estimates the offset from the
bitstream of a first-order switched-capacitor loop, corrected by the
integrator's end states, and measures only the few codes around a predicted
crossing. Its estimate also carries the switches' charge injection, and the
two benches draw different mismatch for the devices after ota1 in their
netlists, so they can choose different codes for the same seed.

## Bench run times

Times of single runs at tt in the CI run, one ngspice thread each, with the
other runs sharing the eight cores, from the first to the last file of each
run folder.

| Bench | Kind | Run time at tt |
|---|---|---|
| ota1_noise, ota2_stability, bias, trim_dac | .noise, AC, DC sweeps | under 5 s each |
| ota1_gain, ota1_stability | DC, AC | 13 s and 25 s (up to 84 s at slow_cold) |
| decimator, decimator_reset | Verilator and Icarus | 22 s and under 1 s |
| level_down | transient | 27 s |
| trim_step | DC, every code | 30 s |
| comparator_offset | 91 single-decision transients | about 45 s a sample |
| model | block runs, fit and 2^16 model cycles at 8 levels | 2.7 min (2.3 to 3.1 over the corners) |
| int1_settling | transient, 8.5 cycles with a 600 ns phase 2 | 3.6 min |
| decimator_flow | ORFS flow, 3 threads, and final timing | 4.5 min |
| startup | transient from the VDD ramp, 80 cycles | 9.5 min |
| trim | one session, 14 cycles a code, 4 or 5 codes and the repeat | 8.5 min a sample on average, at most 9.9 |
| modulator | transient, 273 cycles, then the model fit and its 273 cycles | 38.4 min (37.3 to 39.2 over the corners), of which ngspice 35.6 |

In the run at a21b5af the same runs took 5 to 15% longer: a modulator run
41.2 to 44.6 minutes, a trim sample 8.8 minutes on average.

The whole CI run took 58.2 minutes on 8 cores and about 410 core-minutes,
of which the 20 trim samples took 170 and the four modulator runs 154. It
misses the 40-minute bound set for the run with the model and the
decimator, and the 30-minute aim, and a
modulator run misses the 15-minute bound on the longest run, so ci_time
stays in signoff/pending. This machine is slower a core than the one of the
earlier run at 281eda2 (26.5 minutes before the model and the decimator):
int1_settling at tt took 2.6 minutes alone here against 2.2 minutes there
with the cores shared.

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
| make trim SAMPLE=3 | production trim on mismatch samples 1 to SAMPLE, prints code and residual |
| make layout | draws ota1 into build/ota1.gds, checks LU.b and wide-metal spacing, extracts it |
| make picture | the layout plot doc/ota1_layout.png |
| make decimator | the decimator's self-checking Verilator bench and its Icarus reset test |
| make decimator_flow | the decimator through the stock ORFS flow, then slow and fast timing with a 5% derate |
| make datasheet | doc/datasheet from the last reports in build/signoff |
| make test | tests of the measurements and scripts |
| make signoff | `signoff run signoff/ragsum.toml` |

benches/sim.toml holds the long sine run and the comparator and clock
generator design benches. benches/crossings.toml adds the crossings of the
supply, temperature and passives ranges that the locked corners leave out,
for runs outside CI such as
`signoff sim benches/crossings.toml int1_settling --corner fast_hot_low`.

## Sign-off

`signoff` is a tool the project needs. signoff/ragsum.toml runs every bench
at every locked corner, holds each figure to the specification's limits in
signoff/ragsum.limits.toml (a copy of the locked file, included unchanged)
and plants the faults. signoff/ota1.toml, of kind analog, holds the drawn
ota1 alone to the kit's DRC deck, netgen LVS and its zero-output gain row,
and plants the layout fault. Only a last line of SIGNOFF PASS is signed off.
A row that stands in signoff/pending as CONFIG:spec:ROW turns that
configuration's last line to SIGNOFF OPEN. An entry with no colon, such as
ci_time, is an open item of the project that signoff does not judge: CI
prints the whole list before it runs signoff, and such an item stays open
whatever the last line says.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a file; int1, int2 and modulator include the leaves |
| benches | ngspice decks, and the Python command benches for the modulator and the trim |
| layout | Magic script of ota1, the LU.b and wide-metal rule script, the finger merge and the picture script |
| model | real-number model of the modulator and its Verilator testbench |
| rtl | sinc3 decimator, its testbenches and reference page |
| flow | ORFS configuration, constraints and final timing of the decimator |
| ragsum | bitstream reading, state-corrected mean, spectrum and SNDR, offset estimate, trim search, comparator threshold, model fit, flow reports, ngspice session |
| tests | tests of the measurements and scripts, their cases, and the planted faults |
| signoff | configurations, locked limits and the pending list |
| doc | design review, design notes, the layout plot and the datasheet with its generator |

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
 PD -> bias (gate line clamped, reference lines to VDD), ota1 and ota2 (bias lines to the rails), trim_dac,
       clock_gen (CLK gated), out_buffer (DOUT low)
```

## Results

Every figure below comes from the whole `bash .ci/run` in a fresh clone at
commit f46d0c0 with an empty HOME (run "CI"), which ran `signoff run` on
signoff/comparator.toml, signoff/int1_network.toml, signoff/ota1.toml,
signoff/ota2.toml and signoff/ragsum.toml in 62.8 minutes on 8 cores, where
int1_settling at tt took 184 s, a ratio of 20.5 against the bound of 20
(ci_time in signoff/pending). All five configurations ended SIGNOFF PASS:
every row of signoff/ragsum.toml was met (63 of 63) and every planted fault
was caught. In every bench, ota1, ota2, the comparator and the first
integrator's network are their extracted layouts (Magic, capacitance only,
parallel fingers merged); every other block is its schematic with estimated
wire loads. The model rows come from the real-number model fitted at each
corner from that corner's block runs. The worst of the four corners (tt,
slow, fast, slow_cold) is given where a row runs at every corner.
doc/datasheet/datasheet.md lists every row of the same run. Rows marked
CHOP high run with the chopper of the first OTA running, and the
power-down rows with PD high; every other row runs with CHOP and PD low, the
default mode. In the Netlist column, extracted blocks means ota1, ota2, the
comparator and the first integrator's network extracted and the rest
schematic.

| Figure | Limit | Value | Corner | Netlist | Run |
|---|---|---|---|---|---|
| SNDR at -6 dBFS in 39 kHz, power mean of 8 noise seeds of 2^16 cycles | at least 70 dB | 72.6 dB | slow | model | CI, model |
| SNDR at -6 dBFS, stretch | at least 73 dB | 72.6 dB, missed | slow | model | CI, model |
| SNDR at -6 dBFS, worst of the 8 seeds | reported | 72.1 dB | slow | model | CI, model |
| SNDR at -6 dBFS, comparator offset 40 mV, the largest of the mismatch row | reported | 72.5 dB | slow | model | CI, model |
| Model against transistors, state-corrected mean, quarter-scale DC, 256 cycles | at most 0.3 % | 0.0197 % | fast | model and extracted blocks | CI, modulator |
| Model against transistors along that run, V1 one cycle ahead, rms | at most 400 uV | 102 uV | slow | model and extracted blocks | CI, modulator |
| Model against transistors along that run, V1 one cycle ahead, largest | at most 1500 uV | 274 uV | slow | model and extracted blocks | CI, modulator |
| Model against transistors along that run, V2 one cycle ahead, rms | at most 200 uV | 39.6 uV | tt | model and extracted blocks | CI, modulator |
| Model against transistors along that run, V2 one cycle ahead, largest | at most 1000 uV | 68.4 uV | slow | model and extracted blocks | CI, modulator |
| Quarter-scale DC error, state-corrected mean | at most 1 % | 0.0047 % | tt | extracted blocks | CI, modulator |
| Quarter-scale DC error, every corner | at most 1 % | 0.0086 % | slow_cold | extracted blocks | CI, modulator |
| Supply current while converting, the VDD pin alone | at most 1.3 mA | 0.938 mA | tt | extracted blocks | CI, modulator |
| Start-up from 90% of the VDD ramp, with the conversion checked | at most 20 us | 0.245 us | tt | extracted blocks | CI, startup |
| First OTA input noise, 100 Hz to 39 kHz, .noise estimate | at most 40 uV | 11.0 uV | slow | extracted ota1 | CI, ota1_noise |
| First OTA DC gain at 0 V output | at least 60 dB | 72.4 dB | slow | extracted ota1 | CI, ota1_gain |
| First OTA DC gain at ±0.8 V output | at least 60 dB | 68.3 dB | slow | extracted ota1 | CI, ota1_gain |
| First integrator settling, 80 ns after a full-scale step | at most 0.1 % | 0.0456 % | slow | extracted blocks | CI, int1_settling |
| ota1 phase margin, differential and common mode, integration phase | at least 55 deg | 82.2 and 69.9 deg | slow_cold, fast | extracted ota1 | CI, ota1_stability |
| ota1 phase margin, differential and common mode, hold phase | at least 55 deg | 72.1 and 69.8 deg | slow_cold, fast | extracted ota1 | CI, ota1_stability |
| ota2 phase margin, differential and common mode, integration phase | at least 55 deg | 89.3 and 70.9 deg | fast | extracted ota2 | CI, ota2_stability |
| ota2 phase margin, differential and common mode, hold phase | at least 55 deg | 91.9 and 77.5 deg | fast, slow_cold | extracted ota2 | CI, ota2_stability |
| Converter gain, Cs1 against Cd1 of the extracted network, larger side | at most 0.1 % | 0.039 % | fast | extracted network | CI, int1_network_gain |
| Largest trim step at VIN, 27 C | at most 0.8 mV | 0.681 mV | slow | extracted ota1 | CI, trim_step |
| Largest trim step at VIN, 10 mismatch samples | at most 0.8 mV | 0.698 mV | tt | extracted ota1 | CI, trim_step |
| Offset after trim, worst of 20 samples | at most 0.5 mV | 0.305 mV | tt | extracted ota1, comparator and network | CI, trim |
| Offset before trim, sigma of 20 samples | reported | 3.69 mV | tt | extracted ota1, comparator and network | CI, trim |
| Same code run twice, change of estimate | at most 1 uV | 0 uV | tt | extracted ota1, comparator and network | CI, trim |
| Offset with the code nearest zero at 27 C, worst of 20 samples, -40 C | reported, stretch 0.5 mV | 1.07 mV, missed | tt | extracted ota1 | CI, offset_temperature |
| The same at 27 C | reported, stretch 0.5 mV | 0.342 mV | tt | extracted ota1 | CI, offset_temperature |
| The same at 125 C | reported, stretch 0.5 mV | 1.46 mV, missed | tt | extracted ota1 | CI, offset_temperature |
| CMFB tail sink headroom at ±1.0 V output | at least 0 mV | 217 mV | slow_cold | extracted ota1 | CI, ota1_gain |
| First OTA gain at ±0.8 V, 10 mismatch samples | at least 60 dB | 73.0 dB | tt | extracted ota1 | CI, ota1_gain |
| Comparator offset, worst of 10 mismatch samples | at most 40 mV | 14.5 mV | tt | extracted comparator | CI, comparator_offset |
| Comparator offset, sigma of 10 samples | reported | 8.53 mV | tt | extracted comparator | CI, comparator_offset |
| Comparator decision for ±1 mV, clock edge to 90% of the output | at most 95 ns | 4.54 ns | slow | extracted comparator | CI, signoff/comparator.toml |
| Trim DAC monotonic, every corner and 10 mismatch samples | yes | yes | every corner | schematic | CI, trim_dac |
| Trim DAC output current from 0.3 V to VDD - 1.0 V, change | at most 1 % | 0.079 % | fast | schematic | CI, trim_dac |
| Bias current from VDD - 0.6 V to 0.5 V, change | at most 2 % | 1.38 % | fast | schematic | CI, bias |
| Level shifter delay, IN at VDD/2 to OUT at DVDD/2 | at most 10 ns | 1.23 ns | slow | schematic | CI, level_down |
| Level shifter margin, OUT settled to the decimator's clock edge | at least 60 ns | 75.5 ns | slow | schematic | CI, level_down |
| Level shifter OUT high and low, share of DVDD | at least 90 %, at most 10 % | 100 %, 0.00008 % | every corner, slow | schematic | CI, level_down |
| Level shifter static VDD current | at most 1000 pA | 33 pA | slow | schematic | CI, level_down |
| Decimator bench around the model, mismatched words | 0 | 0 | no analog corner | RTL | CI, decimator |
| Decimator reset test, unknown output bits, VALID low for the three partial words | 0 | 0 | no analog corner | RTL | CI, decimator_reset |
| Routed decimator, routing and DRC violations | 0 | 0 | | routed layout | CI, decimator_flow |
| Decimator setup and hold slack, slow and fast, 5% derate | at least 0 ns | 19.6 and 0.117 ns | slow and fast | routed layout | CI, decimator_flow |
| CHOP high: SNDR at -6 dBFS, trim code +15, power mean of 8 seeds | at least 70 dB | 72.9 dB | slow | model | CI, model |
| CHOP high: first integrator settling, 80 ns after a full-scale step | at most 0.1 % | 0.0431 % | slow | extracted blocks | CI, int1_settling |
| CHOP high: change of V1 over the last 20 ns of the hold phase after the reversal | at most 0.1 % | 0.00014 % | slow | extracted blocks | CI, int1_settling |
| CHOP high: untrimmed offset at VIN, worst of 10 samples | at most 0.25 mV | 0.181 mV | tt | extracted ota1, comparator and network | CI, chop_offset |
| CHOP high: quarter-scale DC error, state-corrected mean | at most 1 % | 0.056 % | tt | extracted blocks | CI, modulator |
| CHOP high: supply current while converting | at most 1.3 mA | 0.949 mA | tt | extracted blocks | CI, modulator |
| CHOP high: model against transistors, V1 one cycle ahead, rms and largest | at most 400 and 1500 uV | 85.7 and 186 uV | tt | model and extracted blocks | CI, modulator |
| CHOP high: model against transistors, V2 one cycle ahead, rms and largest | at most 200 and 1000 uV | 40.1 and 69.0 uV | tt | model and extracted blocks | CI, modulator |
| CHOP high: first OTA input noise, flicker moved out of band removed, .noise estimate | stretch 25 uV | 1.94 uV | slow | extracted ota1 | CI, ota1_noise |
| PD high: VDD pin current, 10 us after PD rises, 125 C, 3.0 and 3.6 V | at most 1 uA | 0.466 uA | slow and slow_cold, 3.6 V | extracted blocks | CI, power_down |
| PD high: IBIAS pin voltage | at most 0.1 V | 0.2 mV | slow, 3.0 V | extracted blocks | CI, power_down |
| PD high: largest node excursion beyond the rails | at most 100 mV | 72.7 mV | fast 3.6 V | extracted blocks | CI, power_down |
| PD high: DOUT | at most 0.3 V | under 1 uV | every run | extracted blocks | CI, power_down |
| Wake-up from PD falling to the start-up condition | at most 20 us | 0.494 us | slow | extracted blocks | CI, wake_up |
| ota1, ota2, comparator and first integrator network areas | reported | 16,615, 9,483, 1,633 and 56,153 um² | | layout | CI, the block configurations |

The power-down bench starts from a supply ramp with no operating point, as
the start-up bench does, and PD rises at 1.65 us, two cycles after the
start-up condition holds. In the run at 3d80061, the same circuits with the
bench still starting from an operating point, the fault
ota2_bias_on_in_power_down could not be judged: with its patch applied the
operating point failed at ff, 3.6 V and 125 C (design notes, run at
3d80061). In CI the fault read 2.64 to 4.97 mA at all eight points.

The model's other figures at tt in the same run: a1 0.3706, b1 0.3706,
g 0.00241, a2 0.3996, b2 0.2999, ota1 gain 74.1 dB, ota2 gain 67.9 dB,
settling time constants 5.56 ns and 7.31 ns, summing-node parasitic of the
first integrator 0.66 pF (0.16 of its charge share) from the AC admittance
of ota1's input and the extracted network at the corner, no slewing step,
trim 245 uV a code with CHOP low and 2.8 uV a code left outside the chopper
with CHOP high. The model's ota1 noise comes from .noise on ota1 alone, so
it does not carry the thermal noise of the input chopper's on-resistance,
which is under a quarter of ota1's white noise. SNDR by corner (power mean
of 8 seeds, worst seed in brackets): 73.02 dB (72.34) at tt, 72.57 (72.08)
at slow, 73.01 (72.51) at fast and 73.29 (72.13) at slow_cold; with CHOP
high 73.38, 72.94, 73.45 and 73.27. With the comparator offset at ±40 mV,
the largest the mismatch row allows, the model read 72.52 dB at slow and at
least 72.97 dB elsewhere. A
CHOP toggle at a seeded cycle left the state-corrected mean within 1% at
once (0 cycles) at every corner (CI, model). `make model CORNER=tt` runs the
same bench at one corner and prints these figures.

Along the quarter-scale modulator run at each corner (CI, modulator), the
model's one-step errors were, as V1 rms and largest and V2 rms and largest:
74, 173, 40 and 65 uV at tt; 102, 274, 28 and 68 uV at slow; 72, 159, 37
and 63 uV at fast; 73, 173, 39 and 59 uV at slow_cold. The replay takes
each cycle's input from the input sources, the input that the model's fit
uses (design notes, first integrator's network). The limits of 400, 1500,
200 and 1000 uV fail on the model with tau1 x4, a2 halved or ota2 gain at
30 dB replayed over the recorded tt run (tests/test_model.py; the design
notes, trajectory rows, give the figures).

Each configuration caught its planted faults in the same run: in
signoff/ragsum.toml, cmfb_sense_swapped (ota1_gain_zero, -3.1 dB),
cs2_halved (sndr, 67.6 dB), decimator_no_saturation (4 mismatched words),
chopper_out_of_step (int1_settling_chop, 405%) and
ota2_bias_on_in_power_down (power_down_current, 2.64 to 4.97 mA); in
signoff/ota1.toml, cascode_gate_open (LVS mismatch). The drawn blocks passed
DRC (the kit's KLayout deck) and LVS in their own configurations, and the
project's own LU.b and wide-metal script reads zero on every rule for each
of them.

The untrimmed sigma of 3.69 mV is that of these 20 draws; the trim range of
±10.3 mV at tt covers 2.8 times it. One sample read +9.49 mV and took code
-15 of -16 to +15; the other 19 have 3.0 mV rms, and the run at 84edbd7,
before the network's switches changed and with it every later device's
draw, had 2.68 mV (design notes, run at 3d80061).

offset_temperature chooses its code from DC operating points of ota1 alone
in unity feedback, taking all 32 codes at 27 C and keeping the one with the
smallest offset at VIN, and then holds that code at -40 C and 125 C. The
production search in benches/trim.py estimates the offset from the
bitstream of a first-order switched-capacitor loop, corrected by the
integrator's end states, and measures only the few codes around a predicted
crossing. Its estimate also carries the switches' charge injection, and the
two benches draw different mismatch for the devices after ota1 in their
netlists, so they can choose different codes for the same seed. With CHOP
high the trim has no effect, so the chopped offset is untrimmed.

Recorded make targets, outside CI:

| Target | Result |
|---|---|
| make sim CORNER=tt, at e5ad1e2 with ota1 extracted | 1024 decisions of the -6 dBFS sine, V1 up to 0.907 V; the model's one-step errors along it 98 uV rms and 240 uV largest on V1, 47 and 107 uV on V2, with the input then taken from the sampling plates; the record is too short for the SNDR (at least 1667 decisions) |
| make mode_change, at e5ad1e2 with ota1 extracted | CHOP toggled at cycle 62 at tt: the state-corrected mean within 1% again after 0 cycles; one-step errors on V1 64 uV rms and 307 uV largest; 24.5 minutes |
| make chop_temperature, at e5ad1e2 with ota1 extracted | chopped offset over 10 samples, worst 0.264 mV at -40 C (sample 3, 1 of 10 above 0.25 mV) and 0.283 mV at 125 C (sample 6, 1 of 10 above) |
| make pd_pulse, at 3f07e53 with the four blocks extracted | PD high for 5 us during conversion at tt: the start-up condition 0.394 us after PD falls, against the 20 us of the wake-up row; the state-corrected mean of the last 32 cycles 0.0035% of full scale from the input; 13.9 minutes |
| make slow_ramp, at 07c1712 with ota1, ota2 and the comparator extracted and the first integrator's network schematic | VDD, the references and the inputs rising over 100 us at slow_cold: the start-up condition already met at the end of the ramp (0 us); the state-corrected mean of the last 32 cycles 0.0011% of full scale from the input; 47.2 minutes on a loaded machine |

The comparator and clock generator figures below come from single design
runs outside CI (`signoff sim`, schematic comparator before it was drawn;
the clock generator's from `signoff run signoff/clock_gen.toml` at 5645fd3,
extracted).

| Block | Figure | Value | Corner |
|---|---|---|---|
| comparator | decision time for ±1 mV, clock edge to 90% of the output | 1.76 ns (2.79 ns extracted) | tt |
| comparator | kickback at the inputs through 1 kohm | 6.0 mV (3.6 mV extracted) | tt |
| clock_gen | non-overlap between the phases | 5.78 ns | tt |
| clock_gen | lead of each early phase | 4.18 ns | tt |
| clock_gen | skew between a phase and its complement | 0.111 ns | tt |
| clock_gen | chopper phases leaving the rail after the fall of P2E | 2.37 ns | tt |
| clock_gen | break before make between the input chopper states, and the output chopper states | 1.38 ns, 2.67 ns | tt |
| clock_gen | output chopper opening after the input chopper closes | 1.60 ns (1.09 at fast) | tt |
| clock_gen | VDD current with CHOP low, and the rise with CHOP high | 88.6 uA, 13.4 uA more | tt |

The clock generator draws 88.6 uA against the 75 uA that the plan gives it
with the switches; the whole modulator stays at 0.938 mA against 1.3 mA
(CI, modulator).

Crossings of the supply, temperature and passives ranges were run once
outside CI on the schematic (design notes, crossing runs).

## Modes

With CHOP high, the first OTA is chopped at half the clock rate by switches
at its inputs and outputs inside the first integrator, with the integrating
capacitors outside the chopper. Its flicker noise and offset move to
2.5 MHz, out of the band. The chopper changes state at the end of each
integration phase, its output switches a few nanoseconds after its input
ones, and the reversal of the OTA's outputs settles in the hold phase that
follows. The trim current enters the OTA inside the chopper, so the trim
acts with CHOP low only. CHOP low is the default mode, in which the chopper
rests straight. The input chopper and the switches that join the sampling
and DAC capacitors to the summing nodes are NMOS alone at the kit's
shortest length, because the charge they leave on the summing nodes lies
outside the chopper and the kit's length mismatch moves it with their
width.

With PD high the macro is powered down. The bias block clamps its gate line
to VSS and holds the reference current of each OTA and of the trim DAC at
VDD, and each OTA holds its own bias lines at the rails from its PD pin,
so neither OTA nor the trim DAC carries current. The clock is stopped
at its first gate with phase 2 held, where the comparator rests in reset,
and DOUT is held low. CLK may keep running. The source that feeds IBIAS must
be switched off with PD, because the clamp sinks whatever it delivers. The
nodes that power-down would leave floating between two devices that are
both off are held at a rail. PD low is the default mode.

## Pins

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

## Bench run times

Times of single runs in the CI run at f46d0c0, one ngspice thread each,
with the other runs sharing the eight cores, from the first to the last
file of each run folder.

| Bench | Kind | Run time |
|---|---|---|
| ota1_noise, bias, trim_dac, decimator_reset, int1_network_gain | .noise, AC, DC sweeps, Icarus | under 4 s each |
| ota1_gain, ota2_stability, ota1_stability | DC, AC | 8 s, 14 s and 49 s on average (up to 91 s) |
| decimator | Verilator | 11 s |
| level_down, trim_step, offset_temperature | transient, DC | 16 s, 19 s, 19 s a sample |
| comparator_offset | 91 single-decision transients | 27 s a sample |
| chop_offset | one session, 14 cycles with CHOP high | 67 s a sample |
| power_down | transient from the supply ramp, 8 cycles and 12 us with PD high | 91 s a run on average, at most 100 |
| decimator_flow | ORFS flow, 3 threads, and final timing | 2.2 min |
| int1_settling | transient, 8.5 cycles with a 600 ns phase 2, CHOP low and high | 3.0 min on average, 3.1 at tt |
| model | block runs, fit and 8 seeds of 2^16 model cycles in both modes | 3.8 min on average, at most 4.0 |
| trim | one session, 14 cycles a code, 4 or 5 codes and the repeat | 5.0 min a sample on average, at most 5.5 |
| startup | transient from the VDD ramp, 80 cycles | 6.7 min on average |
| wake_up | transient from an operating point in power-down, 41 cycles | 6.7 min on average |
| modulator | transient, 273 cycles, then the model fit and the replay; at tt the chopped run beside it | 27.6 min on average, at most 29.1 |

With the four blocks extracted a run of the whole modulator takes about 13%
longer than with their schematics, and no block alone moves it by more than
the 3% spread between runs (wake-up bench at tt, six runs side by side;
design notes, what each extracted block adds).

The clock_gen bench, new in signoff/ragsum.toml with the drawn clock
generator, took 4.4 minutes a corner on the extracted block in a design run
at 5645fd3 (the four corners side by side), about 18 core-minutes a run.
int1_settling at tt took 222 s with the clock generator extracted and
207 s with its schematic, in single design runs on a shared machine.

The whole CI run took 62.8 minutes on 8 cores, 20.5 times int1_settling at
tt in the same run (184 s), over the bound of 20 times, so ci_time stands
in signoff/pending: the spec stage of signoff/ragsum.toml took 47.4
minutes, about 380 core-minutes, and its faults 12.6 minutes, in which the
runs took up to twice their time in the spec stage. The run at 3d80061,
with the same circuits, took 68.3 minutes, where int1_settling at tt took
226 s: 18.1 times. The run at 84edbd7 took 67.1 minutes (21.6 times), and
the one at e5ad1e2, before power-down and the three newly drawn blocks,
56.3 minutes, 15.3 times int1_settling at tt (220 s). Earlier fresh-clone
runs: 58.2, 65.1 and 56.5 minutes at 90c5a7d, a21b5af and 1731993, before
the chopper; 88.6 minutes at e2be560 on a machine loaded by other work.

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
| make layout | draws ota1, ota2, the comparator, the networks of both integrators, the DAC logic, the output buffer, the level shifter, the bias block, the trim DAC and the clock generator into build/NAME.gds, checks LU.b and wide-metal spacing, extracts them, merges their parallel fingers and checks that each schematic transistor is one device of the merged netlist |
| make picture | the layout plots doc/NAME_layout.png |
| make decimator | the decimator's self-checking Verilator bench and its Icarus reset test |
| make decimator_flow | the decimator through the stock ORFS flow, then slow and fast timing with a 5% derate |
| make datasheet | doc/datasheet from the last reports in build/signoff |
| make test | tests of the measurements and scripts |
| make signoff | `signoff run signoff/ragsum.toml` |

benches/sim.toml holds the long sine run, and signoff/comparator.toml the
comparator's design bench. benches/crossings.toml adds the crossings of the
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
signoff/comparator.toml its decision time for ±1 mV,
signoff/int1_network.toml the ratio of Cs1 to Cd1,
signoff/int2_network.toml the ratios of Cs2 and Cd2 to Ci2,
signoff/dac_logic.toml the skew between each DAC drive and its complement,
signoff/out_buffer.toml the delay from D to DOUT into 2 pF,
signoff/level_down.toml the level shifter's delay from its own input,
signoff/bias.toml the compliance of ota1's bias current,
signoff/trim_dac.toml the trim DAC's monotonicity and
signoff/clock_gen.toml the non-overlap of the clock phases and the lead of
the early phases.
Only a last line of SIGNOFF PASS is signed off.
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
| layout | Magic scripts of ota1, ota2, the comparator, the networks of both integrators, the DAC logic, the output buffer, the level shifter, the bias block, the trim DAC and the clock generator with their shared drawing procedures, the LU.b and wide-metal rule script, the finger merge with its device check and the picture script |
| model | real-number model of the modulator and its Verilator testbench |
| rtl | sinc3 decimator, its testbenches and reference page |
| flow | ORFS configuration, constraints and final timing of the decimator |
| ragsum | bitstream reading, state-corrected mean, spectrum and SNDR, offset estimate, trim search, comparator threshold, model fit, start-up and wake-up times, raw files and node excursions, flow reports, ngspice session |
| tests | tests of the measurements and scripts, their cases, and the planted faults |
| signoff | configurations, locked limits and the pending list |
| doc | design review, design notes, the layout plots and the datasheet with its generator |

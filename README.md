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
       trim_ref, clock_gen (CLK gated), out_buffer (DOUT low)
 bias, VREFP, VREFN -> trim_ref (a replica of ota1's input pair across 2/27 of the reference) -> trim_dac's unit
```

## Results

Every figure below comes from the whole `bash .ci/run` in a fresh clone at
commit 5c09744 with an empty HOME (run "CI"), which ran `signoff run` on the
thirteen configurations in signoff/, the block configurations beside the
macro's, on 8 cores. The run took 112.1 minutes, where int1_settling at tt
took 236 s, 28.5 times it (ci_time in signoff/pending; the spec stage 107
minutes, the faults 2.7). The twelve block configurations ended SIGNOFF
PASS. signoff/ragsum.toml met 74 of its 76 rows; it missed
power_down_wake_excursion and offset_chopped_hot, both in signoff/pending.
Every planted fault was caught (cs2_halved by int2_network_gain,
chopper_out_of_step by int1_chopper_in_step at -0.9998 to -0.9987,
ota2_bias_on_in_power_down by bias_power_down_current at 451 to 804 uA at
all six points, cmfb_sense_swapped by ota1_gain_zero,
decimator_no_saturation by the decimator bench, and cascode_gate_open by
LVS in signoff/ota1.toml). Every leaf of the modulator is drawn,
and in every bench each leaf is its extracted layout (Magic, capacitance
only, parallel fingers merged). Only the estimated wire loads of int1, int2
and the top level between the leaves are schematic. The model rows come
from the real-number model fitted at each corner from that corner's block
runs. The worst of the four corners (tt, slow, fast, slow_cold) is given
where a row runs at every corner. doc/datasheet/datasheet.md lists every row
of the same run. Rows marked CHOP high run with the chopper of the first
OTA running, and the power-down rows with PD high; every other row runs with
CHOP and PD low, the default mode. In the Netlist column, extracted blocks
means every leaf extracted.

| Figure | Limit | Value | Corner | Netlist | Run |
|---|---|---|---|---|---|
| SNDR at -6 dBFS in 39 kHz, power mean of 8 noise seeds of 2^16 cycles | at least 70 dB | 72.86 dB | slow | model | CI, model |
| SNDR at -6 dBFS, stretch | at least 73 dB | 72.86 dB, missed | slow | model | CI, model |
| SNDR at -6 dBFS, worst of the 8 seeds | reported | 72.1 dB | tt | model | CI, model |
| SNDR at -6 dBFS, comparator offset 40 mV, the largest of the mismatch row | reported | 72.6 dB | slow | model | CI, model |
| Model against transistors, state-corrected mean, quarter-scale DC, 256 cycles | at most 0.3 % | 0.0155 % | slow | model and extracted blocks | CI, modulator |
| Model against transistors along that run, V1 one cycle ahead, rms | at most 400 uV | 111 uV | slow | model and extracted blocks | CI, modulator |
| Model against transistors along that run, V1 one cycle ahead, largest | at most 1500 uV | 184 uV | slow | model and extracted blocks | CI, modulator |
| Model against transistors along that run, V2 one cycle ahead, rms | at most 200 uV | 63.5 uV | slow | model and extracted blocks | CI, modulator |
| Model against transistors along that run, V2 one cycle ahead, largest | at most 1000 uV | 122 uV | slow | model and extracted blocks | CI, modulator |
| Quarter-scale DC error, state-corrected mean | at most 1 % | 0.0228 % | tt | extracted blocks | CI, modulator |
| Quarter-scale DC error, every corner | at most 1 % | 0.0262 % | slow | extracted blocks | CI, modulator |
| Supply current while converting, the VDD pin alone | at most 1.3 mA | 1.009 mA | tt | extracted blocks | CI, modulator |
| Start-up from 90% of the VDD ramp, with the conversion checked | at most 20 us | 0.245 us | tt | extracted blocks | CI, startup |
| First OTA input noise, 100 Hz to 39 kHz, .noise estimate | at most 40 uV | 11.1 uV | slow | extracted ota1 with its input chopper's switches | CI, ota1_noise |
| First OTA DC gain at 0 V output | at least 60 dB | 72.4 dB | slow | extracted ota1 | CI, ota1_gain |
| First OTA DC gain at ±0.8 V output | at least 60 dB | 68.3 dB | slow | extracted ota1 | CI, ota1_gain |
| First integrator settling, 80 ns after a full-scale step | at most 0.1 % | 0.0499 % | slow | extracted blocks | CI, int1_settling |
| ota1 phase margin, differential and common mode, integration phase | at least 55 deg | 82.0 and 69.9 deg | slow_cold, fast | extracted ota1 | CI, ota1_stability |
| ota1 phase margin, differential and common mode, hold phase | at least 55 deg | 71.7 and 70.4 deg | slow_cold, fast | extracted ota1 | CI, ota1_stability |
| ota2 phase margin, differential and common mode, integration phase | at least 55 deg | 89.2 and 72.9 deg | fast | extracted ota2 | CI, ota2_stability |
| ota2 phase margin, differential and common mode, hold phase | at least 55 deg | 91.4 and 80.5 deg | fast, slow_cold | extracted ota2 | CI, ota2_stability |
| Converter gain, Cs1 against Cd1 of the extracted network, larger side | at most 0.1 % | 0.039 % | fast | extracted network | CI, int1_network_gain |
| First network's choppers in step, gain from the summing nodes to ota1's inputs times gain from ota1's outputs to the outputs, smaller chopper state | at least 0.9 | 0.9987 | slow | extracted network | CI, int1_chopper |
| Second network, a2 and b2 against 0.40 and 0.30, larger deviation | at most 1 % | 0.223 % | fast | extracted second network | CI, int2_network_gain |
| Resonator coefficient g, V2 stepped with D held | 0.0015 to 0.0025 | 0.00215 to 0.00220 | every corner | extracted blocks | CI, model (g_bench) |
| Non-overlap of P1 and P2, and lead of each early phase | at least 2 ns and 1 ns | 3.86 and 2.78 ns | fast | extracted clock_gen | CI, clock_gen |
| DAC drive skew, DP and DN against their complements | at most 1 ns | 0.058 ns | fast | extracted dac_logic | CI, dac_logic |
| DOUT delay from D into 2 pF | at most 5 ns | 2.34 ns | slow | extracted out_buffer | CI, out_buffer |
| Largest trim step at VIN, every corner | at most 0.8 mV | 0.721 mV | slow_cold | extracted ota1, bias, trim_ref and trim DAC | CI, trim_step |
| Largest trim step at VIN, 10 mismatch samples | at most 0.8 mV | 0.740 mV | tt | extracted ota1, bias, trim_ref and trim DAC | CI, trim_step |
| The same at the slow corner | at most 0.8 mV | 0.730 mV (sigma 0.012 mV) | slow | extracted ota1, bias, trim_ref and trim DAC | CI, trim_step |
| Trim range at VIN, code -16 to +15 | about ±12 mV | ±10.9 to ±11.2 mV | every corner | extracted ota1, bias, trim_ref and trim DAC | CI, trim_step |
| Offset after trim, worst of 20 samples | at most 0.5 mV | 0.326 mV | tt | extracted blocks | CI, trim |
| Offset before trim, sigma of 20 samples | reported | 3.10 mV | tt | extracted blocks | CI, trim |
| Same code run twice, change of estimate | at most 1 uV | 0 uV | tt | extracted blocks | CI, trim |
| Offset with the code nearest zero at 27 C, worst of 20 samples, -40 C | reported, stretch 0.5 mV | 0.691 mV, missed | tt | extracted ota1, bias, trim_ref and trim DAC | CI, offset_temperature |
| The same at 27 C | reported, stretch 0.5 mV | 0.332 mV | tt | extracted ota1, bias, trim_ref and trim DAC | CI, offset_temperature |
| The same at 125 C | reported, stretch 0.5 mV | 0.958 mV, missed | tt | extracted ota1, bias, trim_ref and trim DAC | CI, offset_temperature |
| CMFB tail sink headroom at ±1.0 V output | at least 0 mV | 217 mV | slow_cold | extracted ota1 | CI, ota1_gain |
| First OTA gain at ±0.8 V, 10 mismatch samples | at least 60 dB | 72.3 dB | tt | extracted ota1 | CI, ota1_gain |
| Comparator offset, worst of 10 mismatch samples | at most 40 mV | 14.5 mV | tt | extracted comparator | CI, comparator_offset |
| Comparator offset, sigma of 10 samples | reported | 8.53 mV | tt | extracted comparator | CI, comparator_offset |
| Comparator decision for ±1 mV, clock edge to 90% of the output | at most 95 ns | 4.54 ns | slow | extracted comparator | CI, signoff/comparator.toml |
| Trim DAC monotonic, every corner and 10 mismatch samples | yes | yes | every corner | extracted trim DAC | CI, trim_dac |
| Trim DAC output current from 0.3 V to VDD - 1.0 V, change | at most 1 % | 0.079 % | fast | extracted trim DAC | CI, trim_dac |
| Bias current from VDD - 0.6 V to 0.5 V, change | at most 2 % | 1.38 % | fast | extracted bias block | CI, bias |
| Level shifter delay, IN at VDD/2 to OUT at DVDD/2 | at most 10 ns | 1.28 ns | slow | extracted level shifter | CI, level_down |
| Level shifter margin, OUT settled to the decimator's clock edge | at least 60 ns | 75.6 ns | slow | extracted level shifter | CI, level_down |
| Level shifter OUT high and low, share of DVDD | at least 90 %, at most 10 % | 100 %, 0.00008 % | every corner, slow | extracted level shifter | CI, level_down |
| Level shifter static VDD current | at most 1000 pA | 33 pA | slow | extracted level shifter | CI, level_down |
| Decimator bench around the model, mismatched words | 0 | 0 | no analog corner | RTL | CI, decimator |
| Decimator reset test, unknown output bits, VALID low for the three partial words | 0 | 0 | no analog corner | RTL | CI, decimator_reset |
| Routed decimator, routing and DRC violations | 0 | 0 | | routed layout | CI, decimator_flow |
| Decimator setup and hold slack, slow and fast, 5% derate | at least 0 ns | 19.6 and 0.117 ns | slow and fast | routed layout | CI, decimator_flow |
| CHOP high: SNDR at -6 dBFS, trim code +15, power mean of 8 seeds | at least 70 dB | 73.10 dB | tt | model | CI, model |
| CHOP high: first integrator settling, 80 ns after a full-scale step | at most 0.1 % | 0.0462 % | slow | extracted blocks | CI, int1_settling |
| CHOP high: change of V1 over the last 20 ns of the hold phase after the reversal | at most 0.1 % | 0.00081 % | slow | extracted blocks | CI, int1_settling |
| CHOP high: untrimmed offset at VIN, worst of 10 samples | at most 0.25 mV | 0.201 mV (signed sigma 0.085 mV), the larger of two chopper starts | tt | extracted blocks | CI, chop_offset |
| CHOP high: the same at 3.6 V and 125 C | at most 0.25 mV | 0.252 mV (signed sigma 0.106 mV), unmet (signoff/pending) | tt | extracted blocks | CI, chop_offset_supply |
| CHOP high: the same at 3.0 V and -40 C | at most 0.25 mV | 0.111 mV (signed sigma 0.044 mV) | tt | extracted blocks | CI, chop_offset_supply |
| CHOP high: charge left on Ci1 by a change to straight and to crossed, as V1 | reported | -376 to -8 uV and +5.1 to +48 uV over the corners, -166 and +24 uV at tt; at rest +35 uV at most | every corner | extracted blocks | CI, int1_settling |
| CHOP high: quarter-scale DC error, state-corrected mean | at most 1 % | 0.0075 % | tt | extracted blocks | CI, modulator |
| CHOP high: supply current while converting | at most 1.3 mA | 1.021 mA | tt | extracted blocks | CI, modulator |
| CHOP high: model against transistors, V1 one cycle ahead, rms and largest | at most 400 and 1500 uV | 36.5 and 72.2 uV | tt | model and extracted blocks | CI, modulator |
| CHOP high: model against transistors, V2 one cycle ahead, rms and largest | at most 200 and 1000 uV | 35.8 and 66.1 uV | tt | model and extracted blocks | CI, modulator |
| CHOP high: first OTA input noise, flicker moved out of band removed, .noise estimate | stretch 25 uV | 2.31 uV | slow | extracted ota1 with its input chopper's switches | CI, ota1_noise |
| PD high: VDD pin current, 10 us after PD rises, 125 C, 3.0 and 3.6 V | at most 1 uA | 0.098 uA | fast, 3.6 V | extracted blocks | CI, power_down |
| PD high: VDD current of the bias block, both OTAs, trim_ref and the trim DAC, IBIAS source off, 125 C | at most 1 uA | 0.038 uA | fast, 3.6 V | extracted blocks | CI, bias_power_down |
| PD high: IBIAS pin voltage | at most 0.1 V | 7.9 uV | slow, 3.0 V | extracted blocks | CI, power_down |
| PD high: largest node excursion beyond the rails | at most 100 mV | 55.2 mV | fast 3.6 V | extracted blocks | CI, power_down |
| PD high: change of the VDD current between two windows, 11.7 to 12.7 and 12.7 to 13.7 us | at most 10 % | 2.01 % | slow, 3.6 V | extracted blocks | CI, power_down |
| Largest node excursion beyond the rails in the first microsecond after PD falls | at most 100 mV | 707 mV, unmet (signoff/pending) | fast, 3.6 V | extracted blocks | CI, power_down |
| PD high: DOUT | at most 0.3 V | under 1 uV | every run | extracted blocks | CI, power_down |
| Wake-up from PD falling to the start-up condition | at most 20 us | 0.494 us | tt | extracted blocks | CI, wake_up |
| ota1, ota2, comparator and first integrator network areas | reported | ota1 18,054, ota2 10,134, comparator 1,633, first network 56,153, second network 35,049, trim DAC 34,550, trim_ref 14,786, clock_gen 14,541, bias 5,185, dac_logic 1,419, out_buffer 513, level_down 478 um² | | layout | CI, the block configurations |

The power-down bench starts from a supply ramp with no operating point, as
the start-up bench does, and PD rises at 1.65 us, two cycles after the
start-up condition holds. PD falls again at 13.7 us, and the run goes on
for a microsecond awake. The power-down rows run at 125 C with the
processes of tt, slow and fast, where slow_cold is the slow corner.

The model's other figures at tt in the same run: a1 0.3706, b1 0.3706,
g 0.00217 from the resonator deck (the loop fit's own g read 0.00258),
a2 0.4001, b2 0.3001, ota1 gain 74.1 dB, ota2 gain 67.9 dB, settling time
constants 5.61 ns and 8.78 ns, summing-node parasitic of the first
integrator 0.70 pF (0.17 of its charge share) from the AC admittance of
ota1's input and the extracted network at the corner, no slewing step, and
3.7 uV a code of trim left outside the chopper with CHOP high. ota1's noise
now comes from .noise on ota1 with its closed input-chopper switches in
series with its inputs. SNDR by corner (power mean of 8 seeds, worst seed
in brackets): 73.07 dB (72.54) at tt, 72.96 (72.50) at slow, 73.04 (72.62)
at fast and 73.36 (72.73) at slow_cold; with CHOP high 73.16, 73.22, 73.23
and 73.55. With the comparator offset at the largest that its mismatch row
allows, the model read 72.98 dB at slow and at least 73.05 dB elsewhere. A
CHOP toggle at a seeded cycle left the state-corrected mean within 1% at
once (0 cycles) at every corner (CI, model). `make model CORNER=tt` runs the
same bench at one corner and prints these figures.

Along the quarter-scale modulator run at each corner (CI, modulator), the
model's one-step errors were, as V1 rms and largest and V2 rms and largest:
35, 66, 37 and 65 uV at tt; 112, 185, 64 and 120 uV at slow; 33, 63, 38
and 68 uV at fast; 36, 61, 35 and 65 uV at slow_cold. The replay takes
each cycle's input from the input sources, the input that the model's fit
uses (design notes, first integrator's network). The limits of 400, 1500,
200 and 1000 uV fail on the model with tau1 x4, a2 halved or ota2 gain at
30 dB replayed over the recorded tt run (tests/test_model.py; the design
notes, trajectory rows, give the figures).

The drawn blocks passed DRC (the kit's KLayout deck) and LVS in their own
configurations, and the project's own LU.b and wide-metal script reads zero
on every rule for each of them.

The trim unit comes from trim_ref, a replica of ota1's input pair with 2/27
of the reference across its gates, so the step at VIN is a fixed fraction
of the reference at every corner and temperature (design notes, trim step
at the slow corner). The untrimmed sigma of 3.10 mV is that of the 20 draws
of the CI run; the trim range of about ±11 mV covers more than
three and a half times it.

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
| make chopped_gain, at 437eb14 with every leaf but clock_gen and the second network extracted | CHOP high at tt: signed error -0.0595% of full scale at +1/4 and +0.0424% at -1/4, a gain error of -0.20% and an offset of -86 uV at the input; the gain term is the resonator's (design notes, quarter-scale error with CHOP high) |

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
so neither OTA nor the trim DAC carries current. trim_ref holds its own
lines at the rails from its PD pin. The clock is stopped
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
| VREFP, VREFN | input | reference, 2.15 V and 1.15 V; about 3.6 uA DC flows from VREFP into VREFN through the trim unit's divider, in power-down too |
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

Times of single runs in the CI run at 5c09744, one ngspice thread each,
with the other runs sharing the eight cores, from the first to the last
file of each run folder, and the core-minutes that each bench takes in the
spec stage of signoff/ragsum.toml (its runs added up; the modulator's fit
thread and chopped run are inside its runs' time, not added).

| Bench | Kind | Run time | Core-minutes |
|---|---|---|---|
| ota1_noise, bias, trim_dac, decimator_reset, int1_network_gain, int2_network_gain, int1_chopper, bias_power_down, out_buffer | .noise, AC, DC sweeps, operating points, Icarus, short transients | under 10 s each | 2.2 together |
| ota1_gain, ota2_stability, ota1_stability | DC, AC | 23 s, 26 s and 194 s on average (up to 333 s) | 5.4, 1.7, 13.0 |
| decimator | Verilator | 17 s | 0.3 |
| level_down, trim_step, comparator_offset, offset_temperature | transient, DC | 27 s, 49 s, 40 s and 52 s a run | 1.8, 19.6, 6.6, 17.3 |
| dac_logic | transient, extracted drives and their loads | 49 s | 3.3 |
| clock_gen | transient of the extracted block, 8 cycles, 0.1 ns step limit | 89 s on average, at most 119 s | 5.9 |
| power_down | transient from the supply ramp, 12 us with PD high and 1 us awake, reltol 1e-3 with KLU | 2.5 min a point | 14.8 |
| chop_offset_supply | one session, 14 cycles with CHOP high, one start | 155 s a sample, at most 247 s | 51.5 |
| decimator_flow | ORFS flow, 3 threads, and final timing | 3.4 min | 3.4 |
| int1_settling | transient, 8.5 cycles with a 600 ns phase 2, CHOP low and high, 0.5 ns step limit | 4.1 min on average, 3.9 at tt | 33.0 |
| chop_offset | one session, both chopper starts | 4.8 min a sample, at most 5.4 | 48.2 |
| wake_up | transient from an operating point in power-down, 41 cycles, 2 ns step limit, reltol 1e-3 with KLU | 6.2 min on average | 24.8 |
| trim | one session, 11 cycles a code, 2 to 4 codes and the repeat, 2 ns step limit | 8.2 min a sample on average, at most 10.1 | 164.6 |
| model | block runs, the resonator deck, fit and 8 seeds of 2^16 model cycles in both modes | 15.7 min on average, at most 16.2 | 62.6 |
| startup | transient from the VDD ramp, 50 cycles, 2 ns step limit | 15.9 min on average | 63.7 |
| modulator | transient, 273 cycles, with the model fit beside it, then the replay; at tt the chopped transient beside it | 73.8 min on average, at most 79.3 (tt) | 295.3 |

The spec stage took 839 core-minutes (107 min) against 981 (125 min) at
fb38917, and the faults 2.7 minutes against 52, each now aimed at a row of
seconds. The modulator run at tt, with the chopped transient beside it,
is the longest run: for its 79 minutes the other benches share what the
four modulator runs leave of the machine, and the spec stage ends 28
minutes after it. A modulator cycle takes about 2,300 Newton iterations,
three quarters of the time in the evaluation of its 493 transistors
(design notes, CI time, the faults and the power-sequence decks).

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
| make layout | draws ota1, ota2, the comparator, the networks of both integrators, the DAC logic, the output buffer, the level shifter, the bias block, the trim DAC, the trim unit reference and the clock generator into build/NAME.gds, checks LU.b and wide-metal spacing, extracts them, merges their parallel fingers and checks that each schematic transistor is one device of the merged netlist |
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
signoff/trim_dac.toml the trim DAC's monotonicity,
signoff/trim_ref.toml the compliance of the trim unit's reference current and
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
| layout | Magic scripts of ota1, ota2, the comparator, the networks of both integrators, the DAC logic, the output buffer, the level shifter, the bias block, the trim DAC, the trim unit reference and the clock generator with their shared drawing procedures, the LU.b and wide-metal rule script, the finger merge with its device check and the picture script |
| model | real-number model of the modulator and its Verilator testbench |
| rtl | sinc3 decimator, its testbenches and reference page |
| flow | ORFS configuration, constraints and final timing of the decimator |
| ragsum | bitstream reading, state-corrected mean, spectrum and SNDR, offset estimate, trim search, comparator threshold, model fit, start-up and wake-up times, raw files and node excursions, flow reports, ngspice session |
| tests | tests of the measurements and scripts, their cases, and the planted faults |
| signoff | configurations, locked limits and the pending list |
| doc | design review, design notes, the layout plots and the datasheet with its generator |

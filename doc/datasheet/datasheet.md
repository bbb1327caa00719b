# Ragsum

Ragsum is a hard macro that digitises the inductor-current sense voltage of
3.3 V power-management chips. It is a fully differential second-order
switched-capacitor delta-sigma modulator on IHP SG13G2, built from sg13_hv
devices. The clock is 5 MHz and the oversampling ratio 64, which gives a
39 kHz band with a target of 70 dB SNDR. Full scale is ±1.0 V differential
against the 1.0 V between VREFP and VREFN. A 5-bit offset trim is set in
production. The bitstream DOUT passes through a level shifter into the 1.2 V
domain (DVDD), where a sinc3 decimator by 64 turns it into 19-bit words at
78.125 kHz.

The loop is a chain of two delaying integrators with a local resonator. The
first integrator's amplifier (ota1) is a folded-cascode OTA. Its
continuous-time common-mode feedback senses the outputs through
rppd-degenerated NMOS pairs, which stay linear over the 2 Vpp output swing
without loading the outputs. The second integrator uses the same topology at
lower current, and the comparator is a StrongARM latch followed by an SR
latch. The trim DAC steers (2c + 1) units of about 0.24 uA into the sinks of
ota1 for code c.

With CHOP high, ota1 is chopped at half the clock rate by switches at its
inputs and outputs, which moves its flicker noise and offset out of the
band. The chopper changes state at the end of each integration phase, and
the reversal of the OTA's outputs settles in the hold phase that follows.
The trim current enters ota1 inside the chopper, so the trim acts with CHOP
low only.

With PD high the macro is powered down. The bias block clamps its gate line
to VSS and holds every reference current of the OTAs and the trim DAC at
VDD, so both OTAs and the trim DAC carry no current. The clock is stopped at
its first gate with phase 2 held, where the comparator rests in reset, and
DOUT is held low. CLK may keep running. The integrating capacitors keep
their charge only as long as leakage allows, and the loop starts again from
whatever state they hold when PD falls. The source that feeds IBIAS must be
switched off with PD, because the clamp sinks whatever it delivers.

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| VINP, VINN | input | differential input, ±1.0 V full scale around VCM |
| VREFP, VREFN | input | reference, 2.15 V and 1.15 V |
| VCM | input | common mode, 1.65 V |
| IBIAS | input | bias current, 10 uA into the pin |
| CLK | input | 5 MHz clock, 0 to VDD |
| T0 to T4 | input | trim code, two's complement with T4 as the sign, 0 to VDD |
| CHOP | input | chopper of the first OTA, high to chop, 0 to VDD, sampled at the end of each phase 2 |
| PD | input | power-down, high to power down, 0 to VDD, low in normal operation |
| DOUT | output | bitstream, drives 2 pF |
| DVDD | supply | 1.08 to 1.32 V, level shifter output and decimator |
| CLK of the decimator | input | the 5 MHz clock at DVDD level |
| RST_N | input | decimator reset, active low, DVDD domain |
| DATA[18:0] | output | decimated word, two's complement, DVDD domain |
| VALID | output | high for one clock when DATA takes a new word |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 125 | C |
| Decimator supply DVDD | 1.08 | 1.2 | 1.32 | V |
| IBIAS, into the pin |  | 10 |  | uA |
| VREFP |  | 2.15 |  | V |
| VREFN |  | 1.15 |  | V |
| VCM |  | 1.65 |  | V |
| CLK frequency |  | 5 |  | MHz |
| Differential input | -1.0 |  | 1.0 | V |
| DOUT load |  |  | 2 | pF |

The signoff runs use the corners below. Rows that the specification gives at the typical corner alone, and the mismatch samples, run at tt.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors | DVDD (V) |
|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical | 1.2 |
| slow | ss | 3.0 | 125 | wcs | 1.08 |
| fast | ff | 3.6 | -40 | bcs | 1.32 |
| slow_cold | ss | 3.0 | -40 | wcs | 1.08 |

The testbenches feed VINP and VINN through 1 kΩ each, VREFP and VREFN through
200 Ω, VCM through 1 kΩ and CLK through 100 Ω with 2 ns edges. IBIAS comes
from a current source with 10 MΩ in parallel. In the benches that measure
the VDD pin (the modulator, start-up and power-down benches) that source
hangs from a supply of its own, as a bias block on the chip would, and it
is switched off with PD. The start-up figure holds VCM, the references,
IBIAS and the inputs at their full values while VDD ramps. CHOP and PD are
driven from sources like the trim pins. The power-down rows run at 125 C
with the process of each corner at 3.0 V and at 3.6 V.
DVDD supplies the output stage of the level shifter and the decimator.

## Performance

The figures are read from the last reports in /tmp/ci8/main/build/signoff, those of `signoff run signoff/ragsum.toml` (last line SIGNOFF PASS), `signoff run signoff/ota1.toml` (last line SIGNOFF PASS), `signoff run signoff/ota2.toml` (last line SIGNOFF PASS), `signoff run signoff/comparator.toml` (last line SIGNOFF PASS) and `signoff run signoff/int1_network.toml` (last line SIGNOFF PASS). This page and its plots were written by `make datasheet` (doc/datasheet.py) at commit f46d0c0 with uncommitted changes. The 34 committed files that the ragsum run read are unchanged in this tree.

Where a row runs at several corners or samples, the worst value is given with the number of values. The Run column gives the configuration (ragsum is signoff/ragsum.toml, ota1 is signoff/ota1.toml, ota2 is signoff/ota2.toml, comparator is signoff/comparator.toml, int1_network is signoff/int1_network.toml) and the bench.

A bench marked extracted simulated the blocks it names from their extracted layouts (Magic, capacitance only, parallel fingers merged by `make layout`) and every other block from its schematic with estimated wire loads, as the cell lists of its run folders show. The ragsum report marks these rows as met on the schematic, so both are given.

| Row | Limit | Value | Corner | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| Quarter-scale DC input, state-corrected bitstream mean over 256 cycles against the input, share of full scale, transistors | at most 1 % | 0.00469 % | tt | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, modulator |
| Quarter-scale DC input, state-corrected bitstream mean over 256 cycles against the input, share of full scale, transistors | at most 1 % | 0.00856 % | slow_cold (worst of 4) | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, modulator |
| Mean VDD current while converting, transistors | at most 1.3 mA | 0.938 mA | tt | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, modulator |
| From VDD at 90% to both integrator output common modes within 50 mV of VCM and the bitstream toggling, transistors | at most 20 us | 0.245 us | tt (worst of 4) | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, startup |
| SNDR at -6 dBFS in 39 kHz, model fitted to the corner's block simulations | at least 70 dB | 72.6 dB | slow (worst of 4) | model | met | ragsum, model |
| SNDR at -6 dBFS in 39 kHz, model, stretch | at least 73 dB (stretch) | 72.6 dB | slow (worst of 4) | model | missed (stretch) | ragsum, model |
| State-corrected bitstream mean, model against transistors, quarter-scale DC, 256 cycles, share of full scale | at most 0.3 % | 0.0197 % | fast (worst of 4) | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, modulator |
| First OTA input noise, 100 Hz to 39 kHz, .noise estimate | at most 40 uV | 11.0 uV | slow (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_noise |
| First OTA input noise, 100 Hz to 39 kHz, stretch | at most 25 uV (stretch) | 11.0 uV | slow (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met (stretch) | ragsum, ota1_noise |
| First OTA DC gain at zero differential output | at least 60 dB | 72.4 dB | slow (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_gain |
| First OTA DC gain at +0.8 V differential output | at least 60 dB | 68.3 dB | slow (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_gain |
| First OTA DC gain at -0.8 V differential output | at least 60 dB | 68.3 dB | slow (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_gain |
| First integrator, largest deviation from its final value from 80 ns after a full-scale step to the end of the phase, share of the step | at most 0.1 % | 0.0456 % | slow (worst of 4) | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, int1_settling |
| First OTA differential loop phase margin at the integration-phase feedback factor and load | at least 55 deg | 82.2 deg | slow_cold (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_stability |
| First OTA common-mode feedback loop phase margin at the integration-phase feedback factor and load | at least 55 deg | 69.9 deg | fast (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_stability |
| Second OTA differential loop phase margin at its integration-phase feedback factor and load | at least 55 deg | 89.3 deg | fast (worst of 4) | extracted ota2, other blocks schematic (report: schematic) | met | ragsum, ota2_stability |
| Second OTA common-mode feedback loop phase margin at its integration-phase feedback factor and load | at least 55 deg | 70.9 deg | fast (worst of 4) | extracted ota2, other blocks schematic (report: schematic) | met | ragsum, ota2_stability |
| Input offset magnitude after the production trim search, first-integrator DC bench, every one of 20 samples | at most 0.5 mV | 0.305 mV | tt sample 13 (worst of 20) | extracted comparator, int1_network, ota1, other blocks schematic (report: schematic) | met | ragsum, trim |
| Input offset before trim, sigma of 20 samples, reported | reported | 3.69 mV | tt, sigma of 20 samples | extracted comparator, int1_network, ota1, other blocks schematic (report: schematic) | reported | ragsum, trim |
| Largest input-referred offset change between adjacent trim codes, at the 27 C trim temperature of each process and supply corner | at most 0.8 mV | 0.681 mV | slow temp=27 (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, trim_step |
| Self-checking sinc3 bench around the model, mismatched outputs | at most 0 | 0 | no analog corner | RTL in Verilator, around the model | met | ragsum, decimator |
| Reset test in Icarus, output bits unknown after reset | at most 0 | 0 | no analog corner | RTL in Icarus | met | ragsum, decimator_reset |
| Routed decimator, routing and DRC violations | at most 0 | 0 | slow and fast of the 1.2 V library, 5% derate | routed layout, OpenROAD | met | ragsum, decimator_flow |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 19.6 ns | slow and fast of the 1.2 V library, 5% derate | routed layout, OpenROAD | met | ragsum, decimator_flow |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.117 ns | slow and fast of the 1.2 V library, 5% derate | routed layout, OpenROAD | met | ragsum, decimator_flow |
| First integrator network, Cs1 against Cd1 seen from the summing node, larger deviation of the two sides from one, extracted layout | at most 0.1 % | 0.0394 % | fast (worst of 4) | extracted int1_network (report: configured) | met | ragsum, int1_network_gain |
| First OTA differential loop phase margin at the hold-phase feedback factor and load | at least 55 deg | 72.1 deg | slow_cold (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_stability |
| First OTA common-mode feedback loop phase margin at the hold-phase feedback factor and load | at least 55 deg | 69.8 deg | fast (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_stability |
| Second OTA differential loop phase margin at the hold-phase feedback factor and load | at least 55 deg | 91.9 deg | fast (worst of 4) | extracted ota2, other blocks schematic (report: schematic) | met | ragsum, ota2_stability |
| Second OTA common-mode feedback loop phase margin at the hold-phase feedback factor and load | at least 55 deg | 77.5 deg | slow_cold (worst of 4) | extracted ota2, other blocks schematic (report: schematic) | met | ragsum, ota2_stability |
| Offset estimate of the chosen code run a second time, change from the first run | at most 1 uV | 0 uV | tt sample 1 (worst of 20) | extracted comparator, int1_network, ota1, other blocks schematic (report: schematic) | met | ragsum, trim |
| First OTA, lowest CMFB tail sink drain at +-1.0 V differential output less the sink's saturation voltage | at least 0 mV | 217 mV | slow_cold (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_gain |
| First OTA DC gain at +0.8 V differential output, with the output common mode that mismatch in the CMFB sense pairs leaves | at least 60 dB | 73.0 dB | tt sample 9 (worst of 10) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_gain |
| First OTA DC gain at -0.8 V differential output, with the output common mode that mismatch in the CMFB sense pairs leaves | at least 60 dB | 73.0 dB | tt sample 9 (worst of 10) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_gain |
| Largest input-referred offset change between adjacent trim codes with mismatch in the trim DAC units | at most 0.8 mV | 0.698 mV | tt sample 3 (worst of 10) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, trim_step |
| Comparator input offset magnitude, every one of 10 mismatch samples | at most 40 mV | 14.5 mV | tt sample 1 (worst of 10) | extracted comparator (report: configured) | met | ragsum, comparator_offset |
| Comparator input offset, sigma of 10 mismatch samples | reported | 8.53 mV | tt, sigma of 10 samples | extracted comparator (report: configured) | reported | ragsum, comparator_offset |
| Trim DAC differential current rises at every step from code -16 to +15 | at least 1 flag | 1 flag | tt (worst of 4) | schematic | met | ragsum, trim_dac |
| Trim DAC monotonic with mismatch in its unit fingers | at least 1 flag | 1 flag | tt sample 1 (worst of 10) | schematic | met | ragsum, trim_dac |
| Trim DAC current into OUTP from 0.3 V to VDD - 1.0 V, all 31 units on that side, change against its mean | at most 1 % | 0.0785 % | fast (worst of 4) | schematic | met | ragsum, trim_dac |
| Trim DAC current into OUTN from 0.3 V to VDD - 1.0 V, all 31 units on that side, change against its mean | at most 1 % | 0.0785 % | fast (worst of 4) | schematic | met | ragsum, trim_dac |
| First OTA bias current with its pin from VDD - 0.6 V down to 0.5 V, change against its mean | at most 2 % | 1.38 % | fast (worst of 4) | schematic | met | ragsum, bias |
| Level shifter, larger of the rise and fall delays from IN at VDD/2 to OUT at DVDD/2, IN driven by out_buffer into 2 pF | at most 10 ns | 1.23 ns | slow (worst of 4) | schematic | met | ragsum, level_down |
| Level shifter, time from OUT at DVDD/2 to the decimator flip-flop's clock edge, with D changing 20 ns after the modulator clock edge | at least 60 ns | 75.5 ns | slow (worst of 4) | schematic | met | ragsum, level_down |
| Level shifter, settled OUT high level, share of DVDD | at least 90 % | 100 % | tt (worst of 4) | schematic | met | ragsum, level_down |
| Level shifter, settled OUT low level, share of DVDD | at most 10 % | 0.0000803 % | slow (worst of 4) | schematic | met | ragsum, level_down |
| Level shifter, static VDD pin current with IN settled high and low, the larger | at most 1000 pA | 33.0 pA | slow (worst of 4) | schematic | met | ragsum, level_down |
| Model against transistors along the quarter-scale run, first integrator state one cycle ahead from the transistors' states, rms | at most 400 uV | 102 uV | slow (worst of 4) | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, modulator |
| Model against transistors along the quarter-scale run, first integrator state one cycle ahead from the transistors' states, largest | at most 1500 uV | 274 uV | slow (worst of 4) | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, modulator |
| Model against transistors along the quarter-scale run, second integrator state one cycle ahead from the transistors' states, rms | at most 200 uV | 39.6 uV | tt (worst of 4) | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, modulator |
| Model against transistors along the quarter-scale run, second integrator state one cycle ahead from the transistors' states, largest | at most 1000 uV | 68.4 uV | slow (worst of 4) | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, modulator |
| Input offset magnitude at -40 C with the code nearest zero at 27 C, ota1 with bias and trim DAC in unity feedback, 20 samples, reported | at most 0.5 mV (stretch) | 1.07 mV | tt sample 13 (worst of 20) | extracted ota1, other blocks schematic (report: schematic) | missed (stretch) | ragsum, offset_temperature |
| Input offset magnitude at 27 C with the code nearest zero, ota1 with bias and trim DAC in unity feedback, 20 samples, reported | at most 0.5 mV (stretch) | 0.342 mV | tt sample 16 (worst of 20) | extracted ota1, other blocks schematic (report: schematic) | met (stretch) | ragsum, offset_temperature |
| Input offset magnitude at 125 C with the code nearest zero at 27 C, ota1 with bias and trim DAC in unity feedback, 20 samples, reported | at most 0.5 mV (stretch) | 1.46 mV | tt sample 12 (worst of 20) | extracted ota1, other blocks schematic (report: schematic) | missed (stretch) | ragsum, offset_temperature |
| Offset at 27 C with the chosen code taken again after the -40 C and 125 C points, change from the first, 20 samples | at most 1 uV | 0 uV | tt sample 1 (worst of 20) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, offset_temperature |
| First integrator with the chopper running, largest deviation from its final value from 80 ns after a full-scale step to the end of the phase, share of the step | at most 0.1 % | 0.0431 % | slow chop=1 (worst of 4) | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, int1_settling |
| First integrator with the chopper running, change of V1 over the last 20 ns of the hold phase after the full-scale step and the reversal, share of the step | at most 0.1 % | 0.000135 % | slow chop=1 (worst of 4) | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, int1_settling |
| Input offset magnitude with the chopper running, trim code 0, first-integrator DC bench, every one of 10 samples | at most 0.25 mV | 0.181 mV | tt sample 6 (worst of 10) | extracted comparator, int1_network, ota1, other blocks schematic (report: schematic) | met | ragsum, chop_offset |
| Chopper running, quarter-scale DC input, state-corrected bitstream mean over 256 cycles against the input, share of full scale, transistors | at most 1 % | 0.0559 % | tt | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, modulator |
| Chopper running, mean VDD current while converting, transistors | at most 1.3 mA | 0.949 mA | tt | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, modulator |
| Chopper running, model against transistors along the quarter-scale run, first integrator state one cycle ahead, rms | at most 400 uV | 85.7 uV | tt | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, modulator |
| Chopper running, model against transistors along the quarter-scale run, first integrator state one cycle ahead, largest | at most 1500 uV | 186 uV | tt | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, modulator |
| Chopper running, model against transistors along the quarter-scale run, second integrator state one cycle ahead, rms | at most 200 uV | 40.1 uV | tt | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, modulator |
| Chopper running, model against transistors along the quarter-scale run, second integrator state one cycle ahead, largest | at most 1000 uV | 69.0 uV | tt | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, modulator |
| First OTA input noise, 100 Hz to 39 kHz, chopped at half the clock rate, estimate from .noise to 10 MHz folded at the odd chopping harmonics, against the stretch limit | at most 25 uV (stretch) | 1.94 uV | slow (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met (stretch) | ragsum, ota1_noise |
| Chopper running with trim code +15 inside it, SNDR at -6 dBFS in 39 kHz, model fitted to the corner's block simulations, power mean of 8 noise seeds | at least 70 dB | 72.9 dB | slow (worst of 4) | model | met | ragsum, model |
| VDD pin current with PD high, mean over 10 to 12 us after PD rises, transistors | at most 1 uA | 0.466 uA | slow temp=125 vdd=3.6 (worst of 8) | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, power_down |
| IBIAS pin voltage magnitude with PD high and the bias source off, largest over the power-down | at most 0.1 V | 0.000198 V | slow temp=125 vdd=3.0 (worst of 8) | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, power_down |
| Largest excursion of any node above VDD or below VSS with PD high, from 10 ns after PD rises | at most 100 mV | 72.7 mV | fast temp=125 vdd=3.6 (worst of 8) | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, power_down |
| DOUT with PD high, largest over the power-down | at most 0.3 V | 0.000000547 V | fast temp=125 vdd=3.6 (worst of 8) | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, power_down |
| From PD falling, after an operating point in power-down, to both integrator output common modes within 50 mV of VCM and the bitstream toggling, with the state-corrected mean of the last 32 cycles within 1% of the input, transistors | at most 20 us | 0.494 us | slow (worst of 4) | extracted comparator, int1_network, ota1, ota2, other blocks schematic (report: schematic) | met | ragsum, wake_up |
| First OTA DC gain at zero differential output, extracted layout | at least 60 dB | 72.4 dB | slow (worst of 4) | extracted ota1 | met | ota1, ota1_gain |
| Second OTA differential loop phase margin at its integration-phase feedback factor and load, extracted layout | at least 55 deg | 89.3 deg | fast (worst of 4) | extracted ota2 | met | ota2, ota2_stability |
| Comparator decision time from the rise of phase 1 to Q and QB settled, +-1 mV input, extracted layout | at most 95 ns | 4.54 ns | slow (worst of 4) | extracted comparator | met | comparator, comparator |
| First integrator network, Cs1 against Cd1 seen from the summing node, larger deviation of the two sides from one, extracted layout | at most 0.1 % | 0.0394 % | fast (worst of 4) | extracted int1_network | met | int1_network, int1_network_gain |

The SNDR rows of the model are the mean noise and distortion power of 8
records of 2^16 cycles with noise seeds 1 to 8, against the signal. The
model fits its noise to .noise runs of each OTA, because ngspice's devices
are silent in transient, so the SNDR is an estimate. The chopped SNDR runs
with trim code +15, which puts the largest offset that the trim DAC can add
inside the chopper. The trajectory rows replay the modulator's own
transistor run through the model one cycle at a time.

## Open items

These parts of the design are listed in signoff/pending and are not built or not met yet.

| Item | State |
|---|---|
| ci_time | the fresh-clone run at f46d0c0 took 62.8 min on 8 cores, where int1_settling at tt took 184 s: 20.5 times it, against 20. The run at 3d80061, the same circuits, took 68.3 min with int1_settling at 226 s: 18.1 times. The spec stage took 47.4 min for about 380 core-minutes, and the faults 12.6 min, where the runs took up to twice their time in the spec stage; best figure 15.3 times at e5ad1e2, before power-down and the drawn blocks |
| signoff_netlist_label | tool: signoff sim and the report mark a row "on the schematic" whenever any block of its bench is simulated from its schematic, also where the block the row is about is extracted (the run's cells.spice says "extracted by the project"); the datasheet takes each row's netlist level from the run folders instead |

## ota1 layout

The first OTA with its common-mode feedback and bias mirrors is drawn. signoff/ota1.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 38 devices and 10 ports match |
| Extraction | pass | 1182 fF and 0 resistors of wiring in build/signoff/ota1/netlists/ota1.spice |
| Area of ota1 | reported | 16,615 um² |

![ota1 layout](../ota1_layout.png)

The picture is doc/ota1_layout.png, written by `make picture` from the drawn layout.

## ota2 layout

The second OTA with its common-mode feedback and bias mirrors is drawn. signoff/ota2.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 38 devices and 8 ports match |
| Extraction | pass | 638.4 fF and 0 resistors of wiring in build/signoff/ota2/netlists/ota2.spice |
| Area of ota2 | reported | 9,483 um² |

![ota2 layout](../ota2_layout.png)

The picture is doc/ota2_layout.png, written by `make picture` from the drawn layout.

## comparator layout

The StrongARM comparator with its SR latch is drawn. signoff/comparator.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 27 devices and 7 ports match |
| Extraction | pass | 123.8 fF and 0 resistors of wiring in build/signoff/comparator/netlists/comparator.spice |
| Area of comparator | reported | 1,633 um² |

![comparator layout](../comparator_layout.png)

The picture is doc/comparator_layout.png, written by `make picture` from the drawn layout.

## int1_network layout

The first integrator's sampling, DAC and chopper switches with Cs1, Cd1 and Ci1 of both sides is drawn. signoff/int1_network.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 60 devices and 32 ports match |
| Extraction | pass | 1131 fF and 0 resistors of wiring in build/signoff/int1_network/netlists/int1_network.spice |
| Area of int1_network | reported | 56,153 um² |

![int1_network layout](../int1_network_layout.png)

The picture is doc/int1_network_layout.png, written by `make picture` from the drawn layout.

## Planted faults

Each fault is a deliberate slip planted in a copy of the project, which the run must catch.

| Fault | Run | Result | Report |
|---|---|---|---|
| decimator_no_saturation | ragsum | caught | caught by spec:decimator_bench: 4 (at most 0) at tt |
| cmfb_sense_swapped | ragsum | caught | caught by spec:ota1_gain_zero: -3.06415 dB (at least 60) at fast; 4 values from -3.0642 to -1.0515, 4 outside |
| ota2_bias_on_in_power_down | ragsum | caught | caught by spec:power_down_current: 4968.51 uA (at most 1) at fast temp=125 vdd=3.6; 8 values from 2644.2 to 4968.5, 8 outside |
| chopper_out_of_step | ragsum | caught | caught by spec:int1_settling_chop: 405.375 % (at most 0.1) at fast chop=1; 4 values from 101.57 to 405.38, 4 outside |
| cs2_halved | ragsum | caught | caught by spec:sndr: 67.5848 dB (at least 70) at tt; 4 values from 67.585 to 68.303, 4 outside |
| cascode_gate_open | ota1 | caught | the command exited with 2 and printed 'the layout does not match the schematic' |

## Plots

### Model output spectrum

![Model output spectrum](spectrum.png)

Output spectrum of the real-number model with a -6 dBFS sine at tt. Drawn from `/tmp/ci8/main/build/signoff/ragsum/spec/model/tt/spectrum.txt` of the ragsum run.

### SNDR against input level

![SNDR against input level](sndr_sweep.png)

SNDR in 39 kHz of the real-number model at tt. Drawn from `/tmp/ci8/main/build/signoff/ragsum/spec/model/tt/sndr_sweep.txt` of the ragsum run.

### ota1 noise density

![ota1 noise density](ota1_noise.png)

Input-referred noise density of ota1 from .noise, at tt and slow. From 100 Hz to 39 kHz it integrates to 8.7 uV at tt, 11.0 uV at slow. Drawn from `/tmp/ci8/main/build/signoff/ragsum/spec/ota1_noise/tt/noise_density.txt`, `/tmp/ci8/main/build/signoff/ragsum/spec/ota1_noise/slow/noise_density.txt` of the ragsum run.

### Phase margins

![Phase margins](phase_margins.png)

Phase margins of the differential and common-mode loops of ota1 and ota2 at every corner. The dashed line is the limit. Drawn from `/tmp/ci8/main/build/signoff/ragsum/spec/values.csv` of the ragsum run.

### Offset trim

![Offset trim](trim_offset.png)

Input offset before trim (signed, mean of codes 0 and -1) and after the production trim search (magnitude) for every mismatch sample. The dashed line is the limit. Drawn from `/tmp/ci8/main/build/signoff/ragsum/spec/trim/*/command.log`, `/tmp/ci8/main/build/signoff/ragsum/spec/values.csv` of the ragsum run.

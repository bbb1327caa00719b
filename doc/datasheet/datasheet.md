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
latch. The trim DAC steers (2c + 1) units of about 0.25 uA into the sinks of
ota1 for code c. The unit comes from trim_ref, a replica of ota1's input
pair with 2/27 of the reference across its gates, so it follows ota1's
transconductance and the step at the input is a fixed fraction of the
reference, about 0.71 mV at every corner.

With CHOP high, ota1 is chopped at half the clock rate by switches at its
inputs and outputs, which moves its flicker noise and offset out of the
band. The chopper changes state at the end of each integration phase, and
the reversal of the OTA's outputs settles in the hold phase that follows.
The trim current enters ota1 inside the chopper, so the trim acts with CHOP
low only. With CHOP high the transfer at tt has a gain error of -0.20% and
an offset of -86 uV at the input, from transistor runs at plus and minus a
quarter of full scale (make chopped_gain, design run at 437eb14 with the
first network of the fourth chopped-offset attempt). The gain error is the
resonator's, g times the mean of V2, which follows the input, and is the
same with CHOP low, where the trim takes out the offset.

With PD high the macro is powered down. The bias block clamps its gate line
to VSS and holds every reference current of the OTAs and the trim DAC at
VDD, so both OTAs, trim_ref and the trim DAC carry no current. The divider
of trim_ref still takes about 3.6 uA from VREFP into VREFN. The clock is stopped at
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
| VREFP, VREFN | input | reference, 2.15 V and 1.15 V, with about 3.6 uA DC from VREFP into VREFN |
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
| Differential input, where the SNDR row is shown (-6 dBFS) | -0.5 |  | 0.5 | V |
| DOUT load |  |  | 2 | pF |

Full scale is ±1.0 V differential around VCM, but the one-bit second-order loop overloads toward it, so the input range is given as the range where the SNDR row is shown. In the run that made this datasheet the model at tt reads 73.5 dB at -5 dBFS and 43.5 dB at 0 dBFS, which fails the 70 dB of the SNDR row (`build/signoff/ragsum/spec/model/tt/sndr_sweep.txt`, plotted under Plots).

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
with the process of the tt, slow and fast corners at 3.0 V and at 3.6 V.
DVDD supplies the output stage of the level shifter and the decimator.

## Performance

The figures are read from the last reports in build/signoff, those of `signoff run signoff/ragsum.toml` (last line SIGNOFF OPEN), `signoff run signoff/ota1.toml` (last line SIGNOFF PASS), `signoff run signoff/ota2.toml` (last line SIGNOFF PASS), `signoff run signoff/comparator.toml` (last line SIGNOFF PASS), `signoff run signoff/int1_network.toml` (last line SIGNOFF PASS), `signoff run signoff/int2_network.toml` (last line SIGNOFF PASS), `signoff run signoff/dac_logic.toml` (last line SIGNOFF PASS), `signoff run signoff/out_buffer.toml` (last line SIGNOFF PASS), `signoff run signoff/level_down.toml` (last line SIGNOFF PASS), `signoff run signoff/bias.toml` (last line SIGNOFF PASS), `signoff run signoff/trim_dac.toml` (last line SIGNOFF PASS), `signoff run signoff/trim_ref.toml` (last line SIGNOFF PASS) and `signoff run signoff/clock_gen.toml` (last line SIGNOFF PASS). This page and its plots were written by `make datasheet` (doc/datasheet.py) at commit bc4c5a7. The 41 committed files that the ragsum run read are unchanged in this tree.

Where a row runs at several corners or samples, the worst value is given with the number of values, or the lowest and the highest where the row has no limit. The Run column gives the configuration (ragsum is signoff/ragsum.toml, ota1 is signoff/ota1.toml, ota2 is signoff/ota2.toml, comparator is signoff/comparator.toml, int1_network is signoff/int1_network.toml, int2_network is signoff/int2_network.toml, dac_logic is signoff/dac_logic.toml, out_buffer is signoff/out_buffer.toml, level_down is signoff/level_down.toml, bias is signoff/bias.toml, trim_dac is signoff/trim_dac.toml, trim_ref is signoff/trim_ref.toml, clock_gen is signoff/clock_gen.toml) and the bench.

A bench marked extracted simulated the blocks it names from their extracted layouts (Magic, capacitance only, parallel fingers merged by `make layout`) and every other block from its schematic with estimated wire loads, as the cell lists of its run folders show. The ragsum report marks these rows as met on the schematic, so both are given.

| Row | Limit | Value | Corner | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| Quarter-scale DC input, state-corrected bitstream mean over 256 cycles against the input, share of full scale, transistors | at most 1 % | 0.0228 % | tt | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, modulator |
| Quarter-scale DC input, state-corrected bitstream mean over 256 cycles against the input, share of full scale, transistors | at most 1 % | 0.0262 % | slow (worst of 4) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, modulator |
| Mean VDD current while converting, transistors | at most 1.3 mA | 1.01 mA | tt | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, modulator |
| From VDD at 90% to both integrator output common modes within 50 mV of VCM and the bitstream toggling, transistors | at most 20 us | 0.245 us | tt (worst of 4) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, startup |
| SNDR at -6 dBFS in 39 kHz, model fitted to the corner's block simulations | at least 70 dB | 72.9 dB | slow (worst of 4) | model | met | ragsum, model |
| SNDR at -6 dBFS in 39 kHz, model, stretch | at least 73 dB (stretch) | 72.9 dB | slow (worst of 4) | model | missed (stretch) | ragsum, model |
| State-corrected bitstream mean, model against transistors, quarter-scale DC, 256 cycles, share of full scale | at most 0.3 % | 0.0155 % | slow (worst of 4) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, modulator |
| First OTA input noise, 100 Hz to 39 kHz, .noise estimate | at most 40 uV | 11.1 uV | slow (worst of 4) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, ota1_noise |
| First OTA input noise, 100 Hz to 39 kHz, stretch | at most 25 uV (stretch) | 11.1 uV | slow (worst of 4) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met (stretch) | ragsum, ota1_noise |
| First OTA DC gain at zero differential output | at least 60 dB | 72.3 dB | slow (worst of 4) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, ota1_gain |
| First OTA DC gain at +0.8 V differential output | at least 60 dB | 68.3 dB | slow (worst of 4) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, ota1_gain |
| First OTA DC gain at -0.8 V differential output | at least 60 dB | 68.3 dB | slow (worst of 4) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, ota1_gain |
| First integrator, largest deviation from its final value from 80 ns after a full-scale step to the end of the phase, share of the step | at most 0.1 % | 0.0499 % | slow (worst of 4) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, trim_dac, trim_ref (report: configured) | met | ragsum, int1_settling |
| First OTA differential loop phase margin at the integration-phase feedback factor and load | at least 55 deg | 82.0 deg | slow_cold (worst of 4) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, ota1_stability |
| First OTA common-mode feedback loop phase margin at the integration-phase feedback factor and load | at least 55 deg | 69.9 deg | fast (worst of 4) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, ota1_stability |
| Second OTA differential loop phase margin at its integration-phase feedback factor and load | at least 55 deg | 89.2 deg | fast (worst of 4) | extracted bias, ota2 (report: configured) | met | ragsum, ota2_stability |
| Second OTA common-mode feedback loop phase margin at its integration-phase feedback factor and load | at least 55 deg | 72.9 deg | fast (worst of 4) | extracted bias, ota2 (report: configured) | met | ragsum, ota2_stability |
| Input offset magnitude after the production trim search, first-integrator DC bench, every one of 20 samples | at most 0.5 mV | 0.326 mV | tt sample 6 (worst of 20) | extracted bias, clock_gen, comparator, dac_logic, int1_network, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, trim |
| Input offset before trim, sigma of 20 samples, reported | reported | 3.10 mV | tt, sigma of 20 samples | extracted bias, clock_gen, comparator, dac_logic, int1_network, ota1, trim_dac, trim_ref (report: configured) | reported | ragsum, trim |
| Largest input-referred offset change between adjacent trim codes, at every corner | at most 0.8 mV | 0.721 mV | slow_cold (worst of 4) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, trim_step |
| Self-checking sinc3 bench around the model, mismatched outputs | at most 0 | 0 | no analog corner | RTL in Verilator, around the model | met | ragsum, decimator |
| Reset test in Icarus, output bits unknown after reset | at most 0 | 0 | no analog corner | RTL in Icarus | met | ragsum, decimator_reset |
| Routed decimator, routing and DRC violations | at most 0 | 0 | slow and fast of the 1.2 V library, 5% derate | routed layout, OpenROAD | met | ragsum, decimator_flow |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 19.6 ns | slow and fast of the 1.2 V library, 5% derate | routed layout, OpenROAD | met | ragsum, decimator_flow |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.117 ns | slow and fast of the 1.2 V library, 5% derate | routed layout, OpenROAD | met | ragsum, decimator_flow |
| From PD falling, after an operating point in power-down, to both integrator output common modes within 50 mV of VCM and the bitstream toggling, with the state-corrected mean of the last 32 cycles within 1% of the input, transistors | at most 20 us | 0.494 us | tt (worst of 4) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, wake_up |
| VDD pin current with PD high, mean over 10 to 12 us after PD rises, transistors | at most 1 uA | 0.0982 uA | fast temp=125 vdd=3.6 (worst of 6) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, power_down |
| VDD pin current with PD high, change from the mean over 10 to 11 us after PD rises to the mean over 11 to 12 us, share of the first | at most 10 % | 2.01 % | slow temp=125 vdd=3.6 (worst of 6) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, power_down |
| IBIAS pin voltage magnitude with PD high and the bias source off, largest over the power-down | at most 0.1 V | 0.00000792 V | slow temp=125 vdd=3.0 (worst of 6) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, power_down |
| Largest excursion of any node above VDD or below VSS with PD high, from 10 ns after PD rises | at most 100 mV | 55.2 mV | fast temp=125 vdd=3.6 (worst of 6) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, power_down |
| Largest excursion of any node above VDD or below VSS over the first microsecond after PD falls, from a power-down of 12 us | at most 100 mV | 707 mV | fast temp=125 vdd=3.6 (worst of 6) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | open: unmet: 707 mV against 100 mV at fast, 3.6 V, 125 C, and 577 mV or more at all 6 points (tt, slow and fast at 3.0 and 3.6 V), in the fresh-clone run at 5c09744 (711 mV at 3e72575). In the first microsecond after PD falls the running clock kicks clock_gen's delay-chain nodes beyond the rails at its edges (z1 to 4.31 V at 3.6 V, z2 above VDD and y2 0.31 V below VSS): the kick comes mostly through the 3 um long-channel delay inverters' own gate capacitance (470 mV remain with their 4.7 fF of input-to-output wiring taken out in a what-if). ota2's pbc rises 0.39 V above VDD 0.13 us after its clamp lets go, held only by a weak diode and coupled to one output side alone (14 fF to outnf and 8.8 fF to OUTN against under 1 fF on the other side). Neither is mended yet; the row stands as added, no attempt recorded | ragsum, power_down |
| DOUT with PD high, largest over the power-down | at most 0.3 V | 0.000000488 V | fast temp=125 vdd=3.0 (worst of 6) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, power_down |
| VDD current of the bias block, both OTAs, the trim reference and the trim DAC with PD high and the IBIAS source off, transistors | at most 1 uA | 0.0382 uA | fast temp=125 vdd=3.6 (worst of 6) | extracted bias, ota1, ota2, trim_dac, trim_ref (report: configured) | met | ragsum, bias_power_down |
| Input offset magnitude with the chopper running, trim code 0, first-integrator DC bench, the larger of the two chopper starts where they differ by more than 0.05 mV, every one of 10 samples | at most 0.25 mV | 0.201 mV | tt sample 10 (worst of 10) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, chop_offset |
| Input offset with the chopper running, sigma of the signed values of 10 samples | reported | 0.0855 mV | tt, sigma of 10 samples | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, trim_dac, trim_ref (report: configured) | reported | ragsum, chop_offset |
| Input offset magnitude with the chopper running, trim code 0, first-integrator DC bench, 3.6 V and 125 C, every one of 10 samples | at most 0.25 mV | 0.252 mV | tt temp=125 vdd=3.6 sample 10 (worst of 10) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, trim_dac, trim_ref (report: configured) | open: unmet: 0.252 mV against 0.25 mV at tt, 3.6 V, 125 C (sample 10, signed sigma 0.106 mV), in the fresh-clone runs at fb38917 and 5c09744 (0.254 mV, sigma 0.104 mV, at b407e4b). trim_ref now stands before the switches in every deck, so every later device draws afresh; with trim_ref moved last in a design run the same samples read 0.121 mV (sigma 0.065 mV), so the new draw and not trim_ref gives the miss. A sigma of 0.065 to 0.104 mV puts 3.5 sigma at 0.23 to 0.36 mV. Best figure 0.120 mV at 3e72575; four recorded attempts on the chopper's switches and the network's layout did not reduce the sigma (design notes, chopped offset across supply and temperature) | ragsum, chop_offset_supply |
| Input offset with the chopper running, 3.6 V and 125 C, sigma of the signed values of 10 samples | reported | 0.106 mV | tt temp=125 vdd=3.6, sigma of 10 samples | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, trim_dac, trim_ref (report: configured) | reported | ragsum, chop_offset_supply |
| Input offset magnitude with the chopper running, trim code 0, first-integrator DC bench, 3.0 V and -40 C, every one of 10 samples | at most 0.25 mV | 0.111 mV | tt temp=-40 vdd=3.0 sample 10 (worst of 10) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, chop_offset_supply |
| Input offset with the chopper running, 3.0 V and -40 C, sigma of the signed values of 10 samples | reported | 0.0444 mV | tt temp=-40 vdd=3.0, sigma of 10 samples | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, trim_dac, trim_ref (report: configured) | reported | ragsum, chop_offset_supply |
| First integrator network, Cs1 against Cd1 seen from the summing node, larger deviation of the two sides from one, extracted layout | at most 0.1 % | 0.0394 % | fast (worst of 4) | extracted int1_network (report: configured) | met | ragsum, int1_network_gain |
| First integrator network, gain from the summing nodes to ota1's inputs times gain from ota1's outputs to the network's outputs, smaller of the two chopper states, extracted layout | at least 0.9 | 0.999 | slow (worst of 4) | extracted int1_network (report: configured) | met | ragsum, int1_chopper |
| Second integrator network, Cs2 and Cd2 against Ci2 seen from the summing node, larger deviation of a2 and b2 of both sides from 0.40 and 0.30, extracted layout | at most 1 % | 0.223 % | fast (worst of 4) | extracted int2_network (report: configured) | met | ragsum, int2_network_gain |
| Resonator coefficient, change of V1 per cycle per change of V2, first integrator and the second network on transistors, D held | at least 0.0015 and at most 0.0025 | 0.00220 | fast (worst of 4) | model | met | ragsum, model |
| First OTA differential loop phase margin at the hold-phase feedback factor and load | at least 55 deg | 71.7 deg | slow_cold (worst of 4) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, ota1_stability |
| First OTA common-mode feedback loop phase margin at the hold-phase feedback factor and load | at least 55 deg | 70.4 deg | fast (worst of 4) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, ota1_stability |
| Second OTA differential loop phase margin at the hold-phase feedback factor and load | at least 55 deg | 91.4 deg | fast (worst of 4) | extracted bias, ota2 (report: configured) | met | ragsum, ota2_stability |
| Second OTA common-mode feedback loop phase margin at the hold-phase feedback factor and load | at least 55 deg | 80.5 deg | slow_cold (worst of 4) | extracted bias, ota2 (report: configured) | met | ragsum, ota2_stability |
| Offset estimate of the chosen code run a second time, change from the first run | at most 1 uV | 0 uV | tt sample 1 (worst of 20) | extracted bias, clock_gen, comparator, dac_logic, int1_network, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, trim |
| First OTA, lowest CMFB tail sink drain at +-1.0 V differential output less the sink's saturation voltage | at least 0 mV | 217 mV | slow_cold (worst of 4) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, ota1_gain |
| First OTA DC gain at +0.8 V differential output, with the output common mode that mismatch in the CMFB sense pairs leaves | at least 60 dB | 72.3 dB | tt sample 10 (worst of 10) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, ota1_gain |
| First OTA DC gain at -0.8 V differential output, with the output common mode that mismatch in the CMFB sense pairs leaves | at least 60 dB | 72.3 dB | tt sample 10 (worst of 10) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, ota1_gain |
| Largest input-referred offset change between adjacent trim codes with mismatch in the trim DAC units | at most 0.8 mV | 0.740 mV | tt sample 1 (worst of 10) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, trim_step |
| Largest input-referred offset change between adjacent trim codes with mismatch, slow corner at 125 C, every one of 10 samples | at most 0.8 mV | 0.730 mV | slow sample 1 (worst of 10) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, trim_step |
| Largest input-referred offset change between adjacent trim codes, sigma of 10 mismatch samples at the slow corner | reported | 0.0116 mV | slow, sigma of 10 samples | extracted bias, ota1, trim_dac, trim_ref (report: configured) | reported | ragsum, trim_step |
| Comparator input offset magnitude, every one of 10 mismatch samples | at most 40 mV | 14.5 mV | tt sample 1 (worst of 10) | extracted comparator (report: configured) | met | ragsum, comparator_offset |
| Comparator input offset, sigma of 10 mismatch samples | reported | 8.53 mV | tt, sigma of 10 samples | extracted comparator (report: configured) | reported | ragsum, comparator_offset |
| Trim DAC differential current rises at every step from code -16 to +15 | at least 1 flag | 1 flag | tt (worst of 4) | extracted trim_dac (report: configured) | met | ragsum, trim_dac |
| Trim DAC monotonic with mismatch in its unit fingers | at least 1 flag | 1 flag | tt sample 1 (worst of 10) | extracted trim_dac (report: configured) | met | ragsum, trim_dac |
| Trim DAC current into OUTP from 0.3 V to VDD - 1.0 V, all 31 units on that side, change against its mean | at most 1 % | 0.0785 % | fast (worst of 4) | extracted trim_dac (report: configured) | met | ragsum, trim_dac |
| Trim DAC current into OUTN from 0.3 V to VDD - 1.0 V, all 31 units on that side, change against its mean | at most 1 % | 0.0785 % | fast (worst of 4) | extracted trim_dac (report: configured) | met | ragsum, trim_dac |
| First OTA bias current with its pin from VDD - 0.6 V down to 0.5 V, change against its mean | at most 2 % | 1.38 % | fast (worst of 4) | extracted bias (report: configured) | met | ragsum, bias |
| Clock generator, smallest time from the VDD/2 fall of one phase to the VDD/2 rise of the other phase or its early copy, 0.5 pF on every phase and the chopper switches as load | at least 2 ns | 3.86 ns | fast (worst of 4) | extracted clock_gen (report: configured) | met | ragsum, clock_gen |
| Clock generator, smallest lead of the VDD/2 fall of P1E and P2E before that of P1 and P2 | at least 1 ns | 2.78 ns | fast (worst of 4) | extracted clock_gen (report: configured) | met | ragsum, clock_gen |
| DAC drives, largest skew between the VDD/2 crossings of DP and DPB and of DN and DNB at both edges of phase 2, the switches of both integrators as load | at most 1 ns | 0.0581 ns | fast (worst of 4) | extracted dac_logic (report: configured) | met | ragsum, dac_logic |
| Output buffer, larger of the rise and fall delays from D at VDD/2 to DOUT at VDD/2 into 2 pF | at most 5 ns | 2.34 ns | slow (worst of 4) | extracted out_buffer (report: configured) | met | ragsum, out_buffer |
| Level shifter, larger of the rise and fall delays from IN at VDD/2 to OUT at DVDD/2, IN driven by out_buffer into 2 pF | at most 10 ns | 1.28 ns | slow (worst of 4) | extracted level_down, out_buffer, other blocks schematic (report: schematic) | met | ragsum, level_down |
| Level shifter, time from OUT at DVDD/2 to the decimator flip-flop's clock edge, with D changing 20 ns after the modulator clock edge | at least 60 ns | 75.6 ns | slow (worst of 4) | extracted level_down, out_buffer, other blocks schematic (report: schematic) | met | ragsum, level_down |
| Level shifter, settled OUT high level, share of DVDD | at least 90 % | 100 % | tt (worst of 4) | extracted level_down, out_buffer, other blocks schematic (report: schematic) | met | ragsum, level_down |
| Level shifter, settled OUT low level, share of DVDD | at most 10 % | 0.0000803 % | slow (worst of 4) | extracted level_down, out_buffer, other blocks schematic (report: schematic) | met | ragsum, level_down |
| Level shifter, static VDD pin current with IN settled high and low, the larger | at most 1000 pA | 32.8 pA | slow (worst of 4) | extracted level_down, out_buffer, other blocks schematic (report: schematic) | met | ragsum, level_down |
| Model against transistors along the quarter-scale run, first integrator state one cycle ahead from the transistors' states, rms | at most 400 uV | 111 uV | slow (worst of 4) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, modulator |
| Model against transistors along the quarter-scale run, first integrator state one cycle ahead from the transistors' states, largest | at most 1500 uV | 184 uV | slow (worst of 4) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, modulator |
| Model against transistors along the quarter-scale run, second integrator state one cycle ahead from the transistors' states, rms | at most 200 uV | 63.5 uV | slow (worst of 4) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, modulator |
| Model against transistors along the quarter-scale run, second integrator state one cycle ahead from the transistors' states, largest | at most 1000 uV | 122 uV | slow (worst of 4) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, modulator |
| Input offset magnitude at -40 C with the code nearest zero at 27 C, ota1 with bias and trim DAC in unity feedback, 20 samples, reported | at most 0.5 mV (stretch) | 0.691 mV | tt sample 11 (worst of 20) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | missed (stretch) | ragsum, offset_temperature |
| Input offset magnitude at 27 C with the code nearest zero, ota1 with bias and trim DAC in unity feedback, 20 samples, reported | at most 0.5 mV (stretch) | 0.332 mV | tt sample 16 (worst of 20) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met (stretch) | ragsum, offset_temperature |
| Input offset magnitude at 125 C with the code nearest zero at 27 C, ota1 with bias and trim DAC in unity feedback, 20 samples, reported | at most 0.5 mV (stretch) | 0.958 mV | tt sample 18 (worst of 20) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | missed (stretch) | ragsum, offset_temperature |
| Offset at 27 C with the chosen code taken again after the -40 C and 125 C points, change from the first, 20 samples | at most 1 uV | 0 uV | tt sample 1 (worst of 20) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met | ragsum, offset_temperature |
| First integrator with the chopper running, largest deviation from its final value from 80 ns after a full-scale step to the end of the phase, share of the step | at most 0.1 % | 0.0462 % | slow chop=1 (worst of 4) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, trim_dac, trim_ref (report: configured) | met | ragsum, int1_settling |
| First integrator with the chopper running, change of V1 over the last 20 ns of the hold phase after the full-scale step and the reversal, share of the step | at most 0.1 % | 0.000813 % | slow chop=1 (worst of 4) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, trim_dac, trim_ref (report: configured) | met | ragsum, int1_settling |
| First integrator with the chopper running, change of the charge on Ci1 (V1 plus the summing-node difference) from the end of an integration phase to the end of the hold phase in which the chopper goes from crossed to straight, reported | reported | -376 to -8.30 uV | fast chop=1 to slow chop=1 (4 values) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, trim_dac, trim_ref (report: configured) | reported | ragsum, int1_settling |
| First integrator with the chopper running, change of the charge on Ci1 (V1 plus the summing-node difference) from the end of an integration phase to the end of the hold phase in which the chopper goes from straight to crossed, reported | reported | 5.10 to 47.9 uV | fast chop=1 to slow_cold chop=1 (4 values) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, trim_dac, trim_ref (report: configured) | reported | ragsum, int1_settling |
| First integrator with the chopper at rest (CHOP low, the deck's default, so the row reads the run of int1_settling itself), the same change of the charge on Ci1 over a hold phase, reported beside the two above; the chopper leaves the difference | reported | 15.3 to 35.0 uV | slow to fast (4 values) | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, trim_dac, trim_ref (report: configured) | reported | ragsum, int1_settling |
| Chopper running, quarter-scale DC input, state-corrected bitstream mean over 256 cycles against the input, share of full scale, transistors | at most 1 % | 0.00750 % | tt | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, modulator |
| Chopper running, mean VDD current while converting, transistors | at most 1.3 mA | 1.02 mA | tt | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, modulator |
| Chopper running, model against transistors along the quarter-scale run, first integrator state one cycle ahead, rms | at most 400 uV | 36.5 uV | tt | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, modulator |
| Chopper running, model against transistors along the quarter-scale run, first integrator state one cycle ahead, largest | at most 1500 uV | 72.2 uV | tt | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, modulator |
| Chopper running, model against transistors along the quarter-scale run, second integrator state one cycle ahead, rms | at most 200 uV | 35.8 uV | tt | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, modulator |
| Chopper running, model against transistors along the quarter-scale run, second integrator state one cycle ahead, largest | at most 1000 uV | 66.1 uV | tt | extracted bias, clock_gen, comparator, dac_logic, int1_network, int2_network, ota1, ota2, out_buffer, trim_dac, trim_ref (report: configured) | met | ragsum, modulator |
| First OTA input noise, 100 Hz to 39 kHz, chopped at half the clock rate, estimate from .noise to 10 MHz folded at the odd chopping harmonics, against the stretch limit | at most 25 uV (stretch) | 2.31 uV | slow (worst of 4) | extracted bias, ota1, trim_dac, trim_ref (report: configured) | met (stretch) | ragsum, ota1_noise |
| Chopper running with trim code +15 inside it, SNDR at -6 dBFS in 39 kHz, model fitted to the corner's block simulations, power mean of 8 noise seeds | at least 70 dB | 73.1 dB | tt (worst of 4) | model | met | ragsum, model |
| First OTA DC gain at zero differential output, extracted layout | at least 60 dB | 72.3 dB | slow (worst of 4) | extracted ota1 | met | ota1, ota1_gain |
| Second OTA differential loop phase margin at its integration-phase feedback factor and load, extracted layout | at least 55 deg | 89.2 deg | fast (worst of 4) | extracted ota2 | met | ota2, ota2_stability |
| Comparator decision time from the rise of phase 1 to Q and QB settled, +-1 mV input, extracted layout | at most 95 ns | 4.54 ns | slow (worst of 4) | extracted comparator | met | comparator, comparator |
| First integrator network, Cs1 against Cd1 seen from the summing node, larger deviation of the two sides from one, extracted layout | at most 0.1 % | 0.0394 % | fast (worst of 4) | extracted int1_network | met | int1_network, int1_network_gain |
| Second integrator network, Cs2 and Cd2 against Ci2 seen from the summing node, larger deviation of a2 and b2 of both sides from 0.40 and 0.30, extracted layout | at most 1 % | 0.223 % | fast (worst of 4) | extracted int2_network | met | int2_network, int2_network_gain |
| DAC drives, largest skew between the VDD/2 crossings of DP and DPB and of DN and DNB at both edges of phase 2, the switches of both integrators as load, extracted layout | at most 1 ns | 0.0582 ns | fast (worst of 4) | extracted dac_logic | met | dac_logic, dac_logic |
| Output buffer, larger of the rise and fall delays from D at VDD/2 to DOUT at VDD/2 into 2 pF, extracted layout | at most 5 ns | 2.34 ns | slow (worst of 4) | extracted out_buffer | met | out_buffer, out_buffer |
| Level shifter, larger of the rise and fall delays from IN at VDD/2 to OUT at DVDD/2, IN a 4 ns ramp, slower than the output buffer's edge into 2 pF, extracted layout | at most 10 ns | 1.36 ns | slow (worst of 4) | extracted level_down, other blocks schematic | met | level_down, level_down_alone |
| First OTA bias current with its pin from VDD - 0.6 V down to 0.5 V, change against its mean, extracted layout | at most 2 % | 1.38 % | fast (worst of 4) | extracted bias | met | bias, bias |
| Trim DAC differential current rises at every step from code -16 to +15, extracted layout | at least 1 flag | 1 flag | tt (worst of 4) | extracted trim_dac | met | trim_dac, trim_dac |
| Trim unit reference, output current with its pin from VDD - 0.8 V down to VDD - 1.4 V, change against its mean, extracted layout | at most 1 % | 0.281 % | fast (worst of 4) | extracted trim_ref | met | trim_ref, trim_ref |
| Clock generator, smallest time from the VDD/2 fall of one phase to the VDD/2 rise of the other phase or its early copy, 0.5 pF on every phase and the chopper switches as load, extracted layout | at least 2 ns | 3.86 ns | fast (worst of 4) | extracted clock_gen | met | clock_gen, clock_gen |
| Clock generator, smallest lead of the VDD/2 fall of P1E and P2E before that of P1 and P2, extracted layout | at least 1 ns | 2.78 ns | fast (worst of 4) | extracted clock_gen | met | clock_gen, clock_gen |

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
| ci_time | the fresh-clone run at 5c09744 took 112.1 min on 8 cores, under the 120-minute bound but far over the 30 minutes aimed at, where int1_settling at tt took 236 s: 28.5 times it, against 20. The spec stage of signoff/ragsum.toml took 839 core-minutes (107 min), bound by the modulator run at tt (79 min, its chopped transient beside it), and the faults 2.7 min. Best figure 15.3 times at e5ad1e2; what was tried and what is left is in the design notes (CI time, the faults and the power-sequence decks) |
| signoff_netlist_label | tool: signoff sim and the report mark a row "on the schematic" whenever any block of its bench is simulated from its schematic, also where the block the row is about is extracted (the run's cells.spice says "extracted by the project"); the datasheet takes each row's netlist level from the run folders instead |

## ota1 layout

The first OTA with its common-mode feedback and bias mirrors is drawn. signoff/ota1.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 49 devices and 11 ports match |
| Extraction | pass | 1386 fF and 0 resistors of wiring in build/signoff/ota1/netlists/ota1.spice |
| Area of ota1 | reported | 18,054 um² |

![ota1 layout](../../../ci_run/doc/ota1_layout.png)

The picture is doc/ota1_layout.png, written by `make picture` from the drawn layout.

## ota2 layout

The second OTA with its common-mode feedback and bias mirrors is drawn. signoff/ota2.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 49 devices and 9 ports match |
| Extraction | pass | 772 fF and 0 resistors of wiring in build/signoff/ota2/netlists/ota2.spice |
| Area of ota2 | reported | 10,134 um² |

![ota2 layout](../../../ci_run/doc/ota2_layout.png)

The picture is doc/ota2_layout.png, written by `make picture` from the drawn layout.

## comparator layout

The StrongARM comparator with its SR latch is drawn. signoff/comparator.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 27 devices and 7 ports match |
| Extraction | pass | 123.8 fF and 0 resistors of wiring in build/signoff/comparator/netlists/comparator.spice |
| Area of comparator | reported | 1,633 um² |

![comparator layout](../../../ci_run/doc/comparator_layout.png)

The picture is doc/comparator_layout.png, written by `make picture` from the drawn layout.

## int1_network layout

The first integrator's sampling, DAC and chopper switches with Cs1, Cd1 and Ci1 of both sides is drawn. signoff/int1_network.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 60 devices and 32 ports match |
| Extraction | pass | 1131 fF and 0 resistors of wiring in build/signoff/int1_network/netlists/int1_network.spice |
| Area of int1_network | reported | 56,153 um² |

![int1_network layout](../../../ci_run/doc/int1_network_layout.png)

The picture is doc/int1_network_layout.png, written by `make picture` from the drawn layout.

## int2_network layout

The second integrator's sampling and DAC switches with Cs2, Cd2 and Ci2 of both sides, and the resonator's Cg with its switches is drawn. signoff/int2_network.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 82 devices and 25 ports match |
| Extraction | pass | 1249 fF and 0 resistors of wiring in build/signoff/int2_network/netlists/int2_network.spice |
| Area of int2_network | reported | 35,049 um² |

![int2_network layout](../../../ci_run/doc/int2_network_layout.png)

The picture is doc/int2_network_layout.png, written by `make picture` from the drawn layout.

## dac_logic layout

The DAC logic, which gates phase 2 with D and its complement and drives DP, DPB, DN and DNB is drawn. signoff/dac_logic.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 28 devices and 9 ports match |
| Extraction | pass | 93.97 fF and 0 resistors of wiring in build/signoff/dac_logic/netlists/dac_logic.spice |
| Area of dac_logic | reported | 1,419 um² |

![dac_logic layout](../../../ci_run/doc/dac_logic_layout.png)

The picture is doc/dac_logic_layout.png, written by `make picture` from the drawn layout.

## out_buffer layout

The output buffer, which drives DOUT into 2 pF and holds it low in power-down is drawn. signoff/out_buffer.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 9 devices and 5 ports match |
| Extraction | pass | 30.37 fF and 0 resistors of wiring in build/signoff/out_buffer/netlists/out_buffer.spice |
| Area of out_buffer | reported | 513 um² |

![out_buffer layout](../../../ci_run/doc/out_buffer_layout.png)

The picture is doc/out_buffer_layout.png, written by `make picture` from the drawn layout.

## level_down layout

The level shifter from DOUT into the DVDD domain is drawn. signoff/level_down.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 8 devices and 5 ports match |
| Extraction | pass | 20.96 fF and 0 resistors of wiring in build/signoff/level_down/netlists/level_down.spice |
| Area of level_down | reported | 478 um² |

![level_down layout](../../../ci_run/doc/level_down_layout.png)

The picture is doc/level_down_layout.png, written by `make picture` from the drawn layout.

## bias layout

The bias block with the mirrors of IBIAS for ota1, ota2 and the trim DAC is drawn. signoff/bias.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 18 devices and 7 ports match |
| Extraction | pass | 425.2 fF and 0 resistors of wiring in build/signoff/bias/netlists/bias.spice |
| Area of bias | reported | 5,185 um² |

![bias layout](../../../ci_run/doc/bias_layout.png)

The picture is doc/bias_layout.png, written by `make picture` from the drawn layout.

## trim_dac layout

The trim DAC with its unit array, steering switches and code inverters is drawn. signoff/trim_dac.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 50 devices and 11 ports match |
| Extraction | pass | 2419 fF and 0 resistors of wiring in build/signoff/trim_dac/netlists/trim_dac.spice |
| Area of trim_dac | reported | 34,550 um² |

![trim_dac layout](../../../ci_run/doc/trim_dac_layout.png)

The picture is doc/trim_dac_layout.png, written by `make picture` from the drawn layout.

## trim_ref layout

The trim unit reference, a replica of ota1's input pair with its gate divider and mirror load is drawn. signoff/trim_ref.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 17 devices and 7 ports match |
| Extraction | pass | 1052 fF and 0 resistors of wiring in build/signoff/trim_ref/netlists/trim_ref.spice |
| Area of trim_ref | reported | 14,786 um² |

![trim_ref layout](../../../ci_run/doc/trim_ref_layout.png)

The picture is doc/trim_ref_layout.png, written by `make picture` from the drawn layout.

## clock_gen layout

The clock generator, which gives the non-overlapping phases with their early copies and complements and the chopper phases is drawn. signoff/clock_gen.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 165 devices and 21 ports match |
| Extraction | pass | 924.8 fF and 0 resistors of wiring in build/signoff/clock_gen/netlists/clock_gen.spice |
| Area of clock_gen | reported | 14,541 um² |

![clock_gen layout](../../../ci_run/doc/clock_gen_layout.png)

The picture is doc/clock_gen_layout.png, written by `make picture` from the drawn layout.

## Planted faults

Each fault is a deliberate slip planted in a copy of the project, which the run must catch.

| Fault | Run | Result | Report |
|---|---|---|---|
| decimator_no_saturation | ragsum | caught | caught by spec:decimator_bench: 4 (at most 0) at tt |
| cs2_halved | ragsum | caught | caught by spec:int2_network_gain: 50.0157 % (at most 1) at fast; 4 values from 50.013 to 50.016, 4 outside |
| chopper_out_of_step | ragsum | caught | caught by spec:int1_chopper_in_step: -0.999758 (at least 0.9) at fast; 4 values from -0.99976 to -0.99871, 4 outside |
| ota2_bias_on_in_power_down | ragsum | caught | caught by spec:bias_power_down_current: 804.289 uA (at most 1) at fast temp=125 vdd=3.6; 6 values from 451.39 to 804.29, 6 outside |
| cmfb_sense_swapped | ragsum | caught | caught by spec:ota1_gain_zero: -3.07042 dB (at least 60) at fast; 4 values from -3.0704 to -0.077134, 4 outside |
| cascode_gate_open | ota1 | caught | the command exited with 2 and printed 'the layout does not match the schematic' |

## Plots

### Model output spectrum

![Model output spectrum](spectrum.png)

Output spectrum of the real-number model with a -6 dBFS sine at tt. Drawn from `build/signoff/ragsum/spec/model/tt/spectrum.txt` of the ragsum run.

### SNDR against input level

![SNDR against input level](sndr_sweep.png)

SNDR in 39 kHz of the real-number model at tt. Drawn from `build/signoff/ragsum/spec/model/tt/sndr_sweep.txt` of the ragsum run.

### ota1 noise density

![ota1 noise density](ota1_noise.png)

Input-referred noise density of ota1 from .noise, at tt and slow. From 100 Hz to 39 kHz it integrates to 8.7 uV at tt, 11.1 uV at slow. Drawn from `build/signoff/ragsum/spec/ota1_noise/tt/noise_density.txt`, `build/signoff/ragsum/spec/ota1_noise/slow/noise_density.txt` of the ragsum run.

### Phase margins

![Phase margins](phase_margins.png)

Phase margins of the differential and common-mode loops of ota1 and ota2 at every corner. The dashed line is the limit. Drawn from `build/signoff/ragsum/spec/values.csv` of the ragsum run.

### Offset trim

![Offset trim](trim_offset.png)

Input offset before trim (signed, mean of codes 0 and -1) and after the production trim search (magnitude) for every mismatch sample. The dashed line is the limit. Drawn from `build/signoff/ragsum/spec/trim/*/command.log`, `build/signoff/ragsum/spec/values.csv` of the ragsum run.

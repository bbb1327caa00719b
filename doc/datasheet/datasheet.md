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
latch. The trim DAC steers (2c + 1) units of about 0.19 uA into the sinks of
ota1 for code c.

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
from a current source with 10 MΩ in parallel. The start-up figure holds VCM,
the references, IBIAS and the inputs at their full values while VDD ramps.
DVDD supplies the output stage of the level shifter and the decimator.

## Performance

The figures are read from the last reports in build/signoff, those of `signoff run signoff/ragsum.toml` (last line SIGNOFF PASS) and `signoff run signoff/ota1.toml` (last line SIGNOFF PASS). This page and its plots were written by `make datasheet` (doc/datasheet.py) at commit 32bfcef with uncommitted changes. The 27 committed files that the ragsum run read are unchanged in this tree.

Where a row runs at several corners or samples, the worst value is given with the number of values. The Run column gives the configuration (ragsum is signoff/ragsum.toml and ota1 is signoff/ota1.toml) and the bench.

A bench marked extracted ota1 simulated ota1 from its extracted layout (Magic, capacitance only, parallel fingers merged by `make layout`) and every other block from its schematic with estimated wire loads, as the cell lists of its run folders show. The ragsum report marks these rows as met on the schematic, so both are given.

| Row | Limit | Value | Corner | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| Quarter-scale DC input, state-corrected bitstream mean over 256 cycles against the input, share of full scale, transistors | at most 1 % | 0.00261 % | tt | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, modulator |
| Quarter-scale DC input, state-corrected bitstream mean over 256 cycles against the input, share of full scale, transistors | at most 1 % | 0.00911 % | slow (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, modulator |
| Mean VDD current while converting, transistors | at most 1.3 mA | 0.950 mA | tt | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, modulator |
| From VDD at 90% to both integrator output common modes within 50 mV of VCM and the bitstream toggling, transistors | at most 20 us | 0.245 us | tt (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, startup |
| SNDR at -6 dBFS in 39 kHz, model fitted to the corner's block simulations | at least 70 dB | 72.6 dB | slow (worst of 4) | model | met | ragsum, model |
| SNDR at -6 dBFS in 39 kHz, model, stretch | at least 73 dB (stretch) | 72.6 dB | slow (worst of 4) | model | missed (stretch) | ragsum, model |
| State-corrected bitstream mean, model against transistors, quarter-scale DC, 256 cycles, share of full scale | at most 0.3 % | 0.0171 % | slow (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, modulator |
| First OTA input noise, 100 Hz to 39 kHz, .noise estimate | at most 40 uV | 11.0 uV | slow (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_noise |
| First OTA input noise, 100 Hz to 39 kHz, stretch | at most 25 uV (stretch) | 11.0 uV | slow (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met (stretch) | ragsum, ota1_noise |
| First OTA DC gain at zero differential output | at least 60 dB | 72.4 dB | slow (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_gain |
| First OTA DC gain at +0.8 V differential output | at least 60 dB | 68.3 dB | slow (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_gain |
| First OTA DC gain at -0.8 V differential output | at least 60 dB | 68.3 dB | slow (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_gain |
| First integrator, largest deviation from its final value from 80 ns after a full-scale step to the end of the phase, share of the step | at most 0.1 % | 0.0100 % | slow (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, int1_settling |
| First OTA differential loop phase margin at the integration-phase feedback factor and load | at least 55 deg | 86.9 deg | fast (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_stability |
| First OTA common-mode feedback loop phase margin at the integration-phase feedback factor and load | at least 55 deg | 68.1 deg | fast (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_stability |
| Second OTA differential loop phase margin at its integration-phase feedback factor and load | at least 55 deg | 89.7 deg | fast (worst of 4) | schematic | met | ragsum, ota2_stability |
| Second OTA common-mode feedback loop phase margin at its integration-phase feedback factor and load | at least 55 deg | 65.3 deg | fast (worst of 4) | schematic | met | ragsum, ota2_stability |
| Input offset magnitude after the production trim search, first-integrator DC bench, every one of 20 samples | at most 0.5 mV | 0.318 mV | tt sample 14 (worst of 20) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, trim |
| Input offset before trim, sigma of 20 samples, reported | reported | 4.52 mV | tt, sigma of 20 samples | extracted ota1, other blocks schematic (report: schematic) | reported | ragsum, trim |
| Largest input-referred offset change between adjacent trim codes, at the 27 C trim temperature of each process and supply corner | at most 0.8 mV | 0.681 mV | slow temp=27 (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, trim_step |
| Self-checking sinc3 bench around the model, mismatched outputs | at most 0 | 0 | no analog corner | RTL in Verilator, around the model | met | ragsum, decimator |
| Reset test in Icarus, output bits unknown after reset | at most 0 | 0 | no analog corner | RTL in Icarus | met | ragsum, decimator_reset |
| Routed decimator, routing and DRC violations | at most 0 | 0 | slow and fast of the 1.2 V library, 5% derate | routed layout, OpenROAD | met | ragsum, decimator_flow |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 19.6 ns | slow and fast of the 1.2 V library, 5% derate | routed layout, OpenROAD | met | ragsum, decimator_flow |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.123 ns | slow and fast of the 1.2 V library, 5% derate | routed layout, OpenROAD | met | ragsum, decimator_flow |
| First OTA differential loop phase margin at the hold-phase feedback factor and load | at least 55 deg | 80.7 deg | fast (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_stability |
| First OTA common-mode feedback loop phase margin at the hold-phase feedback factor and load | at least 55 deg | 66.3 deg | slow_cold (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_stability |
| Second OTA differential loop phase margin at the hold-phase feedback factor and load | at least 55 deg | 93.9 deg | fast (worst of 4) | schematic | met | ragsum, ota2_stability |
| Second OTA common-mode feedback loop phase margin at the hold-phase feedback factor and load | at least 55 deg | 69.7 deg | slow_cold (worst of 4) | schematic | met | ragsum, ota2_stability |
| Offset estimate of the chosen code run a second time, change from the first run | at most 1 uV | 0 uV | tt sample 1 (worst of 20) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, trim |
| First OTA, lowest CMFB tail sink drain at +-1.0 V differential output less the sink's saturation voltage | at least 0 mV | 217 mV | slow_cold (worst of 4) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_gain |
| First OTA DC gain at +0.8 V differential output, with the output common mode that mismatch in the CMFB sense pairs leaves | at least 60 dB | 73.0 dB | tt sample 6 (worst of 10) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_gain |
| First OTA DC gain at -0.8 V differential output, with the output common mode that mismatch in the CMFB sense pairs leaves | at least 60 dB | 73.0 dB | tt sample 6 (worst of 10) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, ota1_gain |
| Largest input-referred offset change between adjacent trim codes with mismatch in the trim DAC units | at most 0.8 mV | 0.699 mV | tt sample 1 (worst of 10) | extracted ota1, other blocks schematic (report: schematic) | met | ragsum, trim_step |
| Comparator input offset magnitude, every one of 10 mismatch samples | at most 40 mV | 13.5 mV | tt sample 1 (worst of 10) | schematic | met | ragsum, comparator_offset |
| Comparator input offset, sigma of 10 mismatch samples | reported | 7.26 mV | tt, sigma of 10 samples | schematic | reported | ragsum, comparator_offset |
| Trim DAC differential current rises at every step from code -16 to +15 | at least 1 flag | 1 flag | tt (worst of 4) | schematic | met | ragsum, trim_dac |
| Trim DAC monotonic with mismatch in its unit fingers | at least 1 flag | 1 flag | tt sample 1 (worst of 10) | schematic | met | ragsum, trim_dac |
| Trim DAC current into OUTP from 0.3 V to VDD - 1.0 V, all 31 units on that side, change against its mean | at most 1 % | 0.0785 % | fast (worst of 4) | schematic | met | ragsum, trim_dac |
| Trim DAC current into OUTN from 0.3 V to VDD - 1.0 V, all 31 units on that side, change against its mean | at most 1 % | 0.0785 % | fast (worst of 4) | schematic | met | ragsum, trim_dac |
| First OTA bias current with its pin from VDD - 0.6 V down to 0.5 V, change against its mean | at most 2 % | 1.38 % | fast (worst of 4) | schematic | met | ragsum, bias |
| Level shifter, larger of the rise and fall delays from IN at VDD/2 to OUT at DVDD/2, IN driven by out_buffer into 2 pF | at most 10 ns | 1.23 ns | slow (worst of 4) | schematic | met | ragsum, level_down |
| Level shifter, time from OUT at DVDD/2 to the decimator flip-flop's clock edge, with D changing 20 ns after the modulator clock edge | at least 60 ns | 75.4 ns | slow (worst of 4) | schematic | met | ragsum, level_down |
| Level shifter, settled OUT high level, share of DVDD | at least 90 % | 100 % | tt (worst of 4) | schematic | met | ragsum, level_down |
| Level shifter, settled OUT low level, share of DVDD | at most 10 % | 0.0000803 % | slow (worst of 4) | schematic | met | ragsum, level_down |
| Level shifter, static VDD pin current with IN settled high and low, the larger | at most 1000 pA | 33.0 pA | slow (worst of 4) | schematic | met | ragsum, level_down |
| First OTA DC gain at zero differential output, extracted layout | at least 60 dB | 72.4 dB | slow (worst of 4) | extracted ota1 | met | ota1, ota1_gain |

## Open items

These parts of the design are listed in signoff/pending and are not built or not met yet.

| Item | State |
|---|---|
| ci_time | the fresh-clone CI runs of 90c5a7d and a21b5af took 58.2 and 65.1 min on 8 cores (the first about 410 core-minutes: 20 trim samples 170, four modulator runs 154) against the 40-minute bound set for the run with the model and the decimator and the 30-minute aim, and a modulator run took 37.3 to 39.2 min in the first (ngspice 35.6 min at tt) and 41.2 to 44.6 in the second, against the 15-minute bound on the longest run. Best figures: 26.5 min for the whole run and 17.2 min for a modulator run alone, at 281eda2 before the model and the decimator, on a machine faster a core (int1_settling at tt took 2.2 min there with the cores shared, 2.6 min alone here). A run cannot end before its longest modulator run, so this stays out of reach until a cycle costs fewer time points or fewer devices: step limits of 0.75, 1 and 2 ns stall the fast corner on a timestep too small at the int1 input, and seven changes of solver, tolerance, wire load and integration method (trapezoidal at 1 ns stopped at cycle 236 of 273) only moved the stall (design notes, run time of CI) |

## ota1 layout

The first OTA with its common-mode feedback and bias mirrors is the drawn block. signoff/ota1.toml checks it alone against the PDK's DRC deck and netgen LVS.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 38 devices and 10 ports match |
| Extraction | pass | 1182 fF and 0 resistors of wiring in build/signoff/ota1/netlists/ota1.spice |
| Area of ota1 | reported | 16,615 um² |

![ota1 layout](../ota1_layout.png)

The picture is doc/ota1_layout.png, written by `make picture` from the drawn layout.

## Planted faults

Each fault is a deliberate slip planted in a copy of the project, which the run must catch.

| Fault | Run | Result | Report |
|---|---|---|---|
| decimator_no_saturation | ragsum | caught | caught by spec:decimator_bench: 4 (at most 0) at tt |
| cmfb_sense_swapped | ragsum | caught | caught by spec:ota1_gain_zero: -3.06415 dB (at least 60) at fast; 4 values from -3.0642 to 0.12999, 4 outside |
| cs2_halved | ragsum | caught | caught by spec:sndr: 67.3096 dB (at least 70) at tt; 4 values from 67.31 to 68.077, 4 outside |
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

Input-referred noise density of ota1 from .noise, at tt and slow. From 100 Hz to 39 kHz it integrates to 8.7 uV at tt, 11.0 uV at slow. Drawn from `build/signoff/ragsum/spec/ota1_noise/tt/noise_density.txt`, `build/signoff/ragsum/spec/ota1_noise/slow/noise_density.txt` of the ragsum run.

### Phase margins

![Phase margins](phase_margins.png)

Phase margins of the differential and common-mode loops of ota1 and ota2 at every corner. The dashed line is the limit. Drawn from `build/signoff/ragsum/spec/values.csv` of the ragsum run.

### Offset trim

![Offset trim](trim_offset.png)

Input offset before trim (signed, mean of codes 0 and -1) and after the production trim search (magnitude) for every mismatch sample. The dashed line is the limit. Drawn from `build/signoff/ragsum/spec/trim/*/command.log`, `build/signoff/ragsum/spec/values.csv` of the ragsum run.

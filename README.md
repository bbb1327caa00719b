# Ragsum

Ragsum is a hard macro for 3.3 V power-management chips. It digitises the
inductor-current sense voltage with a fully differential second-order
switched-capacitor delta-sigma modulator on IHP SG13G2, built from sg13_hv
devices on a 3.0 to 3.6 V supply. Full scale is ±1.0 V differential against
a 1.0 V reference, the clock is 5 MHz, and the target is 70 dB SNDR in a
39 kHz band (oversampling ratio 64). The macro carries a 5-bit production
offset trim, and a sinc3 decimator by 64 will turn its bitstream into 19-bit
words.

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
 CLK -> clock_gen -> P1 P1E P2 P2E with complements -> switches; dac_logic(P2, D) -> Cd1, Cd2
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
| DOUT | output | bitstream, drives 2 pF |

## Results

Every figure below is from a schematic netlist (junction areas from the kit,
estimated wire loads), from the whole `signoff run signoff/ragsum.toml` of
`bash .ci/run` in a fresh clone at commit f22b26e, which ended SIGNOFF OPEN.
The worst corner is given where a row runs at every corner (tt, slow, fast,
slow_cold). No block is drawn yet, so no figure is from an extracted layout,
and the model, layout, decimator and level shifter rows are open in
signoff/pending.

| Figure | Limit | Value | Corner | Netlist | Run |
|---|---|---|---|---|---|
| Quarter-scale DC error, state-corrected mean | at most 1 % | 0.0144 % | tt | schematic | CI, modulator |
| Quarter-scale DC error, every corner | at most 1 % | 0.0203 % | fast | schematic | CI, modulator |
| Supply current while converting | at most 1.3 mA | 0.827 mA | tt | schematic | CI, modulator |
| Start-up from 90% of the VDD ramp | at most 20 us | 0.245 us | slow | schematic | CI, startup |
| First OTA input noise, 100 Hz to 39 kHz, .noise estimate | at most 40 uV | 11.3 uV | slow | schematic | CI, ota1_noise |
| First OTA DC gain at 0 V output | at least 60 dB | 69.4 dB | slow | schematic | CI, ota1_gain |
| First OTA DC gain at ±0.8 V output | at least 60 dB | 66.6 dB | slow | schematic | CI, ota1_gain |
| First integrator settling, 80 ns after a full-scale step | at most 0.1 % | 0.076 % | fast | schematic | CI, int1_settling |
| ota1 phase margin, differential, integration phase | at least 55 deg | 89.0 deg | fast | schematic | CI, ota1_stability |
| ota1 phase margin, common mode, integration phase | at least 55 deg | 65.9 deg | fast | schematic | CI, ota1_stability |
| ota1 phase margin, differential, hold phase | at least 55 deg | 87.5 deg | fast | schematic | CI, ota1_stability |
| ota1 phase margin, common mode, hold phase | at least 55 deg | 68.4 deg | slow_cold | schematic | CI, ota1_stability |
| ota2 phase margin, differential, integration phase | at least 55 deg | 89.7 deg | fast | schematic | CI, ota2_stability |
| ota2 phase margin, common mode, integration phase | at least 55 deg | 65.2 deg | fast | schematic | CI, ota2_stability |
| ota2 phase margin, differential, hold phase | at least 55 deg | 93.8 deg | fast | schematic | CI, ota2_stability |
| ota2 phase margin, common mode, hold phase | at least 55 deg | 69.7 deg | slow_cold | schematic | CI, ota2_stability |
| Largest trim step at VIN, 27 C | at most 0.8 mV | 0.625 mV | slow | schematic | CI, trim_step |
| Offset after trim, worst of 20 samples | at most 0.5 mV | 0.256 mV | tt | schematic | CI, trim |
| Offset before trim, sigma of 20 samples | reported | 2.28 mV | tt | schematic | CI, trim |
| Same code run twice, change of estimate | at most 1 uV | 0 uV | tt | schematic | CI, trim |
| First integrator gain a1, measured | | 0.3703 | tt | schematic | CI, modulator |
| SNDR at -6 dBFS, model | at least 70 dB | not built | | | |

One code of one trim sample (sample 11) stopped on a timestep too small at
the 0.5 ns step limit and completed on its retry at 0.4 ns.

Block figures without a row, from single design runs at tt on the schematic
(`signoff sim benches/sim.toml BENCH --corner tt`):

| Block | Figure | Value |
|---|---|---|
| comparator | decision time for ±1 mV, clock edge to 90% of the output | 1.76 ns |
| comparator | kickback at the inputs through 1 kohm | 6.0 mV |
| comparator | mean supply current at 5 MHz | 1.9 uA |
| clock_gen | non-overlap between the phases | 3.04 ns |
| clock_gen | lead of each early phase | 1.51 ns |
| clock_gen | skew between a phase and its complement | 0.067 ns |
| clock_gen | slowest 10 to 90% edge into 0.5 pF | 0.95 ns |
| clock_gen | mean supply current with 0.5 pF on every phase | 82 uA |

## Bench run times

Times of single runs at tt, one ngspice thread each, with other runs sharing
the eight cores of this machine.

| Bench | Kind | Run time at tt |
|---|---|---|
| ota1_gain | DC sweep | 3 s |
| ota1_noise | .noise | 1 s |
| ota1_stability | AC, four loops | 3 s |
| ota2_stability | AC, four loops | 4 s |
| trim_step | DC, every code | 21 s |
| int1_settling | transient, 6.5 cycles | 1.7 min |
| startup | transient from the VDD ramp, 80 cycles | 6.5 min |
| modulator | transient, 321 cycles | 25 min |
| trim | transient, 33 cycles a code, 6 or 7 codes a sample | about 13 min a sample |
| comparator (benches/sim.toml, outside CI) | transient, 34 cycles | 42 s |
| clock_gen (benches/sim.toml, outside CI) | transient, 4 cycles | 39 s |

The whole CI run took 43 minutes on 8 cores (322 core-minutes). On 2 cores
it would run well past the 120-minute bound, and that is listed in
signoff/pending.

## Use

Two commands set up and test on a fresh machine that has `signoff` and
ngspice with the IHP SG13G2 kit under PDK_ROOT:

    python3 -m pip install "numpy>=1.24" "pytest>=7"
    make test

`make test` runs the measurement tests. `bash .ci/run` installs the same
packages, runs `make test`, and then `signoff run` on each configuration in
signoff/.

| Target | Does |
|---|---|
| make sim CORNER=tt | whole modulator with a -6 dBFS sine, writes build/bitstream_CORNER.txt |
| make trim SAMPLE=3 | production trim on mismatch samples 1 to SAMPLE, prints code and residual |
| make test | measurement tests |
| make signoff | `signoff run signoff/ragsum.toml` |
| make model, make layout, make datasheet | not built yet, and fail with a message |

## Sign-off

`signoff` is a tool the project needs. It runs every bench of
signoff/ragsum.toml at every locked corner, holds each figure to the
specification's limits in signoff/ragsum.limits.toml (a copy of the locked
file, included unchanged) and plants the faults listed there. Only a last
line of SIGNOFF PASS is signed off. While rows stand in signoff/pending the
last line is SIGNOFF OPEN, and CI prints that list.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a file; int1, int2 and modulator include the leaves |
| benches | ngspice decks, and the Python command benches for the modulator and the trim |
| ragsum | bitstream reading, state-corrected mean, spectrum and SNDR, offset estimate, trim search |
| tests | tests of the measurements, their cases, and the planted faults |
| signoff | configuration, locked limits and the pending list |
| doc | design review and design notes |

Design review
=============

The plan was reviewed twice before design work, by reading only. The first
review worked the budgets through concrete cases, and a second review of the
plan added four cases. Each finding is listed with its failing case, its
severity, the fix and the test or run that covers it. A finding whose part is
not built yet was listed in signoff/pending under the part that would carry
it; every part is now built, and only figures not met stay in that list.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Trim step and range were worked out at the ota1 input, but the offset
       rows are measured at VIN, where ota1's offset is about 2.15 times larger.
       A 0.4 mV step at the OTA is 0.86 mV at VIN.
     - serious
     - Every offset figure is referred to VIN. The unit is 0.193 uA, which
       gives about 0.6 mV a step at VIN with the gm1 of this design.
     - trim_step at every process and supply corner at 27 C (row trim_step),
       0.612 mV at tt on the schematic.
   * - B2
     - The phase-2 kick through Cs1 and Cd1 moves the ota1 output about 0.4 V
       the wrong way first, so a 140 uA tail slews past 80 ns at the slow corner.
     - serious
     - 200 uA tail, folded sinks at 1.2 times the tail, gm1 of at least 0.7 mS
       at slow (1.09 mS in this design).
     - int1_settling at every corner, full-scale step through the real switch
       sequence (row int1_settling). On the schematic the worst of the four
       corners is 0.076% at fast.
   * - B3
     - Twenty samples of a five-bit search on the whole modulator would take
       about 1000 core-minutes.
     - serious
     - The trim bench is the first integrator alone in a first-order loop,
       8 cycles to settle and 24 to measure, one ngspice run a code with the
       same deck and seed.
     - Run times in the README, and the trim bench runs its chosen code a
       second time (row trim_repeat, at most 1 uV apart, 0 uV on all
       twenty samples at tt). A trim sample takes about 13 core-minutes,
       and the whole CI run does not fit 120 minutes on 2 cores, which is
       listed as open (design notes, run time of the long benches).
   * - B4
     - The resonator adds (g/a1) mean(V2), about 0.2 mV at 256 cycles, to the
       state-corrected estimate.
     - moderate
     - Carried by the 1% rows. The trim bench has no Cg.
     - modulator at every corner (rows function_typical, function), and row
       model_agreement, whose model reproduces the resonator term: at most
       0.0171% at slow in the fresh-clone CI run at 90c5a7d.
   * - B5
     - An NMOS CMFB sense pair with one shared tail at a 1.15 V gate leaves
       about 0.2 V for the tail at slow and cold.
     - moderate
     - Each sense transistor has its own tail sink, with the rppd
       degeneration between the two sources.
     - ota1_gain at +0.8 V and -0.8 V at every corner, slow_cold included.
   * - Minor
     - The noise budget left out ota1's sampled thermal noise, the gain target
       had no margin at 1.0 V differential, and the current budget had no line
       for out_buffer.
     - minor
     - Budgets corrected in the plan (49 uV, 57 dB to 1.0 V, 0.93 mA).
     - ota1_noise, ota1_gain and the modulator's idd_ma.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With VIN held above full scale, D stays 1 and the sinc3 sum reaches
       +262144, one past the largest 19-bit two's complement word, so DATA
       wraps to negative full scale. The coding of DATA was not stated.
     - serious
     - DATA is two's complement with each bit counted as +1 or -1. The
       decimator computes with 20 bits and saturates its output to 19 bits.
       Its bench must hold 192 or more ones, then as many zeros.
     - Decimator bench, 320 ones then 320 zeros (row decimator_bench, 0
       mismatched words of 573 in the CI run at 90c5a7d), and the
       decimator_no_saturation fault, caught there with 4 mismatched words.
   * - 2
     - The trim estimate ignored ota1's finite gain. Parked between 0 and
       0.37 V, V1 has a mean of 0.185 V, which at 60 dB shifts the estimate by
       0.37 mV and can make the search keep a 0.7 mV code.
     - serious
     - Every trim estimate adds (Cs1 + Cd1)/Cs1 mean(V1)/A, with V1 and the
       summing node taken at the end of each integration phase and A fitted
       from the same run.
     - tests/test_estimate.py inserts a known offset into a loop of 60 dB with
       a +10 mV comparator threshold and recovers it within 2 uV. The trim
       bench applies the correction on every run.
   * - 3
     - Stability was checked only in the integration phase. In the hold phase
       ota1's feedback factor rises to about 0.9 and its load falls to about
       1.3 pF, so its loop bandwidth is about three times higher.
     - serious
     - Both loops of both OTAs are also broken in AC at the hold-phase
       feedback factor and load, as rows of at least 55 degrees.
     - ota1_stability and ota2_stability (rows ota1_pm_diff_hold,
       ota1_pm_cm_hold, ota2_pm_diff_hold, ota2_pm_cm_hold), worst 68.4 deg
       over the four corners on the schematic.
   * - 4
     - The ota1 rows that must hold on the extracted layout are judged in a
       configuration of kind models on the schematic, so a layout that costs
       phase margin would still pass.
     - serious
     - The drawn ota1 gets a configuration of kind analog that runs DRC, LVS
       and every extracted ota1 row at every corner with the same limits.
     - signoff/ota1.toml runs DRC, LVS and the zero-output gain row on the
       drawn ota1, and every bench of signoff/ragsum.toml that holds ota1
       simulates its extracted netlist at every corner with the same limits
       (SIGNOFF PASS for both in the CI run at 90c5a7d).

Review of the first built design
--------------------------------

The first cut on transistors was reviewed by reading its netlists, benches,
configuration and pending list, by a whole CI run in a fresh clone and by
`make sim CORNER=tt`. Its findings and the fixes that went in:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The whole CI run took 43 minutes on 8 cores and 322 core-minutes, a
       modulator run about 25 minutes and each trim sample about 13.
     - serious
     - One ngspice session a trim sample, KLU, fewer saved nodes, and the
       extracted ota1 with its fingers merged; then the trim DAC's bits as
       single devices of unit fingers, a trim search from the predicted
       code (5 runs a sample), 3 + 8 cycles a code (6 + 8 with CHOP high)
       and 16 skipped cycles in the modulator. A step limit above 0.5 ns was tried with six
       changes of solver and wire load and then with trapezoidal
       integration, and each stalled at the fast corner (design notes, run
       time of CI).
     - The fresh-clone CI run at 281eda2 took 26.5 minutes. The one at
       90c5a7d, with the model and the decimator, took 58.2 minutes on a
       machine slower a core, with a modulator run at 37.3 to 39.2 minutes;
       those at a21b5af and 1731993 took 65.1 and 56.5 minutes with the
       same figures. Every run misses the 15-minute bound on the longest
       run, and the three with the model miss the 40-minute bound on the
       whole run, which stays in signoff/pending as ci_time. The README
       records each bench's time.
   * - D2
     - `make sim CORNER=tt` ran 1024 cycles and gave no SNDR, because the
       record is too short for a 39 kHz band.
     - moderate
     - make sim prints the in-band spectrum of its record, and its SNDR
       only when the record holds the DC span and the tone's window (at
       least 1667 decisions); otherwise it says the record is too short.
       The model carries the long-record SNDR at every corner.
     - tests/test_simreport.py (short and long records, missing file); row
       sndr from the model bench at every corner.
   * - D3
     - No mismatch run for the CMFB sense pairs, the trim DAC units or the
       comparator offset.
     - moderate
     - Ten fixed-seed mismatch samples at tt for each.
     - Rows ota1_gain_plus_mismatch, ota1_gain_minus_mismatch,
       trim_step_mismatch, comparator_offset and comparator_offset_sigma.
   * - D4
     - Settling had 9% of margin at slow on the schematic, before
       extraction.
     - moderate
     - Phase-2 switches doubled and a 250 uA tail (design notes, first
       integrator too slow at slow).
     - int1_settling at every corner on the extracted ota1, worst 0.0100%
       at slow in the CI run.
   * - D5
     - The start-up bench ramps only VDD, with the references, VCM, IBIAS
       and the inputs at full value from time zero.
     - minor
     - None. The figure is stated for that stimulus.
     - Row startup, as stated.
   * - R1
     - int1_settling took its final value after the summing-node switches
       opened, so it read the switch-off step (0.076% at fast where the
       error was 0.0005%, 0.048% at slow where it was 0.091%).
     - moderate
     - The phase after the step is held for 600 ns and the error is judged
       against the value it settles to, from 80 ns to the normal end of the
       phase. The switch-off step is printed on its own.
     - Row int1_settling, and the figures switch_off_step_mv and tau_ns.
   * - R2
     - The start-up row passed with a dead first integrator, since int2 and
       the comparator still toggle D in a first-order loop.
     - moderate
     - The figure also requires the state-corrected mean of the last 64
       cycles to be within 1% of full scale of the input and V1 to stay
       within +-1 V at the phase ends.
     - Row startup; tests/test_startup.py has a dead integrator, a wrong
       input and a state out of bounds, each of which fails.
   * - R3
     - A failed operating point falls back to a transient one, and the
       command benches' error pattern matched neither line ngspice prints.
     - minor
     - A command bench fails on the notes of a transient operating point
       and on a vector that is not available.
     - tests/test_ngspice.py, on logs in tests/cases.
   * - R4
     - ota1_gain, ota1_noise and ota1_stability used ideal sources for the
       bias and trim currents, and int1_settling drove D from ideal pulses.
     - minor
     - The bias block and the trim DAC at code 0 feed ota1 in those
       benches (ota2 in its own), and a comparator on a pattern source
       drives D through dac_logic in int1_settling.
     - Those benches at every corner.
   * - R5
     - benches/trim_dac.sp and benches/bias.sp were in no configuration.
     - minor
     - Both are benches of signoff/ragsum.toml, with rows on the trim DAC's
       monotonicity (every corner, and 10 mismatch samples at tt), the
       compliance of each trim DAC output and the bias mirror's compliance.
     - Rows trim_dac_monotonic, trim_dac_monotonic_mismatch,
       trim_dac_compliance_plus, trim_dac_compliance_minus and
       bias_compliance at every corner.

Review of the run-time changes
------------------------------

The trim search and the trim DAC's bits changed to bring CI within its
time. The search was reviewed by working cases through it, in
tests/test_trim.py and in 5000 random DACs with 3% errors on each bit and
random offsets (a scratch script run against both searches). The DAC
change was reviewed against the kit's mismatch law and its mismatch rows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The step between codes -1 and 0 is the DAC's major carry, where its
       DNL is largest. A prediction from it alone lands several codes from
       the crossing (five with 4% error on the sign bit), and each code
       costs a run.
     - minor
     - A second prediction from the slope between the untrimmed offset
       and the first predicted code, then a walk to the crossing.
     - tests/test_trim.py: the code found is the best of all 32 on every
       monotonic case, in at most 5 runs with 5% bit errors.
   * - T2
     - A DAC that falls at the major carry reverses the direction, and the
       search walks to the wrong end of the range. In the 5000 random DACs,
       197 were not monotonic and both the new search and the bitwise one
       missed the best code in 193 of them.
     - minor
     - None in the search. At 0.14 LSB of largest DNL with mismatch, the
       major carry is many sigma from falling.
     - Rows trim_dac_monotonic and trim_dac_monotonic_mismatch.
   * - T3
     - A bit drawn as one device of unit fingers takes one mismatch draw
       where separate units took one each.
     - none
     - The kit's threshold and mobility mismatch scale with the whole
       area, so the bit's sigma is that of its units' sum. The width term
       is smaller than before and the length term larger, both under a
       tenth of the threshold term.
     - Rows trim_step_mismatch (0.699 mV) and trim_dac_monotonic_mismatch.

Review of the model and the logic
---------------------------------

The real-number model, its fit, the decimator and level_down were reviewed
by reading their sources and benches against the specification's model and
logic paragraphs, and by the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - ngspice's devices are silent in a transient, so a model fitted from
       transients alone has no OTA noise, and its SNDR would read high.
     - serious
     - The noise of each step is drawn from a seeded generator, scaled from
       the .noise run of each OTA at the corner and the kT/C noise of the
       capacitors (design notes, real-number model).
     - tests/test_fit.py checks the step noise on known spectra. Row sndr
       at every corner judges the model's SNDR with that noise; the
       cs2_halved fault moved it to 67.3 dB in the run at b407e4b, and is
       now caught by int2_network_gain. No row compares the model's
       noise with the transistors, which have none in transient, so the
       noise stays an estimate from .noise.
   * - M2
     - The resonator coefficient g fitted from 10 cycles reads 0.00235 at tt
       against 0.00204 from the capacitor ratio.
     - minor
     - None. The plan allows 0.0015 to 0.0025 for less than 1 dB of SNDR,
       and the fitted value is the one the model runs with.
     - Model bench prints g at every corner.
   * - M3
     - A model that agrees with itself but not with the transistors would
       still give a good SNDR.
     - serious
     - The modulator bench fits the model at its own corner and compares the
       two state-corrected means over the same 256 cycles, and replays its
       own run through the model one cycle at a time (finding E1).
     - Row model_agreement covers the first integrator's charge balance at a
       quarter-scale DC input (a1, b1, the offsets and g), not the
       dynamics that set SNDR. The trajectory rows model_step_v1_rms,
       model_step_v1_peak, model_step_v2_rms and model_step_v2_peak at every
       corner cover the one-step response of both integrators.
   * - L1
     - A run of ones fills the window to +262144, which does not fit 19
       bits, and a 19-bit sum would wrap to -262144.
     - serious
     - The sum runs in 20 bits and saturates to 262143.
     - Decimator bench, 320 ones then 320 zeros, and the
       decimator_no_saturation fault.
   * - L2
     - DIN changes about 20 ns after the rising edge, so a rising-edge
       sample would race the level shifter.
     - serious
     - DIN is taken on the falling edge; level_down's rows hold its delay
       and margin at every corner.
     - Rows level_down_delay and level_down_margin; the flow's 40 ns input
       delay on DIN.
   * - L3
     - After a reset the first three words are sums over a partly filled
       window (61, 125 and 189 samples).
     - minor
     - VALID is held low for those three words, so the first word it marks
       is the first whole-window word.
     - The decimator bench counts any VALID on a partial word after the
       first and the mid-stream reset as a failure, and checks that the
       first VALID is the first whole-window word.

Of the cases that the review did not check, the trim step at 125 C was
measured at two crossings (0.78 to 0.86 mV with mismatch, design notes,
crossing runs). The hold-phase recovery at slow, the 40% clock duty and the
reference applied before VDD were not run.

Review of the model, the logic and the drawn ota1
-------------------------------------------------

The built specification was reviewed by a whole CI run in a fresh clone and
by reading the model, its fit, the SNDR measurement, the level shifter, the
decimator, the layout script and the finger merging, with the model run in
Verilator and its noise budget measured over seeds.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - model_agreement compares the fit nearly with itself: in the model at
       tt, noise1 x10, swing1 at 0.9 V, tau1 x4, a2 halved and ota2 gain at
       30 dB move the state-corrected mean by 0.036%, 0.0000%, 0.0002%,
       0.0085% and 0.0073% against the 0.3% row.
     - serious
     - The modulator bench saves V2 and replays its own run through the
       model from the transistors' input, decisions and states at each
       phase end, and prints the rms and peak one-step errors of V1 and V2.
     - Rows model_step_v1_rms, model_step_v1_peak, model_step_v2_rms and
       model_step_v2_peak at every corner; tests/test_model.py shows each
       limit failing on a recorded tt trajectory with tau1 x4, a2 halved
       and ota2 gain at 30 dB; make sim's -6 dBFS record at tt in the
       README.
   * - E2
     - fit.settling returned 0.47 step/tau as the slew rate of steps that
       never slewed, so the model slewed every step above about half the
       largest.
     - moderate
     - A step slews only where its 70% to 30% pass takes visibly longer
       than a single pole's; where none does, the slew is the bound from the
       OTA's largest output current and the load its time constant implies.
     - tests/test_fit.py (a linear case reports no slewing, a slewing case
       its slew, the bound on a known load); the model bench prints the
       bound and the count of slewing steps at every corner.
   * - E3
     - The model decided on v2 + offset with the nominal comparator, where
       the threshold is the input at which the decision turns high and the
       mismatch row reads 13.5 mV worst.
     - minor
     - The model decides high where V2 exceeds the threshold, and the model
       bench prints the SNDR with the threshold at ±40 mV, the limit of the
       comparator offset row.
     - tests/test_model.py (a +10 mV and a -10 mV threshold from rest); the
       figure sndr_comparator_offset_db at every corner.
   * - E4
     - The summing-node parasitic in the noise gain was typed in as 0.075
       of Cs1 + Cd1, while the input pair alone holds about 0.12.
     - minor
     - The share is measured at the corner from the OTA's input and the
       integrator's network in AC (design notes, real-number model). Once
       int1's network is drawn it comes from its extracted netlist.
     - The model bench prints parasitic1_pf and share1 at every corner
       (0.81 pF and 0.19 at tt in the CI run at e5ad1e2, schematic network
       and extracted ota1).
   * - E5
     - The first three decimator words after a reset are partial, where the
       reference page said two.
     - minor
     - VALID is held low for the three partial words.
     - Row decimator_bench (review row L3).
   * - E6
     - One 2^16-cycle record spreads 0.41 dB rms with the noise seed, as
       much as the gap between corners.
     - moderate
     - The sndr figure is the mean noise and distortion power of 8 seeds,
       with the worst seed printed. The stretch row stays as it is.
     - Row sndr at every corner; tests/test_spectrum.py for the mean.
   * - E7
     - The trimmed offset was never measured away from 27 C, while the trim
       step is 0.78 to 0.86 mV at 125 C.
     - moderate
     - offset_temperature finds the code nearest zero at 27 C and prints
       the offset with it at -40 C and 125 C over 20 samples, and the
       chopped first integrator takes its offset out of the trim's hands.
     - Stretch rows offset_trimmed_cold, offset_trimmed_27c and
       offset_trimmed_hot, 20 samples at tt; row offset_chopped.

Review of the plan for the chopped and power-down modes
-------------------------------------------------------

The plan for the chopped first integrator and for power-down with three more
drawn blocks was reviewed by reading and hand arithmetic. Both are now
built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The power-down current row would count the bench's own IBIAS source,
       which hangs from VDD.
     - serious
     - The IBIAS source is fed apart from VDD and switched off with PD, the
       bias block clamps its gate line, and CLK is gated at its first gate.
     - Rows power_down_current (the VDD pin alone), power_down_ibias and
       power_down_excursion at 125 C; row bias_power_down_current and the
       fault ota2_bias_on_in_power_down.
   * - P2
     - In chopped mode the trim has no effect, and the summing-node
       switches outside the chopper leave about 0.1 to 0.2 mV rms at VIN.
     - serious
     - The chopped offset row is at most 0.25 mV over 10 samples, and the
       documents say that the trim acts with CHOP low only. With the
       network extracted the spread came from the kit's length mismatch of
       the input chopper and of xs4 and xd4; both are now NMOS alone at the
       shortest length (design notes, chopped offset with the extracted
       network).
     - Row offset_chopped (10 samples at tt); the model bench's chop fit
       shows the trim's effect outside the chopper (chop_trim_left_uv);
       make chop_temperature at -40 C and 125 C.
   * - P3
     - A 100 us supply ramp makes the locked start-up row unreachable.
     - serious
     - The locked row stays; a slow ramp becomes a recorded make target.
     - make slow_ramp at slow_cold, its result in the README.
   * - P4
     - Every new row in CI would take the run past its bound.
     - serious
     - The chopped offset at -40 C and 125 C and the mode change on
       transistors are make targets; the chopper fault is aimed at
       int1_chopper, an operating point of seconds.
     - The CI time and its ratio to int1_settling in the README: 18.1 times
       int1_settling at tt at 3d80061 and 20.5 times at f46d0c0, which keeps
       ci_time in signoff/pending.
   * - P5
     - The chopped SNDR row cannot fail, and the core outputs reverse about
       1 V a side at each chopper change while int2 samples V1 in phase 1.
     - moderate
     - The chopper changes at the end of phase 2, its output switches after
       its input ones, so the reversal settles in the hold phase with the
       summing nodes cut off (design notes, chopped first integrator).
       int1_settling runs with CHOP high at every corner, and the model's
       chopped mode takes its offset, ripple and reversal from a chopped fit
       run at the corner.
     - Rows int1_settling_chop and int1_hold_chop at every corner, row
       sndr_chop at every corner, row int1_chopper_in_step and the
       chopper_out_of_step fault.
   * - P6
     - The power-down current row never meets the leakiest case.
     - moderate
     - The row runs at 125 C with the process of each corner and at both
       ends of the supply.
     - Row power_down_current at 125 C with the processes of tt, slow and
       fast (slow_cold is slow at 125 C) at 3.0 V and 3.6 V.
   * - P7
     - A gain row from the kit's capacitor mismatch passes trivially.
     - minor
     - The extracted nominal ratio is judged, and the layout script checks
       the centroids.
     - Row int1_network_gain at every corner in signoff/ragsum.toml and
       signoff/int1_network.toml; layout/int1_network.tcl stops unless the
       units of Cs1 and Cd1 of both sides share one centroid.

Review of the chopped mode, power-down and the three drawn blocks
-----------------------------------------------------------------

The chopped first integrator, power-down and the drawn ota1, comparator and
first network were reviewed by reading and by runs of the same 10 chopped
offset samples at both ends of the supply and temperature range. The plan
for the remaining leaves, the macro and overload was reviewed with it
(N1 to N5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The chopped offset was judged at 3.3 V and 27 C only, and 10 samples
       passed 0.25 mV by chance.
     - serious
     - The same samples are judged at 3.6 V and 125 C and at 3.0 V and
       -40 C with the signed sigma beside each worst value. Four attempts
       on the circuit and the first network's layout did not bring the
       sigma down. With the second network in the chopped benches and
       clock_gen extracted, the signed sigma read 0.054, 0.075 and
       0.032 mV at the three points (design notes, chopped offset across
       supply and temperature).
     - Rows offset_chopped, offset_chopped_hot and offset_chopped_cold with
       their sigma rows.
   * - K2
     - No bench saw the lasting step that a chopper change leaves in V1.
     - moderate
     - int1_settling reads the charge on Ci1 over two hold phases, and
       chop_offset runs each sample from both chopper starts in one session.
       The model's chopped offset and alternating term are fitted from a
       chopped run, so they carry the mean and the difference of the two
       steps.
     - Stretch rows int1_hold_step_to_straight, int1_hold_step_to_crossed
       and int1_hold_step_at_rest at every corner; test of
       ragsum.trim.chopped_offset.
   * - K3
     - The power-down current was read while the OTA bias lines drained.
     - moderate
     - Every bias line of ota1 and ota2 is held at a rail from their own PD
       pins, and the current is read over two windows.
     - Rows power_down_current and power_down_settled at 125 C, row
       power_down_wake_excursion.
   * - N1
     - CI time grows with every new row.
     - serious
     - New rows on short benches, the crossed start in the same session as
       each sample, the power-down current settled by clamps and not by a
       longer run; a core-minute ledger in the README. Step limits and
       tolerances loosened where the figures held, duplicate runs removed,
       faults on rows of seconds (design notes, CI time on a slower machine;
       CI time, the faults and the power-sequence decks).
     - ci_time in signoff/pending with its figure; the run at 5c09744 took
       112.1 minutes, bound by the modulator run at tt.
   * - N2
     - The wiring between ota1 and its network is not judged finer than 1%
       of full scale.
     - serious
     - int1 and int2 drawn as cells, with the shield rule for V1 and ota1's
       core outputs. Shields inside the first network were tried and moved
       the nominal chopped offset by -47 uV (design notes).
     - Not built yet: int1 and int2 as drawn cells follow the leaves.
   * - N3
     - The model folded back above 1.3 V instead of clipping.
     - serious
     - The gain is held at its value at the edge of the fitted range and the
       swing is the linear output range.
     - tests/test_model.py (1.5 times full scale pins V1 at the swing), the
       model bench's SNDR sweep.
   * - N4
     - The chopped-offset rows stay a coin toss at every landing.
     - serious
     - As K1.
     - As K1.
   * - N5
     - The resonator's g could not be judged in the second network's own
       configuration, and its fitted value sat at the limit.
     - serious
     - g is judged on a short charge-transfer bench with both networks
       extracted, and the model takes g from it with the old fitted value
       printed beside it.
     - Row resonator_g at every corner, read from the model bench's run of
       the same deck (g_bench), with g_fitted beside it.

Trim step over temperature
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The step rose 21% from 27 C to 125 C (0.825 mV at slow), the unit being a share of IBIAS.
     - minor
     - The unit comes from trim_ref, a replica of ota1's pair across 2/27 of the reference.
     - trim_step at every corner, trim_step_mismatch_slow.

Design notes
============

Each entry is a failure met while the first cut was designed, with its cause
and the fix that went in. Figures name the bench and corner that gave them,
all on the schematic.

First OTA common-mode feedback
------------------------------

The first CMFB had a diode-connected PMOS load on each sense pair and fed the
diode voltage straight to the top current sources. The loop gain was too low
to hold the output common mode, which sat 60 to 90 mV off VCM across corners.
The load is now a PMOS mirror whose output node (cmfb) is the high-gain point
of the loop, fed to the top source gates through 1 kohm. The loop is
compensated by 0.5 pF and 3 kohm from each output to that node.

Trim DAC linearity
------------------

With 8 um long unit sinks the mismatch between the units gave a visible step
error in trim_dac at tt. The units and their reference are now 16 um long,
and the largest step error is 0.0024 LSB on the same bench.

Series resistor in a switch path
--------------------------------

An rppd of 300 ohm in series with a switch, meant to slow an edge, made the
matrix singular in transient and was removed. The switches are sized for
their own on-resistance instead.

Operating point of the switched-capacitor loop
----------------------------------------------

int1_settling and the modulator bench first stopped in the operating point
with every node at NaN. At DC the summing nodes and the plates between open
switches have no path to any source, and the kit's cap_cmim puts a 55 mohm
resistor in series with its plus plate. A near-zero-conductance node tied
through 18 S to an internal node leaves a pivot the solver rejects. Three
changes fixed it:

* Every MIM capacitor has its plus plate on the driven or switched side and
  its minus plate toward the summing node.
* The transient decks of the switched-capacitor circuits set rshunt to
  100 Gohm, which leaks 17 pA at mid-supply, well under 1 uV a cycle on a
  summing node.
* The clock starts high, so the operating point is taken in phase 1 with
  every sampling plate on a source, and the summing nodes and integrator
  outputs start at VCM through .ic.

Settling bench stimulus
-----------------------

The first int1_settling run showed a step of 0.6 mV where a full-scale step
was intended, because the DAC level in the measured phase cancelled the new
input. The bench now holds D low in that phase, so input and reference add,
and the step is 0.739 V differential at tt.

Clock generator skew figure
---------------------------

The clock_gen bench gave 0.045 ns of skew where the largest single skew
was 0.067 ns. ngspice's compose read a negative value after a positive one
as a subtraction. The worst skew is now taken one measure at a time.

Run time of the long benches
----------------------------

One code of the trim bench took 166 s at reltol 1e-4 with a 0.5 ns step
limit, which put twenty samples of the search far outside the CI budget.
At reltol 1e-3 the same run took 85 s and the offset estimate at code 0
moved by 4 uV (2.4472 against 2.4435 mV, sample 1 at tt); with a 2 ns step
limit as well it took 60 s and moved by 1 uV. The trim, modulator and
start-up benches judge means or wide windows over many cycles and run at
reltol 1e-3. The settling bench keeps reltol 1e-4, because at 1e-3 its
figure moved from 0.067% to 0.052%.

The 2 ns step limit did not hold. The modulator stopped on a timestep too
small at the fast corner 0.35 us into its run, the start-up bench at the fast
corner 5.95 us in, and the first CI run lost trim samples 15 and 16 the same
way, each on the node behind a 1 kohm input resistor just after a phase
edge. All three benches now limit the step to 0.5 ns. The modulator and start-up
runs at fast, and the failed code of trim sample 15, completed at that step.

The step limit was not the cause. In the next CI run code -1 of trim sample 4
stopped at 0.5 ns too, at exactly the same instant (756.419 ns) with the
iteration limit raised to 100, so the solver met a hard point and not a
rough edge. VINP and VINN had no capacitance of their own, only the 1 kohm
source and the channel of the sampling switch as it turned on. int1 now
carries a 30 fF estimated wire load on each input pin, for the routing to
the sampling switches, and the same run completes.

That was not the whole cause either. The run after it lost code +8 of trim
sample 11 the same way, 6.3 ns after a clock edge. With the inputs shorted,
the sampling switch turns on with no voltage across it, a point where the
solver can stall whatever the step. The same deck completes at a 0.4 ns step
limit, because its time points fall elsewhere. The trim bench now runs a
code that stops on a timestep too small again at 0.4 ns, then 0.3 ns,
prints the number of such retries, and repeats the chosen code at the limit
that served it, so the repeat row still compares identical runs.

Start-up figure
---------------

The first start-up figure was 14.15 us at tt and 0.76 us at slow, although
the bitstream toggled and both common modes sat within a few mV of VCM from
about 2.6 us at tt. The window was applied to the raw waveform, and int2's
output common mode kicks up to 58 mV for under a nanosecond at each phase
edge. The common modes are now judged at the end of each clock phase, where
the next stage samples, and the figure at tt is 0.145 us.

Settling judged at the wrong instant
------------------------------------

int1_settling took its final value at the fall of P2E, after the summing-node
switches had turned off, so it judged the switch-off step and not the
settling error (finding R1 of the review of the first built design). The
bench now holds the phase 2 after the step for 600 ns, reads the settled
value 5 ns before that phase ends, and judges the error from 80 ns to the
normal end of the phase. The switch-off step (V1 from the fall of P2E to
1 ns after the fall of P2) and the time constant of the tail between 40 and
60 ns are printed on their own. D now comes from a comparator deciding on a
pattern source, through the real dac_logic.

The first run of the new bench read 298% at slow, because the pattern held
D high in the measured phase and input and reference cancelled. The pattern
was inverted, and the bench prints the level of D in that phase
(d_in_phase, 0 for low).

First integrator too slow at slow
---------------------------------

With the corrected bench the schematic read 0.091% at slow, a single
exponential with a 9.8 ns time constant, where the AC loop of ota1 gave
24.8 MHz (6.4 ns). The summing nodes moved by 0.41 of the output error
instead of the 0.53 that the capacitors give: each phase-2 switch was
1.05 kohm at slow (a DC run of one transmission gate at 1.65 V, 3.0 V,
125 C), so Cd1 charged through 200 ohm plus two switches (4.4 ns) and Cs1
through three switches in series (3.1 ns), which slowed the whole
transfer. Runs of the int1_settling deck at slow:

.. list-table::
   :header-rows: 1

   * - Change
     - error_pct
     - tau_ns
   * - first cut
     - 0.0912
     - 9.83
   * - phase-2 switches (xs3, xs4, xd1, xd2, xd4) doubled to 16/32 um
     - 0.0292
     - 8.29
   * - and the ota1 core scaled to a 250 uA tail (sinks, cascodes and top sources with it)
     - 0.0084
     - 7.63

Both changes went in. The tail costs about 110 uA more supply current. The
switch-off step at tt rose from about 0.55 mV to 1.04 mV with the wider
switches. The trim unit follows gm1, so the trim DAC reference now has 42
fingers (0.238 uA a unit), which gives 0.665 mV a step at tt and 0.681 mV
at slow (trim_step), with a range of +-10.3 mV.

CMFB tail sink headroom figure
------------------------------

ota1_gain now compares the lowest CMFB tail sink drain at +-1.0 V output
with the saturation voltage of a replica sink on the same gate. Taken as
the drain voltage where the replica's current is 2% short of its value at
0.5 V, the saturation voltage read 310 mV at tt, because the replica's
current still rises 12% a volt there. It is now taken against the tangent
at 0.5 V, which gives 138 mV at slow_cold, where the lowest drain sits at
355 mV (margin 217 mV, row cmfb_sink_headroom).

Untrimmed offset and the trim range
-----------------------------------

The CI run after the trim DAC change read an untrimmed sigma of 4.52 mV over
the 20 trim samples, where the run before it read 2.50 mV. The DAC's own
mismatch moves the offset at codes 0 and -1 by about 0.04 mV, so a scratch
bench took ota1's offset at those two codes from operating points in unity
feedback (referred to VIN as trim_step does), 40 samples at tt, with each
DAC: sigma 2.87 mV with the separate units and 3.33 mV with the finger
devices. The two agree within the spread of 40 samples, so the change
between the CI runs is the new mismatch draws, which every device after the
DAC in the netlist also takes. The population sigma is about 3 mV, above
the plan's 2.2 mV.

The trim range of +-10.3 mV at tt is then about three sigma, and the 20
samples reached -9.7 mV (code +14). Five bits give a range of 15.5 steps,
so the range can only grow with the step, and a step near 0.77 mV for the
specification's +-12 mV would leave about 1% of margin to the 0.8 mV row at
slow. The step keeps its margin, and the range is a figure of the datasheet.

Comparator offset
-----------------

comparator_offset sweeps the input in 91 steps of 1 mV, one decision a
run, and the threshold is the midpoint of the two levels where the decision
turns. Ten mismatch samples at tt gave a sigma of 7.4 mV and a largest
magnitude of 13.8 mV on a first sweep of +-30 mV, so the sweep was widened
to +-45 mV. The row allows 40 mV, a tenth of the headroom that ota2 leaves
at V2.

Crossing runs
-------------

Every block's shortest bench (ota1_gain, ota1_noise, ota1_stability,
ota2_stability, bias, trim_dac, trim_step, comparator_offset, comparator,
clock_gen, int1_settling, and startup for out_buffer and the whole
macro) was run once outside CI through benches/crossings.toml at three
crossings that the locked corners leave out: ff at 3.0 V and 125 C
(fast_hot_low), ss at 3.0 V and 125 C with bcs resistors and capacitors
(slow_passives_low), and ff at 3.6 V and -40 C with wcs resistors and
capacitors (fast_passives_high). Slow and cold is a locked corner. Every
row bound to those benches was met at all three, on the schematic, with two
exceptions:

* clock_gen stopped at fast_passives_high in its operating point (gmin and
  source stepping failed, then the transient operating point). The bench
  now starts the phases in phase 2, where the clock starts, and reads a
  non-overlap of 2.11 ns and an early lead of 1.02 ns there. The other
  benches already start every latch from a defined state.
* trim_step_mismatch read 0.81 to 0.86 mV at slow_passives_low and 0.78 to
  0.82 mV at fast_hot_low. Those corners run at 125 C, where gm1 falls and
  the unit does not, while the row is at tt and 27 C, the trim
  temperature, as the locked trim_step row is. The trim code is chosen at
  27 C, so the step at 125 C is a figure of the datasheet and no row.

Worst figures of the crossings: ota2 common-mode phase margin 62.1 deg
(slow_passives_low), ota1 gain at +-0.8 V 64.7 dB with mismatch
(slow_passives_low), settling 0.00095%, start-up 0.245 us, comparator
decision 2.78 ns.

Run time of CI
--------------

The whole CI run took 43 minutes on 8 cores and 322 core-minutes, most of
it in the twenty trim samples (about 13 core-minutes each) and the four
modulator runs (about 25 minutes each). Changes measured one at a time at
tt, with the effect on the figure:

.. list-table::
   :header-rows: 1

   * - Change
     - Run time
     - Effect on the figure
   * - every code of a trim sample in one ngspice session (libngspice),
       the code set by alterparam and reset
     - no saving alone (0.6 s to load, 3.5 s an operating point)
     - waveforms identical to separate runs, repeat 0 uV
   * - trim loop of 8 + 12 cycles in place of 8 + 24
     - 21 cycles a code in place of 33
     - untrimmed offset +2.2 uV (sample 1) and -0.4 uV (sample 2),
       trimmed residual 0.2 uV, same decisions
   * - trim step limit 1 to 2 ns
     - not taken
     - single estimates moved by up to 9 uV
   * - modulator at 2 ns with KLU
     - 13.2 min against 19.6 min
     - not taken: the fast corner stopped on a timestep too small at
       node vinp at 2 ns and at 1 ns, about 1 ns after a falling clock edge
   * - KLU in the command benches' transients
     - about a quarter less a cycle
     - modulator error_pct 0.01436% against 0.014351%
   * - modulator saving V1, D and the supply current only
     - too small to see on a shared machine
     - none
   * - start-up at 1 ns and 2 ns step limits (outside CI)
     - 272 s and 260 s against 337 s
     - not taken: settle time the same, mean error 0.0222% and 0.0225%
       against 0.0219%; the saving is small and the fast corner is where the
       step limit failed before

The second round of changes, measured the same way (tt, two mismatch
samples at a time for the trim, on the extracted ota1):

.. list-table::
   :header-rows: 1

   * - Change
     - Run time
     - Effect on the figure
   * - trim DAC bits drawn as one device of unit fingers each, 42 devices
       in place of 94
     - not timed alone; 52 fewer of about 300 transistors in every trim
       and modulator transient, timed with the rows below
     - trim step 0.666 mV at tt, largest of 10 mismatch samples 0.699 mV
       against 0.688 mV, DNL at most 0.14 LSB (the mismatch draws are new,
       because the devices are)
   * - trim search from the predicted code, walked to the crossing
     - 5 runs a sample with the repeat, in place of 7 or 8
     - the chosen code is the best measured code; on a monotonic DAC it is
       the best of all 32 (tests/test_trim.py)
   * - trim loop of 6 + 8 cycles in place of 8 + 12
     - 3.4 min a sample against 4.6 min
     - estimates moved by 2.9 uV at most over 8 codes of two samples, same
       codes chosen
   * - KLU in the start-up deck
     - 4.8 min against 5.4 min
     - none: settle time 0.245 us and mean error 0.01523% both ways
   * - modulator skips 16 cycles before its 256 in place of 64, with the
       trim DAC above
     - 17.2 min at tt, alone on the machine
     - error_pct 0.0026% against 0.0043%, idd 0.950 mA both ways
   * - modulator at a 2 ns step limit, fast corner, with each of: no KLU,
       gmin 1e-10, 100 fF on the input pins, chgtol 1e-13, trtol 20,
       itl4 100
     - not taken
     - every run stopped on a timestep too small at node vinp, at 9.4 us
       without a change and between 10.4 and 55.8 us with one, mostly
       0.6 ns into a falling clock edge while the sampling switch is on
       and settled to within 60 nV. A change of tolerance moves the stall
       and removes none. At reltol 3e-4 the first 9.6 us completed at
       2 ns, but at 4.8 s a cycle, slower than 0.5 ns at reltol 1e-3. At a
       0.75 ns limit with no other change it stopped at 7.85 us, 1 ns into
       a falling clock edge.

The extracted ota1 first doubled the time of every transient that holds
it, because Magic writes each finger as its own transistor (238 in place of
38): a trim code took about 150 s. layout/merge_fingers.py merges parallel
fingers into one device with the summed width and junction areas, and the
configurations simulate that netlist. A trim code then took 65 to 75 s with
two samples running (tt), and ota1_gain, ota1_noise and ota1_stability
moved by at most 0.4 deg and 0.01 uV against the unmerged netlist.

A failed operating point falls back on a transient one, which ngspice
reports only in notes (finding R3). ragsum/ngspice.py now fails a command
bench on those notes and on a vector that is not available. Every trim and
modulator run checked completed its operating point in source stepping,
so no figure changed.

The fresh-clone CI run at 90c5a7d, the first with the model, the level
shifter and the decimator, took 58.2 minutes on 8 cores and about 410
core-minutes, on a machine slower a core than the one of the run at 281eda2:
int1_settling at tt took 2.6 minutes alone on this machine against 2.2 in the
earlier run with the cores shared, and 3.6 minutes in this run with them
shared. The twenty trim samples took 170 core-minutes (8.5 minutes a sample
on average) and the four modulator runs 154 (37.3 to 39.2 minutes each, of
which ngspice took 35.6 at tt and the fit of the model and its 273 cycles
about 2.7). The start-up runs took 38 core-minutes and the model bench 10.
A run cannot end before its longest modulator run plus the set-up before
signoff (1.7 minutes) and the faults after it (4.2 minutes), about 45
minutes on this machine, so the 40-minute bound and the 15-minute bound on
the longest run both need a cycle of the modulator that costs fewer time
points or fewer devices. Both stay in signoff/pending as ci_time.

One more change of the step was tried after that run, outside CI, on a copy
of the modulator bench at the fast corner with trapezoidal integration in
place of gear:

.. list-table::
   :header-rows: 1

   * - Change
     - Run time
     - Effect on the figure
   * - method=trap at a 2 ns step limit, 76-cycle sine
     - not taken
     - stopped at 0.25 us on a timestep too small at node vinp
   * - method=trap at a 1 ns step limit, 76-cycle sine
     - 5.3 min alone (319 time points a cycle) against 9.1 min at 0.5 ns
       with gear beside one other run (604 a cycle)
     - the same 60 decisions, V1 within 0.2 mV of the gear run at every
       cycle
   * - method=trap at a 1 ns step limit, the 273-cycle quarter-scale DC run
     - not taken
     - stopped at 47.35 us, cycle 236, on a timestep too small at node
       vinp, like gear at 0.75 ns

So the stall moves with the integration method as it did with the
tolerances, and the step limit stays at 0.5 ns with gear.

The bound is now 20 times int1_settling at tt in the same run, which takes
the speed of the machine out of the figure. The fresh-clone run at e5ad1e2,
with the chopped rows, the trajectory rows and the offset over temperature,
took 56.3 minutes on 8 cores, where int1_settling at tt took 220 s: a ratio
of 15.3. The four modulator runs took 32.4 to 37.4 minutes (the one at tt
with the chopped run beside it as a second process), the signoff spec stage
48.3 minutes and the four faults 6.4 minutes. The chopped offset at -40 C
and 125 C, the mode change on transistors and the long sine stay make
targets outside CI.

Real-number model
-----------------

The model advances both integrators once a clock edge by the charge
transfer of their capacitors (model/ragsum_integrators.sv, one cycle of
both integrators, and model/ragsum_model.sv, the macro at its pins). Each
step passes through a single-pole settling with slewing over the
integration time, the state leaks by (a + b)/A(v) with the OTA's gain
falling as A0 (1 - curve v^2), and the output is clipped at the OTA's
swing. The comparator decides high where V2 exceeds its threshold, the
input at which the fitted comparator's decision turns high. ragsum/fit.py
takes every parameter from block runs at the corner, made by the bench
itself through the sign-off header:

* a DC sweep of each OTA open loop, for its gain at zero output, its fall
  at ±0.8 V and its swing;
* a .noise run of each OTA with a unity DC loop, for its in-band rms from
  100 Hz to 39 kHz, its white density at 1 MHz and, folded at the odd
  harmonics of 2.5 MHz, its in-band noise with chopping;
* a DC sweep of each OTA with its outputs held at VCM, for the output
  current per volt of input and the most current an output gives;
* an AC run at 1 MHz of each OTA's input and of its integrator's network
  without the OTA and the integrating capacitors, held in the hold and in
  the integration phase, for the summing-node parasitic (the OTA's input
  and what the hold phase leaves on the node) as a share of the capacitors
  that the integration phase adds;
* two transients of int1 and int2 over 12 cycles with the resonator and the
  comparator as the load of V2 and the decision driven from a source, with
  CHOP low and high and the trim code moved from 0 to +15 halfway; a
  least-squares fit of the end states gives a1, b1, g, a2 and b2, the
  offsets, the trim's effect in each mode and, with CHOP high, the part of
  the first integrator's offset that changes sign with the chopper, and
  each integration phase gives the settling time constant and the slew;
* 41 single comparator decisions from -10 to +10 mV, for its threshold.

The noise of a step is an estimate from .noise, because ngspice's devices
are silent in transient. It holds the kT/C noise of the sampling and DAC
capacitors, the OTA's white noise over the closed-loop noise bandwidth
1/(4 tau), and the in-band excess of flicker over white spread over the
Nyquist band, each OTA term raised by the noise gain (a + b)(1 + share).
It is drawn from a seeded generator, so runs repeat. With chopping the
in-band excess is that of the folded spectrum, so the flicker that the
chopper moves out of the band is gone.

A step slews where its pass from 70% to 30% of the way takes more than 1.2
times tau ln(7/3), the time a single pole takes. Where none slews, the
model takes the largest slew the OTA can give in its loop: the most
current an output gives, over the load that the closed-loop time constant
implies (C = 2 G beta tau a side, G the output current per volt of input).
That load also holds the switches' resistance, so the bound lies low.

The model bench reports the SNDR as the mean noise and distortion power of
8 records of 2^16 cycles with noise seeds 1 to 8, against the signal, and
the worst seed beside it. It also gives the SNDR with the comparator's
threshold at ±40 mV (the limit of the comparator offset row, which every
sample that passes the row lies within), the chopped SNDR with trim code
+15 inside the chopper, and the cycles that a change of CHOP at a seeded
cycle costs the state-corrected mean of a quarter-scale input (32-cycle
windows within 1%).

The modulator bench runs the macro on transistors, by default at a quarter
of full scale for 16 + 256 cycles, and prints error_pct, idd_ma and
model_error_pct, the model fitted at the corner over the same cycles. It
also replays its own run through the model: from the input, the decision,
the chopper state and both integrator states at the end of each hold phase,
the model's next states are compared with the ones the transistors reached,
with the model's noise off. The rms and the peak of those one-step errors
of V1 and V2 are the trajectory figures. --chop runs it with CHOP high,
--toggle changes CHOP at a seeded cycle and prints the recovery, and
RAGSUM_INPUT=sine gives make sim's -6 dBFS record.

Three failures were met while the fit was brought up, each on the model
bench at tt:

* The DC sweep read a gain of 1. Its open-loop copy of the OTA shared the
  reference current and trim DAC outputs of the .noise copy, so each took
  half the bias. Each copy now has its own bias and trim DAC.
* The settling fit found no step. The normalised error was taken with the
  wrong sign, so no sample fell in the 10% to 0.5% window. The sign was
  fixed, and tests/test_fit.py checks the time constant and slew rate on
  synthetic steps with both signs.
* V2 wandered to -1.5 V over the open-loop run. The decision pattern was
  worked out from an ideal loop that started at zero, while the integration
  phase before the first cycle had already moved V1 by -0.17 V and V2 by
  -0.30 V. The pattern now starts from that phase and is taken from the
  first seed whose ideal states stay within 0.9 V and 0.7 V.

The open-loop transient took 2.5 min for 16 cycles at reltol 1e-4 with a
0.2 ns step limit (tt). At reltol 1e-3 with KLU it took 1.9 min, a1, b1, a2
and b2 moved by less than 1e-4 of their values, and the time constants by
4%. The bench now runs 10 cycles at reltol 1e-3 with KLU and a 0.5 ns step
limit, and a whole model bench at tt takes 1.5 min. With 10 cycles g reads
0.00235 at tt and 0.00252 at slow against 0.00206 from the 16-cycle run and
0.00204 from the capacitor ratio. The plan allows 0.0015 to 0.0025 for less
than 1 dB of SNDR, so the fitted value stands and is reported.

Level shifter
-------------

level_down receives DOUT with an hv inverter on VDD, whose threshold near
VDD/2 keeps both delays short on the 2 pF DOUT edge. An hv inverter on
DVDD translates the level (its gate swings to VDD, which the thick oxide
takes), and its PMOS is 4 um wide because only DVDD drives its gate. Two lv
inverters on DVDD sharpen the edge and drive the flip-flop. The first sizes
met every row at the four corners and at the supply and DVDD crossings
(slow at 3.6 V, fast at 3.0 V, slow_cold at 3.6 V, fast_hot_low at 3.0 V
and 3.6 V). The rising delay is the larger at every corner, largest at slow
(1.23 ns), and the falling-edge sample keeps at least 75.4 ns of margin
(level_down bench, schematic).

Two bench faults came up before any figure was kept. {vdd} and {dvdd} are
not replaced inside .control, so every measure failed, and the thresholds
are now taken from the mean of v(vdd) and v(dvdd). The DVDD static current
includes leakage that enters OUT from the flip-flop's own supply through
its D input, so it is reported and no row holds it.

Decimator and its flow
----------------------

DIN from level_down settles about 20 ns after the rising clock edge and
holds until the next one, so the decimator takes it on the falling edge,
with 40 ns of input delay budgeted in the constraints. RST_N is released
at any time, so its release passes through two synchronising flip-flops,
and its path into their clear pins is bound by a 20 ns max delay with no
hold check. The setup slack at slow (19.6 ns) is read on that bound; every
clocked path has more (decimator_flow bench, routed block).

Three faults came up while the stock flow was brought up on the block, each
on a run of flow/decimator.sh:

* The clock tree broke the liberty fanout limit of 8. The tree is now built
  with clusters of 8 and a buffer every 100 um.
* Detailed routing left shorts beside the decap cells. The fill uses the
  sg13g2_fill_1 and sg13g2_fill_2 cells only.
* The slack that OpenROAD's Tcl returns is in seconds, and the first figures
  read 2e-8. They are now scaled to ns, and ragsum/flow_reports.py checks
  each figure against the worst path that the same log prints.

The platform has one extraction rule set, so slow and fast would read the
same wires. The final timing session scales resistance and capacitance by
1.11 at slow and 0.89 at fast before it writes each corner's SPEF.

The detailed-route DRC report and the antenna report are empty files when
nothing is found, so an empty report could also be one that was never
written. The flow report takes each count from the report and checks it
against the count that the route log prints, and a missing line fails.

Model spectrum header
---------------------

The first `make datasheet` on a CI report drew neither model plot: the
model bench writes its column header with a description after a comma
("# frequency_hz power_dbfs, model, -6 dBFS sine"), and the reader took
every word of the line as a column name. The test case had been written
with the bare header, so the tests passed. The reader now takes the column
names before the first comma, the test case carries the header as the
model bench writes it, and a header whose names are split by a comma still
fails.

Chopped first integrator
------------------------

With CHOP high the chopper around ota1 changes state once a cycle. Its input
switches (16/32 um here; an nmos alone at 12/0.45 um since, see the chopped
offset with the extracted network) sit between the summing nodes and the
input pair, and
its output switches (24/48 um) between the OTA's core outputs and V1, so Ci1
and the trim DAC's inputs keep their places and the trim current is chopped
with the OTA's own offset. With CHOP low the chopper rests straight, and
every bench of today's mode runs through its closed switches.

The first cut changed state at the fall of P1E, at the start of phase 2,
with both choppers on the same phases. int1_settling with CHOP high
(schematic clock_gen, tt) started its step from V1 = 0.192 V where the
unchopped run had 0.371 V, and a run that wrote V1 at every phase end showed
about +2.5 mV of V1 added at every change. Moving the change to the fall of
P2E, at the end of phase 2, left it (+3.8 mV and +1.1 mV at two changes).
The output switches inject channel charge onto V1 while both choppers are
open, which kicked V1 by 0.19 V and, through Ci1, the summing nodes by
180 mV apart, at the moment the input switches opened. The difference of
their channel charges stayed on the summing nodes. The output chopper now
takes its own phases, a copy of the input ones delayed by four inverters
(2.4 ns at tt, 1.6 ns at fast from the input switches closing to the output
ones opening, clock_gen bench), so no input switch opens on a kicked
summing node. With that, the step started from 0.370 V against 0.371 V
unchopped after four changes, and the chopped offset of the first two
mismatch samples read 0.026 and 0.152 mV (chop_offset, tt).

The change stays at the fall of P2E. The summing nodes are then cut off
from the sampling and DAC capacitors, and the reversal of the core outputs
(V1 dipped from 1.11 V to 0.35 V and came back in the hold phase after the
full-scale step, int1_settling at tt) settles while no switch closes on
them. int2 takes V1 only at the fall of P1E, about 90 ns later. At the
start of phase 2 the summing-node switches would close during the reversal
and keep a charge that depends on V1; that case was not run with the
delayed output phases. The row int1_hold_chop holds the change of V1 over
the last 20 ns of that hold phase.

The chopper flip-flop is clocked from P2EB and samples CHOP there, so a
change of the pin takes effect at the end of a phase 2, never in the middle
of a phase. It has no reset, and the benches start it straight through .ic
on its latches and the eight phases. In the operating point, taken in
phase 1, its master latch holds, so the master's nodes are set too.

Chopper phases of clock_gen
---------------------------

Three faults came up while the chopper phases were first added, each on the
clock_gen bench (schematic):

* The chopper phases skewed by 0.156 ns at tt against their complements,
  because the predriver's pull-up was too weak for the driver gate. It is
  now 3 um wide, and the skew is 0.063 ns.
* Clocking the flip-flop from P1E itself moved P1E's early lead by 2 ps. The
  clock now comes from the complement through two small inverters.
* At fast, with the master's nodes and the slave's set by .ic in an
  operating point taken in phase 2, gmin and source stepping failed and the
  transient operating point started the chopper crossed. The bench now sets
  the slave and the phases only, since in phase 2 the master follows its
  input.

Model fit with the trim and the chopper
---------------------------------------

The first fit with the trim code moved halfway through the open-loop run
gave g = -0.00244 and an rms residual of 1.3 mV at tt, and the SNDR fell to
64.9 dB. A new code shifts the held V1 at once, in the hold phase before its
first integration, and that jump was no column of the fit. The fit now has
a column for it, with the chopper state of that hold phase. g then read
0.00228, the residual 19 uV (27 uV chopped), and with CHOP high the trim
left 3.6 uV a code outside the chopper against 245 uV a code unchopped
(model bench, tt).

The slew check first refused the fit at tt, because the bound from the
OTA's current and load (57 V/us) lay below step/tau of the largest step.
tau is taken from the tail of the steps, which the switches' resistance
slows, so step/tau is no lower bound on the slew rate, and the check was
dropped.

Verilator 5.046 left a loop counter at zero after a while loop whose body
held a `continue` and a delay (#1), although the body had counted. The
replay testbench has no `continue`.

Offset over temperature
-----------------------

offset_temperature takes ota1 with its bias and trim DAC in unity feedback,
as trim_step does, finds the code nearest zero offset at 27 C from all 32
codes, and takes the offset with that code at -40 C and 125 C. Three faults
came up while it was written:

* A vector made after the first operating point belongs to that analysis's
  plot and is gone after the next one, so the summary could not be
  computed. Every working vector is now made before the first operating
  point.
* `reset` puts back the deck's own temperature, so after `option temp=125`
  and a reset the operating point was at 27 C. The deck sets the
  temperature after every reset.
* The repeat at 27 C read 5.6e-14 uV, a rounding difference of two
  scalings. Both values are now compared in volts with one expression.

Over the 20 mismatch samples at tt (extracted ota1, 3.3 V), the worst offset
with the chosen code was 1.108 mV at -40 C, 0.450 mV at 27 C and 0.984 mV at
125 C (design run before the chopper). Sample 8 lay beyond the trim range
in this deck (untrimmed +10.9 mV). By a line fitted to the 20 samples, the
change from 27 C is about +0.09 mV a code at 125 C and -0.05 mV a code at
-40 C, so a code of +14 leaves about 1.3 mV hot, below the 2 mV that the
step alone suggested.

Decimator words after reset
---------------------------

VALID is now held low for the three words after a reset whose window is
only partly filled. The reset test then stopped with too few words, because
its 64 x 8 clocks after the release held only four marked words. It runs
64 x 11 clocks and sees seven. The flow's worst hold path is now the word
counter into VALID at fast (0.117 ns).

Trajectory rows
---------------

The limits of the trajectory rows come from design runs of the modulator
bench at the four corners and with CHOP high at tt (extracted ota1, the rest
schematic), replayed through the model fitted at each corner, and from the
tt run replayed again with one parameter changed:

.. list-table::
   :header-rows: 1

   * - Run
     - V1 rms
     - V1 peak
     - V2 rms
     - V2 peak
   * - tt
     - 70 uV
     - 159 uV
     - 40 uV
     - 69 uV
   * - slow
     - 95 uV
     - 262 uV
     - 30 uV
     - 68 uV
   * - fast
     - 97 uV
     - 199 uV
     - 37 uV
     - 65 uV
   * - slow_cold
     - 58 uV
     - 124 uV
     - 39 uV
     - 56 uV
   * - tt, CHOP high
     - 99 uV
     - 201 uV
     - 40 uV
     - 73 uV
   * - tt, tau1 x4
     - 3890 uV
     - 5113 uV
     - 40 uV
     - 69 uV
   * - tt, a2 halved
     - 70 uV
     - 159 uV
     - 62.9 mV
     - 148 mV
   * - tt, ota2 gain 30 dB
     - 70 uV
     - 159 uV
     - 4087 uV
     - 9015 uV

The limits are 400 uV and 1500 uV on V1 and 200 uV and 1000 uV on V2, about
four times the worst corner and a tenth of the changed models' errors.
tests/test_model.py replays a recorded tt run (tests/cases, from the CI run
at e2be560 with the final switch sizes: 53 uV and 122 uV on V1, 41 uV and
77 uV on V2) with each changed model and checks that both its limits fail. With tau1 only doubled
V1 reads 59 uV rms, below the fitted model's 70 uV, because 10.8 ns over
97 ns leaves under 0.02% of a step, so the rows see settling only once it
costs a step about a tenth of a millivolt.

Chopped offset
--------------

The chopped offset row (at most 0.25 mV over 10 samples at tt) was missed
at first, and the summing-node switches were made smaller. Each attempt ran
chop_offset on the 10 samples at tt (extracted ota1, the rest schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Largest of 10
     - Sigma, signed
   * - xs4 and xd4 16/32 um, input chopper 16/32 um
     - 0.259 mV, 2 samples above 0.25 mV
     - 0.144 mV
   * - input chopper 8/16 um, samples 1 to 3 only
     - 0.220 mV where the first read 0.259 mV
     -
   * - xs4 and xd4 8/16 um, input chopper 16/32 um
     - 0.231 mV
     - 0.128 mV

The charge that the switches on the summing nodes leave there lies outside
the chopper, and its mismatch part falls with the square root of their
area. xs4 and xd4 carried the larger share (samples 1 to 3 moved by 0.04 to
0.05 mV when they were halved, against 0.01 to 0.04 mV for the input
chopper), so they went back to 8/16 um, which the first integrator's
settling now affords with the 250 uA tail: int1_settling read 0.024% at
slow (schematic network, extracted ota1) against 0.1%. The input chopper
stays 16/32 um, because at 8/16 um its on-resistance would add about a third
to ota1's white noise power in every mode, which the model does not carry.

Stability benches with the chopper
----------------------------------

ota1_stability now holds ota1 in its chopper, straight, with the switch
sizes of int1 between the feedback network and the OTA's pins, so the
output switches' resistance sits in both loops. The margins moved by under
2 deg (fast, schematic chopper): 86.9 to 85.1 deg differential and 68.1 to
69.8 deg common mode in the integration phase. In the first CI run with the
chopper, gmin and source stepping failed at tt, fast and slow_cold and the
operating point came from ngspice's transient fallback. A run with more
iterations converged directly at tt and gave the same margins within
0.03 deg, but failed at fast. The DC feedback across Ci1 is now 100 Mohm in
place of 1 Gohm in this bench, which puts its pole near 300 Hz, far below the
crossovers. The operating point converges directly at the four corners and
the margins moved by under 0.02 deg at fast.

Comparator layout
-----------------

The first layout of the comparator put the whole SR latch to the right of
the StrongARM. Its threshold at nominal came out at -4.8 mV, so the ±1 mV
decisions of the comparator bench found nothing at any corner. op carried
about 0.25 fF more than om, from om2 crossing the block to the latch, the
substrate tie and the n-well reaching under the right spine only, and op's
gate tracks lying above om's in both channels. The latch moves its
threshold by about 2.3 mV for 0.1 fF on om and 3.6 mV for 0.1 fF on dm
(extracted, tt). The SR latch is now split into mirrored halves beyond each
spine, the ties and the well are symmetric, the om and op track order is
swapped between the two gate channels and each pair of mirrored trunks runs
to the same height. The extracted wiring then reads 18.264 fF on om against
18.251 fF on op and 9.57 fF on both dm and dp, and the threshold +0.1 mV,
the resolution of the search (design runs, extracted comparator, tt).

Power-down
----------

PD is buffered in each block that uses it. The bias block clamps its gate
line to VSS and pulls the reference line of each user (ota1, ota2 and the
trim DAC) to VDD, so every PMOS mirror of the OTAs and the trim DAC is off
whatever the IBIAS pin does. The OTAs themselves carry no power-down
device. clock_gen gates CLK with PD in a NAND at its input, so phase 2 is
held and the comparator rests in reset, and out_buffer gates D with PD, so
DOUT is low.

The first power_down run at fast, 125 C (schematic blocks, extracted ota1)
read 0.37 uA at the VDD pin, but a node excursion of 266 mV below VSS on the
bias block's ref_mid, the node between the two devices of the reference.
The clamp's step on the gate line couples it down through the upper
device's gate capacitance, and with both devices off nothing brings it
back. Each middle node of the bias mirrors now has an NMOS to VSS on PD.
The next run showed three more nodes of the same kind:

* the node between the two series NMOS of the clock NAND, 221 mV below VSS,
  kicked at every fall of the running clock while the NMOS on PD was off.
  The clock's NMOS is now on top of the stack, next to the output.
* the nodes between the unit devices of the trim DAC, 183 mV above VDD,
  coupled up as IREF went to VDD. A PMOS on the inverted PD holds each at
  VDD, and the trim DAC has a PD pin for it.
* the node between the series PMOS of the clock's first NOR, 141 mV above
  VDD, where both are off in phase 2 with the clock held. A PMOS on the
  inverted PD holds it.

The largest excursion then read 62 mV at 3.0 V and 73 mV at 3.6 V, on the
inner source node of the trim DAC's reference device as PD rises, and the
VDD pin 0.36 and 0.37 uA (design runs, fast at 125 C).

ota2 layout
-----------

In the first cut of ota2's layout the OUTP and OUTN trunks and tracks ran
side by side in the spine and the channels (12 fF between them), as did the
two folding nodes (18 fF), and OUTN also ran next to outpf (12.5 fF). The
hold-phase differential margin fell from 95.4 to 91.2 deg and the model's
SNDR from 73.22 to 72.98 dB at tt, below the 73 dB stretch row. A quiet bias
net now runs between every two of OUTP, OUTN, outpf and outnf in the spine
and the first row's tracks, and tail between the folding nodes above the
input pair. The coupling between them is gone, and the hold-phase margin
reads 93.5 deg and the SNDR 73.17 dB (design runs, extracted ota2, tt).
Refitting the model with tau2 moved by 1% either way moved the SNDR of 8
seeds by 0.1 to 0.2 dB, so the stretch row's margin at tt lies within the
fit's own spread.

Magic extracts the 11.875 um rppd segments of ota2's degeneration
resistors as 11.88 um, so each resistor reads 190.08 um (0.04% long), well
within LVS's tolerance.

Run at 5247aea
--------------

The fresh-clone run at 5247aea, which changed only documents and made
offset_temperature_repeat a row, ended SIGNOFF FAIL: the four modulator runs
stopped at the bench's 45-minute time-out. The machine was loaded by the
layout and power-down work of the next change running beside it, and
int1_settling at tt took 350 s where the run at e5ad1e2 had 220 s. Every
other row passed and the four faults were caught. The modulator bench's
time-out is now 90 minutes, which still ends a whole run inside 120.

First integrator's network
--------------------------

The switches and capacitors of the first integrator form the drawn leaf
cell int1_network, and int1 holds ota1, that cell and the wire loads of the
lines between them. Cs1 and Cd1 of each side are four units of 18.2 um
(0.49977 pF each with the kit's area and perimeter terms, so 1.99909 pF a
capacitor, 0.05% low), placed in a 4 by 4 common-centroid array in a ring
of dummy units tied to VSS. Ci1 of each side is one 59.95 um device beside
the array. The layout script computes the centroid of the units of each of
Cs1 and Cd1 of both sides and stops unless all four are one point (82.5,
152.5 um).

Four faults came up on the way, each on the gain bench on the network
alone or on a design run at tt (extracted network and ota1):

* The gain row read 0.36%. The track order in the channels and the spine
  put dap beside both left plates, 17 fF from dap to san against 5 fF from
  dan to sap, and that charge reaches the summing nodes through the
  floating sampling plates. Every channel and the spine now carry the
  mirrored order sap dap dan san and sbp dbp dbn sbn.
* The gain row read 0.09%, from 2.7 fF between san and sbp across a
  0.3 um VSS shield in the array channels. The shield is 3 um wide over the
  whole array, and the row reads 0.03%.
* The chopped offset read about ±1 mV, because the line to ota1's inverting
  input ran beside OUTP in the switch channels (9 fF), a path that the
  chopper does not reverse. ota1's input lines now lie only between quiet
  tracks (0.3 fF), and the offset read 0.03 to 0.18 mV on three samples.
* The model fit wrote its own copy of the network named int1_network,
  which clashed with the new cell. The copy is now int1_switched, and each
  integrator output is driven from a source of its own that follows its
  summing node, so Ci1 carries no current and the output's other loads are
  not counted in the summing-node capacitance (0.345 pF in the hold phase,
  where a shared source had read 0.87 pF).

With the network extracted, the gain row reads -0.034% on the P side and
-0.002% on the N side at tt, and -0.038% at fast. int1_settling reads
0.00094% at tt against 0.00068% on the schematic network and
int1_hold_chop 0%, chop_offset 0.226 mV worst of 10 against 0.231 mV,
and a1 in the modulator 0.3710 against 0.3703 (design runs at tt). The
model's one-step error on V1 along the modulator run then read 410.8 uV
rms and 527 uV largest (442.5 uV rms with CHOP high) against the 400 uV
row, where the schematic network gave 52.7 uV. The error was a steady
-407 uV in every step. The replay took each cycle's input from the left
plates of Cs1 as P1E falls, and there the quarter-scale input read
0.24903 V, 0.39% below the source, while the model's a1 is fitted against
the source voltage in the open-loop run; a1 times the difference is
359 uV. The converter itself read the input within 0.0029% of full scale
in the same run, so the low reading lies in the probe, not in the
transfer, and its cause on the plates was not looked into. The replay now
takes the input from the sources before the 1 kohm of each pin, the input
that the fit uses. Recomputed from the same run, the error reads 70.5 uV
rms and 165 uV largest, and 110.5 uV and 274 uV with CHOP high.

The kit's Magic generator for cap_cmim gives 30 um as its largest side, but
it drew the 59.95 um Ci1 and LVS matched it. A side that is not a multiple
of 0.01 um (18.205 um) is drawn 5 nm larger without a message, so the unit
is 18.2 um.

Run at 84edbd7
--------------

The fresh-clone run at 84edbd7, the first with power-down and with ota2,
the comparator and the first integrator's network extracted, ended SIGNOFF
PASS for the four block configurations and SIGNOFF FAIL for ragsum:

* The power-down bench's operating point failed at ss, 3.0 V and 125 C
  (the slow and slow_cold corners, which run there at 125 C), so two of its
  eight runs gave no value and the fault ota2_bias_on_in_power_down could
  not be judged. The other six read at most 0.429 uA at the VDD pin and
  73 mV of excursion. The bench now carries the modulator bench's 100 Gohm
  DC path, and a design run at slow read 0.475 uA and 61 mV. With the
  fault's patch applied, all eight corner and supply points converged and
  read 2.67 to 5.00 mA (faults run in a fresh clone of 89ee4d3, stopped
  before its verdict).
* The chopped offset read 0.387 mV on sample 3 against the 0.25 mV row, one
  of 10 outside. A design run on the extracted network at fe1c533, before
  the power-down devices were added, had read 0.226 mV worst of 10; the
  devices of the netlist and their order changed in between, so the draws
  are not the same. The row stands in the pending list.
* The run took 67.1 minutes, 21.6 times int1_settling at tt (186 s),
  against 20. The power-down and wake-up benches add about 46
  core-minutes; the modulator runs took 28.6 minutes on average against
  35.5 at e5ad1e2.

Chopped offset with the extracted network
-----------------------------------------

The chopped offset row (at most 0.25 mV over 10 samples at tt) read
0.387 mV on sample 3 with the first integrator's network extracted. To find
where it comes from, each of the 10 chop_offset sample folders at 67ec29d
(tt, extracted ota1, comparator and network) was rerun with copies of its
netlist, by a script kept outside the project. In the copies the kit's MOS
subcircuits are copied under new names with every mismatch draw still made
but multiplied by zero, and the chosen devices take those names, so every
other device keeps its own draw. The built design read +0.026, -0.085,
-0.387, -0.124, -0.001, -0.063, -0.044, -0.008, -0.162 and +0.217 mV on
samples 1 to 10 (signed). The part of a group is the built value less the
value with that group quiet:

.. list-table::
   :header-rows: 1

   * - Devices quiet
     - Their part, rms over the samples
   * - the input chopper (8 devices)
     - 112 uV (8 samples); its length draws 120 uV and its threshold
       draws 73 uV (4 samples), its width and mobility draws under 6 uV
   * - xs4 and xd4 (8 devices)
     - 68 uV (9 samples); length 61 uV, threshold 67 uV (4 samples)
   * - xs2 and xr2
     - 21 uV
   * - ota1
     - 19 uV
   * - the output chopper
     - 4 uV
   * - clock_gen
     - 3 uV

With every MOS device quiet the offset reads -54 to -60 uV, -57.8 uV on
average (6 samples, the capacitors and resistors still drawn), where the
same runs with the schematic network read -11 uV (samples 1 and 3), so the
layout adds about -46 uV to the nominal offset. Its cause was not found:
the couplings to both summing nodes from the clock lines are equal (0.95 fF
from each of P2EB, CHSB and CHXB, 0.59 fF from P2E, CHS and CHX), and the
largest differences between the two sides are on the bottom plates (15 fF
from sbp to VCM against 3.6 fF from sbn, 8.5 fF from sbn to VDD against
1.5 fF from sbp), where both are quiet rails.

The kit draws a length error of 3 nm for every device, whatever its area,
so a switch's charge error grows with its width and its overdrive and not
with the square root of its area. Sample 3 with the input chopper quiet,
against the built design, differs in V1 by a step of -128 uV at each change
from crossed to straight (CHS rising, V1 near 0 V after a -1 decision) and
by under 0.1 uV at each change from straight to crossed (V1 near 0.37 V).
In the trim bench with its inputs shorted the decisions alternate in step
with the chopper, so each kind of change always meets the same V1.

Three attempts were run on the same 10 samples as what-if netlists (the
layout unchanged, the device lines edited in the extracted netlist):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Largest of 10
   * - input-chopper drivers in clock_gen 8 times weaker, CHS edges 0.23 ns
       to 0.98 ns (10 to 90%)
     - 0.387 mV at sample 3; every sample within 0.04 mV of the built
       design, so the edge rate does not set the charge that stays
   * - input chopper as an nmos alone, 24/0.45 um, the on-conductance of the
       present pair at tt, its pmos kept as an idle device so the other
       draws stay in step
     - 0.436 mV at sample 10, which read 0.217 mV; sample 3 read 0.273 mV
   * - xs4 and xd4 at the kit's shortest lengths, 6/0.45 and 12.8/0.4 um,
       the same W/L; then with the nmos-only chopper as well
     - 0.331 mV at sample 3; with both changes 0.425 mV at sample 10

None reaches 0.25 mV on all 10 samples. The length draw moves a switch's
charge by its width times its overdrive times 3 nm, so for a given
on-conductance the error grows with the length and falls with the
mobility: the nmos of a transmission gate carries the conductance at
about a third of the pmos's charge error per siemens, and the shortest
length cuts both terms. The second attempt sized the nmos-only chopper at 24 um,
a third more conductance than the pair it replaced. Two more what-if runs
on the same samples: the input chopper as an nmos alone at 12/0.45 um read
0.237 mV worst (sample 10); with xs4 and xd4 as nmos alone at 9.2/0.45 um
as well, 0.197 mV worst, every sample within 0.25 mV.

Built, as the fourth attempt: xs4 and xd4 are nmos alone at 8/0.45 um (two
4 um fingers, 13% less conductance at tt than the 8/0.6 and 16/0.5 um
pair), and the input chopper nmos alone at 12/0.45 um (three fingers, two
thirds of the pair's conductance, so its noise is about a quarter of
ota1's white instead of a sixth). The summing nodes sit at the virtual
ground near VCM, where an nmos alone conducts at every corner. P2EB, CHSB
and CHXB then reach no device in the network and are no longer its pins;
int1 and clock_gen keep them, and the drivers of CHSB and CHXB now load
only their wiring. Redrawn and extracted, the network passes DRC, LVS and
its gain row (0.039% worst, signoff/int1_network.toml). Two faults came up
on the way to that, both in make layout: signoff extract stopped because
the ports P2EB, CHSB and CHXB had no label on a drawn shape once no device
reached their tracks (they left the cell's pins), and KLayout's M4.d
(minimum metal4 area) failed twice where the trunks of OTAINP and OTAINN
had shrunk to a single via landing after their pmos-row tracks went (those
two nets now have no trunk). Design runs with
the extracted network (signoff sim, chop_offset at tt, the others at every
corner they run at):

* chop_offset: 0.181 mV worst of 10 (sample 6), signed sigma 0.135 mV,
  against 0.387 mV before;
* int1_settling: 0.0456% at slow against 0.0304% in the run at 84edbd7, and
  0.0431% with CHOP high; int1_hold_chop unchanged at 0.000135%;
* ota1_stability: differential phase margin 82.2 deg worst (slow_cold)
  against 83.2 deg, 72.1 deg in the hold phase against 75.0 deg;
* power_down at slow and slow_cold: 0.474 uA and 61 mV of excursion.

The whole run on it is in the README.

Run at 3d80061
--------------

The fresh-clone run at 3d80061, with the nmos-only switches on the summing
nodes and the shorter wake-up run, took 68.3 minutes on 8 cores, where
int1_settling at tt took 226 s: 18.1 times it. Every row of
signoff/ragsum.toml passed (63 of 63) and the four block configurations
ended SIGNOFF PASS. The faults check failed on one item: with the patch of
ota2_bias_on_in_power_down applied, the power-down bench's operating point
failed at ff, 3.6 V and 125 C (gmin and source stepping both failed), so
that one of its eight runs gave no value and the row could not go from
pass to fail, though the other seven read 2.67 to 4.47 mA. The same bench
without the fault had needed source stepping at every corner. It now
starts from a supply ramp with no operating point, as the start-up bench
does: VDD rises over 1 us with IBIAS's own supply, the clock swings to the
ramping supply, and PD rises at 1.65 us, two cycles after the start-up
condition holds. The current is still the mean over 10.05 to 12.05 us
after PD rises. Design runs of the new bench (signoff sim, every corner
and both supplies) read 0.466 uA worst, 72.7 mV of excursion and 0.2 mV
on IBIAS; with the fault's patch applied to a copy, all eight points read
2.64 to 4.97 mA.

In the same run the untrimmed offset's sigma over 20 samples read
3.69 mV against 2.65 mV at 84edbd7. One sample read +9.49 mV and took code
-15 of the trim's -16 to +15; without it the other 19 have 3.0 mV rms. The
devices of the network changed in number, so every later device drew
anew, and the spread of the unchopped offset was not broken down by
device here.

Run at f46d0c0
--------------

The fresh-clone run at f46d0c0, with the power-down bench starting from
its supply ramp, ended SIGNOFF PASS for all five configurations: every row
of signoff/ragsum.toml met (63 of 63) and every planted fault caught,
ota2_bias_on_in_power_down at all eight points (2.64 to 4.97 mA). Every
figure outside the power-down rows repeated the run at 3d80061 to the last
digit. The run took 62.8 minutes, where int1_settling at tt took 184 s:
20.5 times it, against 18.1 in the run at 3d80061 (68.3 minutes, 226 s).
The spec stage took 47.4 minutes for about 380 core-minutes with the
chopped modulator run beside the one at tt, close to its bound on eight
cores, and the faults 12.6 minutes, where the model and chopped settling
runs took up to twice their time in the spec stage (6.2 against 3.8
minutes for the model bench). ci_time stays in signoff/pending.

What each extracted block adds to a run of the whole modulator
--------------------------------------------------------------

The wake-up bench (an operating point in power-down, then 8.2 us of the
whole modulator converting) was run at tt six times side by side on the
eight cores at f46d0c0, each with its own copy of signoff/ragsum.toml that
kept the layout keys of some drawn blocks and simulated the others from
their schematics (the copies were deleted after the runs). Run times, from
the first to the last file of each run folder:

.. list-table::
   :header-rows: 1

   * - Extracted
     - Run time
   * - none
     - 397 s
   * - ota1 alone
     - 401 s
   * - ota2 alone
     - 406 s
   * - the comparator alone
     - 384 s
   * - the first integrator's network alone
     - 388 s
   * - all four
     - 449 s

Each block alone moves the run by less than the spread between runs
(about 3%), and the four together add 13%, about 3.5 minutes of a 27-minute
modulator run if the share holds there. The extracted networks have their
parallel fingers merged (make layout); the parasitic capacitances are what
is left to add.

Read back after the run at f46d0c0, left for the next change:

* P2EB, CHSB and CHXB stay pins of int1 and outputs of clock_gen, whose
  drivers of CHSB and CHXB now load only their wiring, and the switch table
  of layout/int1_network.tcl still lists them for the nmos-only switches,
  with unpainted gate tracks kept for them in the pmos row. Taking them out
  changes the pins of int1 and clock_gen, every deck that places them and
  the network's layout, so it waits for a change that a whole run can
  follow.
* benches/wake_up_post.py finds the fall of PD once more after wake_time
  has found it.

DAC logic, output buffer and level shifter layouts
--------------------------------------------------

dac_logic, out_buffer and level_down are drawn from the kit's generators as
one row of nmos under one row of pmos, with a substrate tie under the nmos
row and an n-well tie under the pmos row, in the manner of the comparator.
The nmos and pmos of each gate share a column, the gate tracks lie above
each row and the source and drain tracks below it, and metal4 trunks in the
gaps join a net's tracks.

In dac_logic the DN half is the DP half moved to the right, on the same
tracks and with its trunks at the same places. Each half runs nand,
inverter, predriver, pass gate, drive and complement from left to right, so
each drive stands next to its complement and dpi and dpt reach their
drives over the same distance.

level_down has devices on two supplies. The receiver's pmos sits in an
n-well on VDD, and the translating pmos and the thin-oxide output stage in
one n-well on DVDD, 3 um from the first (the kit asks for 1.8 um between
wells on different nets). The thin-oxide devices have ties of their own and
lie 4 um from any thick-oxide diffusion, so the thick-oxide layer that Magic
grows around the sg13_hv devices stays off them. LVS reads the receiver's
bulk on VDD and the translating pmos's on DVDD, as in the schematic.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Own row
     - Limit
   * - dac_logic
     - 1,419 um²
     - dac_logic_skew, larger skew between the VDD/2 crossings of DP and
       DPB and of DN and DNB at both edges of phase 2
     - 1 ns
   * - out_buffer
     - 438 um² (513 um² after the power-down repair below)
     - out_buffer_delay, larger of the delays from D to DOUT at VDD/2 into
       2 pF
     - 5 ns
   * - level_down
     - 478 um²
     - level_down_delay on the block alone
     - 10 ns

Both halves of a DAC switch must be open before phase 1 closes the reset
switches, 3 ns after phase 2 falls. A third of that is allowed between the
two halves, which leaves the rest for the drives' delay from phase 2
(1.24 ns at slow, schematic). The bench loads each drive with the gates of
the DAC switches of both integrators, written as kit devices whose
channels are held at the reference that they pass. D reaches the
decimator's flip-flop through the buffer and the level shifter within the
10 ns of level_down_delay, well inside the 80 ns before the decimator
samples, and the buffer takes half of it. The level shifter's own bench
drives IN with a 4 ns ramp (3.2 ns from 10 to 90%, against the buffer's
2.7 ns at slow on the schematic) and loads OUT with the kit's flip-flop and
20 fF, as the level_down bench does.

Two faults came up in level_down, both found by `signoff extract` and
`signoff run signoff/level_down.toml`:

* LVS failed because the script's column procedure took one length for the
  nmos and the pmos, so the two thick-oxide pmos were drawn at 0.6 um
  against 0.5 um. Each device now takes its own length.
* DRC then failed M2.b (16 places) and V1.b (4 places) at the thin-oxide
  gates. At 0.13 um the source and drain stripes lie 0.255 um either side
  of the gate contact, and the gate's via and metal2 came within 0.11 um of
  the stripes' metal2. The gate of a thin-oxide device now goes up half a
  micron on metal1 before its via.

The three configurations then ended SIGNOFF PASS. Every row of
signoff/ragsum.toml on a short bench that holds one of the blocks was run
at the four corners, first with the three schematics and their wire loads
(before the loads were removed), then with the three blocks extracted, the
other drawn blocks extracted in both (design runs, `signoff sim`):

.. list-table::
   :header-rows: 1

   * - Row, bench
     - Limit
     - tt
     - slow
     - fast
     - slow_cold
   * - dac_logic_skew, dac_logic
     - at most 1 ns
     - 0.039, 0.054
     - 0.022, 0.045
     - 0.047, 0.058
     - 0.033, 0.048
   * - out_buffer_delay, out_buffer
     - at most 5 ns
     - 1.63, 1.54
     - 2.40, 2.26
     - 1.22, 1.16
     - 1.72, 1.62
   * - level_down_delay, level_down
     - at most 10 ns
     - 0.730, 0.765
     - 1.230, 1.279
     - 0.450, 0.474
     - 1.085, 1.169
   * - level_down_delay, level_down_alone
     - at most 10 ns
     - 0.847, 0.888
     - 1.311, 1.364
     - 0.536, 0.569
     - 1.167, 1.252
   * - level_down_margin, level_down
     - at least 60 ns
     - 76.67, 76.75
     - 75.50, 75.53
     - 77.23, 77.29
     - 76.31, 76.29
   * - level_down_high, level_down
     - at least 90%
     - 100, 100
     - 100, 100
     - 100, 100
     - 100, 100
   * - level_down_low, level_down
     - at most 10%
     - 4.8e-6, 4.8e-6
     - 8.0e-5, 8.0e-5
     - 2.6e-6, 2.5e-6
     - 4.2e-6, 4.2e-6
   * - level_down_static, level_down
     - at most 1000 pA
     - 0.46, 0.21
     - 33.0, 32.8
     - 3.5, 1.1
     - 0.019, 0.028
   * - int1_settling, int1_settling
     - at most 0.1%
     - 0.000674, 0.000674
     - 0.0456, 0.0456
     - 0.000269, 0.000269
     - 0.00229, 0.00229
   * - int1_settling_chop, int1_settling
     - at most 0.1%
     - 0.000674, 0.000674
     - 0.0431, 0.0433
     - 0.000674, 0.000539
     - 0.00135, 0.00121
   * - int1_hold_chop, int1_settling
     - at most 0.1%
     - 0, 0.000135
     - 0.000135, 0.000135
     - 0, 0
     - 0, 0.000135

Each cell gives the schematic value, then the extracted one. The extracted
out_buffer is 5 to 6% faster than its schematic and the extracted level
shifter 4 to 8% slower. The long benches that hold the blocks (modulator,
trim, chop_offset, startup, wake_up, power_down, model) were not run with
them extracted. Single runs at tt took 44 s for dac_logic, 8 s for
out_buffer, 32 s for level_down, 27 s for level_down_alone and 279 s and
294 s for int1_settling with CHOP low and high, on a machine shared with
other work.

Power-down with the OTA bias lines held
---------------------------------------

ota1 and ota2 have a PD pin of their own and a local inverter. In
power-down NMOS clamps hold nbias, nbc, csb and nref at VSS, and PMOS
clamps on the inverted PD hold pbc, cml, topg, topp and topn at VDD. Before
this, the bias block turned the mirrors off but the OTAs' own bias lines
floated and drained through their diode-connected devices as 1/t, so the
VDD current read 10 to 12 us after PD rose was still falling (0.466 uA at
125 C and 3.6 V in the fresh-clone run at f46d0c0).

Two faults came up on the way:

* topg was first pulled to VSS. That turned the top current sources off
  but left the CMFB sense pairs conducting through their rppd degeneration
  into cmfb, about 20 uA. topg is held at VDD instead.
* With only the gate lines held, topp and topn (between the off top source
  and the off top cascode) and nref (between two off devices) still
  floated. Each has a small clamp of its own.

power_down prints the VDD current over two windows, 11.7 to 12.7 us and
12.7 to 13.7 us after the start, and the row power_down_settled holds their
change within 10%. PD then falls again at 13.7 us and the run goes on to
14.7 us, so the largest node excursion in the first microsecond after wake
is read as power_down_wake_excursion (at most 100 mV). The operating point
is never used for either figure: it can fail silently and leave latches
metastable.

out_buffer's NAND had its D device at the top and the PD device at the
bottom, so with D low in power-down the node between them floated and
reached 238 mV above VDD at slow, 3.6 V. The D device is now at the bottom,
the PD device next to the output, and an NMOS on PD holds the middle node
at VSS. The block was redrawn (513 um² against 438 um²) and its
configuration passes.

Lasting step of a chopper change
--------------------------------

int1_hold_chop reads the change of V1 over the last 20 ns of the hold
phase, so a reversal that ends early and leaves a step in V1 reads zero.
int1_settling now also reads the charge on Ci1, V1 plus the difference of
the summing nodes, at the end of two hold phases before the step: with
CHOP high the chopper changes between them, so their difference is the
lasting step of that kind of change (hold_step_to_straight_uv and
hold_step_to_crossed_uv), and with CHOP low the same difference is the
hold phase's own drift (hold_step_at_rest_uv). All three are stretch rows
at every corner. At tt (design run) they read -154.7 uV to straight,
-1.4 uV to crossed and +46.8 uV at rest.

chop_offset runs each sample twice in one ngspice session, the second time
with the chopper started crossed (alterparam chop_crossed=1), so that each
kind of change meets the other level of V1. The offset rows take the larger
of the two offsets of a sample where they differ by more than 0.05 mV, and
the straight start's otherwise.

The model's overload
--------------------

The model's gain A0 (1 - curve v^2) was fitted over ±0.8 V and reached its
floor of 1 at about 1.30 V at slow, where the leak took 74% of V1 in a
step, so above that the model folded back instead of clipping. The gain is
now held at its value at the edge of the fitted range (range1 and range2,
0.8 V by default), and the swing is the linear output range of the DC
sweep (where the slope falls below A0/10, on the nearer side) rather than
the rail. A test drives the model at 1.5 times full scale and checks that
V1 is pinned at the swing.

Switch lengths
--------------

The plan draws switches at 0.6 um (nmos) and 0.5 um (pmos). The summing-node
switches xs4 and xd4 and the input chopper of the first integrator are nmos
alone at the kit's shortest 0.45 um, because the kit draws a 3 nm length
error for every device whatever its area, and a switch's charge error grows
with its length for a given on-conductance (chopped offset with the
extracted network, above). The resonator's xg4, which dumps Cg into the
first summing node, is an nmos alone at 0.45 um as well, and at the kit's
narrowest width of 0.3 um, for the same reason. Those are the only
exceptions to the length rule.

Wake-up bench range
-------------------

wake_up runs to 8.2 us with PD falling at 0.55 us and judges 32 cycles
(6.4 us) after the start-up condition holds, so a wake-up later than about
1.25 us leaves too few cycles and the post-processing stops with an error.
The row then fails rather than reading a value, so a slow wake-up can never
pass unseen. The row's limit of 20 us would need a run of about 27 us.

Chopped offset across supply and temperature
--------------------------------------------

offset_chopped is also judged on the same 10 samples at 3.6 V and 125 C
(offset_chopped_hot) and at 3.0 V and -40 C (offset_chopped_cold), each with
the signed sigma beside it as a stretch row. The aim was a signed sigma of
about 0.07 mV at each point, at which 10 samples pass 0.25 mV reliably.

Four attempts were run with chop_offset at tt (design runs, `signoff sim`,
both chopper starts, values in mV as straight start / crossed start). The
first three were cut short on a loaded machine, so not every sample
finished.

.. list-table::
   :header-rows: 1

   * - Design
     - Samples
   * - as built (baseline)
     - 1: -0.120/-0.129, 2: 0.025/0.119, 3: -0.006/-0.004, 4: -0.107/-0.079,
       5: 0.047/0.034, 6: -0.189/-0.200, 9: 0.066/-0.036, 10: 0.024/0.021
   * - 1: a 21 kohm rppd in series with each input-chopper gate line, for
       slower edges
     - 3: 0.005/-0.011, 4: 0.036, 5: 0.007, 6: -0.259/-0.267,
       8: -0.089/-0.221, 9: 0.162; worse, sample 6 over the limit
   * - 2: the input chopper at 6 um instead of 12 um
     - 1: -0.168/-0.184, 2: 0.000/0.069; sample 1 worse
   * - 3: the drivers of P2E, CHS and CHX on an ideal 3.0 V gate-high
       supply, a what-if netlist
     - 1: -0.121/-0.129, 2: 0.017/0.073, 3: 0.006/0.007, 4: -0.032/-0.061,
       5: 0.042/0.030, 6: -0.163/-0.168; a modest gain that would need a
       gate-high supply of its own
   * - 4: the first network redrawn with grounded tracks, a grounded trunk
       and a grounded stripe between ota1's core outputs and its inputs and
       summing nodes (couplings from 2.7 fF down to 0.08 fF), and the
       bottom plates sbp and sbn with the same neighbours
     - all 10: worst 0.214 (sample 8), signed sigma 0.104; the draw changed
       with the layout

A run with no mismatch at all (the kit's typical models, the same netlists)
separates the systematic part. The built layout reads -0.070/+0.029 mV. The
fourth attempt reads -0.117/+0.035, its shields alone -0.086/+0.075 and its
balanced bottom plates alone -0.105/-0.002. Each of the two couplings that
it removed was offsetting part of a systematic offset of about -0.1 mV
whose source lies outside them, and with every MOS device of sample 1 quiet
the built layout read -0.078/+0.027 mV, so that offset is not from
mismatch. The first network was put back to its built drawing. The
systematic part and its dependence on the chopper's start (0.1 mV with no
mismatch) remained the first thing to find.

Two changes then came together. The chopped offset benches had the first
integrator alone on V1, without the second network's sampling load and the
resonator's switches on the summing nodes. They now carry the drawn second
network with V2 held at VCM by a source of the bench's own, and clock_gen
is extracted. On a fresh draw of the same 10 seeds (design run at 3e72575,
`signoff sim signoff/ragsum.toml chop_offset chop_offset_supply`):

.. list-table::
   :header-rows: 1

   * - Point
     - Worst of 10
     - Signed sigma
   * - tt, 3.3 V, 27 C, larger of the two starts
     - 0.079 mV
     - 0.054 mV
   * - tt, 3.6 V, 125 C
     - 0.120 mV
     - 0.075 mV
   * - tt, 3.0 V, -40 C
     - 0.074 mV
     - 0.032 mV

Every row holds its 0.25 mV with more than 50% margin, and the sigma is at
or near the 0.07 mV aimed at. The two changes were not run apart on one
draw: with clock_gen extracted alone, samples 1 and 2 moved by about
+0.035 mV (clock generator layout, below). The fresh-clone run's figures at
each point are in the README.

Quarter-scale error with CHOP high
----------------------------------

With CHOP high the error at a quarter of full scale read 0.056% of full
scale at tt, against 0.0047% with CHOP low. make chopped_gain runs the
modulator at plus and minus a quarter of full scale with CHOP high. At
437eb14 (the first network of the fourth chopped-offset attempt) it read a
signed error of -0.0595% at +1/4 and +0.0424% at -1/4, so the error is
mostly gain: -0.20% of the input, with an offset of -86 uV at the input.

The model fitted in the same run reads -0.069% and +0.026%, and with its
offsets, ripple and noise set to zero still -0.047% and +0.044%, the same
with CHOP low. With g set to zero that gain error goes. The resonator feeds
-g V2 into the first integrator, and the mean of V2 follows the input
(about 0.06 V at a quarter of full scale), so the loop's DC gain is short
by g times that mean over b1, about 0.16%. It is the same in both modes.
With CHOP low the untrimmed offset of the bench (code 0) happens to cancel
it at +1/4, and with CHOP high the chopped offset (chop_offset1, -77 uV a
step, about -0.2 mV at the input in the model) adds to it.

Second integrator's network
---------------------------

int2 holds ota2, the drawn leaf cell int2_network and the wire loads of the
lines between them. The leaf holds the second integrator's sampling and DAC
switches, written as kit devices, Cs2, Cd2 and Ci2 of both sides, and the
resonator's Cg with its switches. Cs2, Cd2 and Ci2 of each side are 4, 3
and 10 units of 9.95 um (0.15010 pF each), so a2 and b2 do not depend on
the unit. The 34 units lie in a 5 by 7 common-centroid array with a dummy
in the middle and a ring of dummies tied to VSS, and the layout script
stops unless the centroids of all six capacitors are one point. Cg is one
2.65 um device on each side (10.96 fF, g = 0.00203 against Ci1), placed
with its switches at the left end of the switch rows, next to the first
integrator, where its wires to V2 and to SUM1P and SUM1N are shortest. The
switch that dumps Cg into the first summing node is an nmos alone at the
kit's narrowest width and shortest length (0.3 um by 0.45 um), because its
charge on SUM1P and SUM1N lies outside the chopper.

The cell takes 35,049 um² and is DRC and LVS clean (signoff run of
signoff/int2_network.toml at 1617dae, repeated with the same result at
3ee453b).

The network's own row, int2_network_gain, drives each of the three pairs
of capacitors in turn from AC sources and reads the charge at summing
nodes held at VCM, so coupling between driven and summing-side wires
counts. Its figure is the largest deviation of a2 and b2 of both sides
from 0.40 and 0.30. g is judged by the resonator_g row in
signoff/ragsum.toml: V2 is stepped with D held while the first integrator
and this network run on transistors, and g is the change of V1 per cycle
per change of V2. The extracted int2_network_gain column is the signoff
run above. The other columns are design runs at c972e1d, the schematic
ones from a copy of signoff/ragsum.toml without the network's layout key,
in which the other drawn blocks stay extracted (the copy was deleted after
the runs).

.. list-table::
   :header-rows: 1

   * - Corner
     - int2_network_gain, schematic
     - int2_network_gain, extracted
     - resonator_g, schematic
     - resonator_g, extracted
   * - tt
     - 0.0002%
     - 0.201%
     - 0.002031
     - 0.002173
   * - slow
     - 0.0011%
     - 0.182%
     - 0.002023
     - 0.002151
   * - fast
     - 0.0001%
     - 0.223%
     - 0.002034
     - 0.002197
   * - slow_cold
     - 0.0005%
     - 0.183%
     - 0.002038
     - 0.002155
   * - Limit
     - at most 1%
     - at most 1%
     - 0.0015 to 0.0025
     - 0.0015 to 0.0025

In the extracted network the P side carries the deviation (a2 0.20% and
b2 0.16% high at tt), while the N side stays within 0.08%. The extracted g
is 7% above the schematic's, the equivalent of about 0.8 fF across Cg at
0.000185 per fF. A resonator_g run took 72 to 85 s, on a machine shared
with other work. With the network extracted, int1_settling at tt read
0.0020% (CHOP low), 0.0019% (CHOP high) and int1_hold_chop 0.00014%,
against 0.1% each (design run at c972e1d, 247 s).

The model bench runs the resonator_g deck itself, through its own header
and netlist, and the model takes g from it. The least-squares fit of the
open-loop run still carries g as a column, so that V2 does not bias a1 and
b1, and the bench prints that value as g_fitted beside g_bench. g_bench
equals the resonator_g row's figure at each corner, while g_fitted reads
0.0026 to 0.0027, above the row's limit at slow (model design runs at
4c00676, extracted blocks):

.. list-table::
   :header-rows: 1

   * - Corner
     - g_bench
     - g_fitted
     - SNDR with g_bench
     - SNDR with g_fitted
     - Bench run time
   * - tt
     - 0.002173
     - 0.002578
     - 72.92 dB
     - 72.65 dB
     - 458 s
   * - slow
     - 0.002151
     - 0.002725
     - 73.02 dB
     - 72.38 dB
     - 339 s
   * - fast
     - 0.002197
     - 0.002579
     - 73.07 dB
     - 72.88 dB
     - 333 s

The SNDR with g_fitted comes from the same fitted parameters replayed
through the model with g changed, outside the bench. The resonator deck
takes 64 to 81 s of each bench run, and at tt the two open-loop fit runs
went without KLU (see below). At tt the SNDR stays below the 73 dB stretch
row, where the design runs of the ota2 layout read 73.17 dB with the
fitted g and the schematic network.

Three faults came up on the way:

* In rows 1 and 5 of the array, which hold Cs2 of one side only, san ran
  beside dan or OUTN and took 6 fF more than sap, and the floating
  sampling plates turned that into 0.5% between the two sides of b2 or a2.
  VSS tracks now part the outputs from each other and the sampling plates
  from the other driven plates in every channel.
* After the merge that gave int1 its PD pin, the resonator_g deck stopped
  with too few parameters for int1. The deck now ties PD low.
* With the network extracted, the model's open-loop fit stopped at tt on
  a too small timestep at 0.87 ns (node vinp) under KLU. Without KLU the
  same deck ran in 114 s, and with KLU and the schematic network in 71 s.
  The fit now repeats such a run without KLU. The failed attempt takes
  about 5 s. At tt both fit runs needed the repeat, and at slow and fast
  KLU ran through.

The cs2_halved fault leaves two of the four Cs2 units of each side out of
the schematic and turns the same units into dummies in the layout, at
positions that keep every centroid. On a scratch copy of c972e1d the
patched layout was DRC and LVS clean (34,633 um²), and int2_network_gain
read 50.01 to 50.02% at the four corners. On a scratch copy of 4c00676
with the patch, the model bench at tt fitted a2 = 0.1999 and read an SNDR
of 67.46 dB against the 70 dB row.

Clock generator layout
----------------------

clock_gen is drawn as six bands stacked from the bottom, each a row of nmos
under a row of pmos with the four channels of dac_logic: source and drain
tracks below each row and gate tracks above it. The bands hold, in order,
the clock input gate and the two non-overlap gates, phase 1 with its delay
chain and the drivers of P1 and P1E, the same for phase 2, the chopper
clock with its flip-flop and break-before-make gates, the output chopper's
delay chains with the drivers of CHS and CHX, and the drivers of CHSO and
CHXO. Each gate has a column, and the drivers stand at the right end of
their band. Their outputs leave on metal3 at the right edge, each phase on
the track beside its complement, and CLK, PD and CHOP enter at the left
edge.

The script reads every device's size from the schematic. Devices wider than
3 um (pmos) or 2.5 um (nmos) are folded into fingers on the 5 nm grid, and
the finger merge joins them again. A net that reaches more than one channel
gets one metal4 trunk, at the free place nearest the middle of its drops,
and VDD and VSS have a pair of trunks over the whole height every 14 um.
The block is 54.3 um by 267.7 um (14,541 um²).

The drivers of CHSB and CHXB are logic size, because the input chopper is
nmos alone and int1 keeps these pins only for the macro's clock lines. The
clock_gen bench therefore takes the chopper's delay from CHS and CHX alone
and the chopper's complement skew from the output chopper, and no longer
prints a break-before-make for CHSB and CHXB.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - slow_cold
   * - clock_gen_nonoverlap
     - at least 2 ns
     - 3.68, 5.78
     - 5.82, 9.31
     - 2.51, 3.86
     - 3.56, 5.71
   * - clock_gen_early
     - at least 1 ns
     - 2.59, 4.18
     - 4.10, 6.71
     - 1.75, 2.78
     - 2.41, 3.94

Each cell gives the schematic value, then the extracted one, from design
runs of the clock_gen bench on the schematic and from
`signoff run signoff/clock_gen.toml` at 5645fd3, which ended SIGNOFF PASS
(the run at d70e9a4, before the output chopper change, gave the same
figures). `signoff sim signoff/ragsum.toml clock_gen --corner slow` gave the
same 9.31 ns and 6.71 ns. At tt the extracted non-overlap is 5.78 ns
against the plan's 3 ns and the lead 4.18 ns against its 1.5 ns, so the
integration window is shorter.

Extraction puts 8 to 25 fF on each inner node against the 2 to 3 fF of the
removed wire loads, because each net runs on up to four tracks and a trunk.
The VDD current with CHOP low rose from 82.8 uA to 88.6 uA at tt
(extracted), further above the 75 uA that the plan gives the clock
generator. No row holds it.

Design runs of the short benches that hold clock_gen, with it and the other
drawn blocks extracted (`signoff sim signoff/ragsum.toml`):

.. list-table::
   :header-rows: 1

   * - Row, bench
     - Limit
     - Value
   * - int1_settling, int1_settling
     - at most 0.1%
     - 0.00216% at tt, 0.0509% at slow, 0.00149% at fast
   * - int1_settling_chop, int1_settling
     - at most 0.1%
     - 0.00189% at tt, 0.0473% at slow, 0.00243% at fast
   * - int1_hold_chop, int1_settling
     - at most 0.1%
     - 0.000135% at tt, 0.000948% at slow, 0.000135% at fast
   * - offset_chopped, chop_offset
     - at most 0.25 mV
     - 0.0905 mV worst of samples 1 and 2 at tt

The fast runs were made before the output chopper change. With the former
schematic clock generator and its wire loads, int1_settling read 0.0456%
and 0.0431% at slow (chopped offset with the extracted network, above). On
samples 1 and 2 the signed chopped offset moved from 0.0531 mV and
-0.0247 mV with the present schematic clock generator to 0.0905 mV and
0.0078 mV with it extracted, a shift of about 0.035 mV. The worst of 10
samples was 0.181 mV in the last whole run, so the row keeps its limit only
if that sample does not move the same way by more than 0.069 mV. The
reported hold steps of int1_settling at tt moved with extraction as well,
from -41.7 uV to -166.7 uV at the change to straight and from -62.6 uV to
24 uV at the change to crossed. Their cause was not found. The other benches that hold clock_gen (modulator, trim, the whole
chop_offset, chop_offset_supply, startup, wake_up, power_down, model,
resonator_g) were not run with it extracted.

Four faults came up while the block was drawn:

* `signoff extract` found the folded 5 um nmos drivers at 4 um, because the
  script divided the schematic's whole-number widths by the finger count in
  integer arithmetic. The widths are now read as real numbers.
* DRC failed M1.d (metal1 area) at 20 places, the contact stripes of the
  0.4 um wide long-channel nmos. Those stripes now run 0.35 um further
  below the active area.
* Without its wire loads, the schematic gave 1.84 ns of non-overlap and a
  lead of 0.83 ns at fast, under both limits, with 2 um delay chains. The
  estimated loads had carried the margin. The chains are now 3 um long, so
  the schematic alone meets both rows at every corner.
* The output chopper's break-before-make was 0.08 ns at tt and 0.03 ns at
  fast (extracted) at the change to straight, because the chain that
  delays xo carries more wiring than the one that delays so (12.6 fF on
  xod3, 5.4 fF of it to ss, against 6.8 fF on sod3). The stages of both
  chains that open the output switches are now twice as wide as those that
  close them. The break-before-make is 2.67 ns at tt and 1.76 ns at fast,
  and the output switches still open 1.60 ns (tt) and 1.09 ns (fast) after
  the input switches close.

Node excursions after PD falls
------------------------------

The fresh-clone run at 3e72575 read power_down_wake_excursion at 587 to
711 mV against its 100 mV at all eight points, the only row it missed. A
rerun of its fast, 3.6 V, 125 C point with the raw file kept shows where.
Once PD falls the clock runs again, and at its edges clock_gen's delay-chain
nodes leave the rails: z1 reaches 4.31 V against a VDD of 3.6 V at
14.46 us, z2 4.11 V, and y2 falls to -0.31 V. z1 is the output of the first
inverter of the phase-1 delay chain, whose 3 um channels cannot follow its
input's edge, and the extracted wiring couples 4.7 fF from that input (x1)
to z1, so the edge of x1 carries z1 past VDD until the pmos drain junction
clamps it. The same happens at every clock edge in conversion, where no
bench looked for it, because the power-down run is the only one that reads
every node and its first window holds the clock stopped. Separately, ota2's
pbc rises 0.39 V above VDD 0.13 us after its clamp lets go.

A what-if run of the same point, with the extracted netlist's couplings
between the delay chain's inputs and outputs (x1 to z1, z1 to y1 and the
like, nine capacitors) taken out, still read z1 at 470 mV beyond VDD and
z2 at 411 mV. Most of the kick therefore comes through the long-channel
devices' own gate capacitance, against an output node that carries only
its wiring, and parting the tracks alone cannot mend it.

ota2's pbc, the gate line of its top cascodes, is held only by a weak
diode (1/2.4 um) once its clamp lets go, and the extracted ota2 couples it
to one output side alone: 14.0 fF to outnf and 8.8 fF to OUTN against
0.5 fF to outpf and 0.8 fF to OUTP. The outputs' swing as the loop starts
carries pbc past VDD, and in conversion the same wiring lets one output
modulate the cascode bias of both.

Neither is mended: the row is in signoff/pending with its figure. A mend of
ota2 gives pbc the same neighbours on both sides with a grounded track
between it and the outputs. A mend of clock_gen builds each delay from
logic-size inverters and a capacitor on the node between them, so the edge
of the input divides into a load. Both must then be checked on int1_settling
at slow, where the integration window has the least to spare.

Run at 3e72575
--------------

The fresh-clone run at 3e72575 is the first with every leaf extracted in
every bench. It took 104.3 minutes on 8 cores, 28.6 times int1_settling at
tt (219 s): the spec stage of signoff/ragsum.toml 70 minutes for 521
core-minutes, its faults 23.5 minutes. The eleven block configurations
ended SIGNOFF PASS, and signoff/ragsum.toml met 72 of 73 rows and caught
every fault. The row it missed, power_down_wake_excursion, is described
above (node excursions after PD falls).

Against the run at f46d0c0, with four leaves extracted:

* int1_settling at slow read 0.0509% against 0.0456%, with CHOP high
  0.0473% against 0.0431%, from the longer non-overlap of the extracted
  clock_gen;
* the quarter-scale error with CHOP high read 0.0548% against 0.056%, and
  with CHOP low 0.0165% against 0.0047% at tt (0.0223% worst, fast);
* the model's one-step error on V1 at slow read 112 uV rms against 102 uV,
  and every other corner about half its earlier figure;
* the SNDR at slow read 72.96 dB against 72.57 dB, with g now from the
  resonator deck (0.00215) in place of the loop fit's (0.00295 at slow);
* the chopped offset read 0.079 mV worst (signed sigma 0.054 mV) at 3.3 V
  and 27 C, 0.120 mV (0.075 mV) at 3.6 V and 125 C and 0.074 mV (0.032 mV)
  at 3.0 V and -40 C, against 0.181 mV (0.135 mV) at 3.3 V and 27 C only;
* the power-down current read 0.093 uA at most against 0.466 uA, and its
  two windows agree within 0.9%.

The lasting steps that a chopper change leaves on Ci1 read, as V1, -167 uV
to straight and +24 uV to crossed at tt, and -378 uV and +5.6 uV at fast;
at rest a hold phase moves V1 by 15 to 33 uV. The step to straight grew
with the extracted clock_gen (-41.7 uV before at tt, clock generator
layout, above), and its cause is not known. The chopped offset rows, which
carry it, are met with margin at every point.

Trim step at the slow corner
----------------------------

The trim unit was a fixed share of IBIAS (the reference current over 42
fingers), as was ota1's tail, so the step at VIN followed 1/gm1 and gm1
falls with temperature at a fixed current. trim_step ran at 27 C alone, and
at the slow corner (ss, 3.0 V, 125 C) it read 0.825 mV nominal and 0.827 to
0.882 mV over 10 mismatch samples (sigma 0.017 mV), against 0.8 mV. At tt
the step read 0.580, 0.666 and 0.808 mV at -40, 27 and 125 C, and the range
went from +-8.8 mV at fast to +-12.8 mV at slow. A smaller unit was no way
out, because the range at fast would have dropped to about +-7.6 mV, 2.5
times the untrimmed sigma of 3.07 mV.

The unit now comes from trim_ref. It holds a replica of ota1's input pair
at ota1's current per unit width, with a tail of five of ota1's ten
tail units, and puts 2/27 of the reference (74 mV) across its gates from a
divider of equal rppd strips between VREFP and VREFN. Its difference current
is gm times that voltage, so it follows gm1 over temperature, process and
supply, and the step at VIN becomes a fixed fraction of the reference. An
NMOS mirror load takes the smaller side's current from the larger one, and
the difference is copied into the trim DAC's reference line. The trim DAC
and the bias block are unchanged. The replica's tail adds 50 uA at VDD, and 3.6 uA
flow from VREFP into VREFN through the divider.

The replica's mismatch scales every step of a sample together, so it was
sized by runs of the difference current over 20 samples at tt on the
schematic (trim_ref bench):

.. list-table::
   :header-rows: 1

   * - Replica pair and mirrors
     - Gate voltage
     - Sigma of the current
   * - 60/0.6 um pair, three separate 20/8 um mirrors
     - 34 mV
     - 4.4%
   * - 240/2.4 um pair, mirror load of 40/16 um
     - 34 mV
     - 2.0%
   * - the same, twice the gate voltage and the difference halved in the copy
     - 67 mV
     - 1.6%
   * - the same, strips 1 um wide
     - 68 mV
     - 1.4%

With the divider's strips ideal the sigma was 1.1%, so the pair and the
mirror load carry most of what is left. The pair at four times ota1's
length keeps ota1's W/L per ampere. Taken as the old step times the ratio
of the difference currents, it holds the step within 2% of its 27 C value
from -40 to 125 C at tt, against about 1% for a replica at ota1's own
length. The divider went from 2/29 to 2/27 to
raise the step to about 0.71 mV, which gives a range of about +-11 mV at
every corner with the step's worst sample more than 3.5 sigma below 0.8 mV.

Extracted, by signoff sim of trim_step at the four corners at 14ebc4f:
0.701 to 0.721 mV nominal, and over 10 mismatch samples a corner 0.740 mV
worst at tt, 0.730 mV at slow and 0.752 mV at slow_cold, sigma 0.012 mV.
The schematic writes the divider's strips with the kit's bend parameter,
which adds length at each bend, so the schematic's ratio lies 0.8% below
the drawn 2/27 and its step reads about 0.8% lower. With the held code,
offset_temperature read 0.706 mV at -40 C and 0.745 mV at 125 C with
trim_ref on its schematic at 14ebc4f, and 0.691 and 0.958 mV extracted in
the fresh-clone run at b407e4b (0.729 and 0.920 mV at 3e72575). Each of
these draws afresh, so the three runs do not show whether holding the step
over temperature moves these reported figures.

Chopped offset after trim_ref
-----------------------------

In the fresh-clone run at b407e4b the chopped offset at 3.6 V and 125 C
read 0.254 mV at sample 10 (signed sigma 0.104 mV), against 0.25 mV, and
0.202 mV (0.081 mV) at 3.3 V and 27 C, where the run at 3e72575 read 0.120
mV (0.075 mV) and 0.079 mV (0.054 mV). trim_ref comes before the switches
and the networks in every netlist, so every device after it draws afresh.
A design run of the same 10 samples at 3.6 V and 125 C with trim_ref moved
to the end of the deck, so that every other device kept its earlier draw,
read 0.121 mV worst (sigma 0.065 mV), the figure of the run at 3e72575
within 1 uV. trim_ref therefore does not move the chopped offset, and the
miss comes from the new draw. The sigma of 0.065 to 0.104 mV over draws
puts 3.5 sigma at 0.23 to 0.36 mV, so 10 samples pass 0.25 mV only on a
fortunate draw, as the chopped offset's four recorded attempts left it
(chopped offset across supply and temperature). The row stands in
signoff/pending with its figure. The deck order stays as it is, because a
draw chosen for its result would hold for that draw alone.

CI time on a slower machine
---------------------------

The fresh-clone run at b407e4b took 196.9 minutes, and the CI on record
stopped at its 7200 s in the spec stage of signoff/ragsum.toml. Its
int1_settling at tt took 415 s against 219 s at 3e72575, with the ratio of
the whole run to it unchanged (28.5 against 28.6), so the machine ran at
about half the speed of that run: 1045 core-minutes of spec against 521, 47.5
minutes of faults. The rows, their samples and their corners stay as they
are. The time came out of numerical settings shown not to move the figures,
of runs made twice, and of the order of the runs:

* trim.py (trim, chop_offset, chop_offset_supply) takes 2 ns as its first
  step limit, then 0.5, 0.4 and 0.3 ns. Between clock edges the circuit
  barely moves, and a 24-cycle modulator run at tt with limits of 0.5, 1, 2
  and 5 ns kept every decision and drifted V1 by at most 17 uV with no
  trend, while a looser charge tolerance (chgtol 1e-13) or truncation
  tolerance (trtol 14) drifted it steadily by 4 and 2.5 uV a cycle and were
  left out. Trim samples 1 and 2 at tt took 45% fewer time points, chose the
  same codes, and every code's estimate moved by 0.1 to 1.6 uV. The chopped
  offset of the 10 samples at 3.6 V and 125 C moved by up to 9 uV (sample
  3); sample 10 read 0.252 mV against 0.254 mV, and one sample stopped at
  2 ns and took the 0.5 ns limit. Moving the measured window of a trim run
  by one cycle moves its estimate by up to 20 uV, so these changes lie
  inside the estimate's own spread.
* int1_settling takes a 0.5 ns limit instead of 0.1 ns (a third of the
  points): the settling error moved by 1 uV of the 0.74 V step at tt and
  9 uV at slow, the hold steps by under 0.5 uV. The row int1_hold_step_at_rest
  asked for a run with CHOP low, the deck's default, which int1_settling's
  own row already makes, so four runs were made twice; it now reads that
  run.
* clock_gen takes 0.1 ns instead of 0.02 ns (under a quarter of the
  points); its gaps at tt moved by under 3 ps.
* startup runs to 10 us instead of 16 us with a 2 ns limit, and judges the
  conversion over its last 32 cycles, as the wake-up bench does. At all four
  corners the start-up time matched the 0.5 ns runs (0.245 us, 0 at fast),
  and the conversion error over 32 cycles read 0.019 to 0.034% against 0.020
  to 0.027% over 64 cycles.
* wake_up takes a 2 ns limit: a quarter fewer points, and the same wake-up
  time at all four corners (0.494 us, 0.408 us at fast), the conversion
  error within 0.0002%.
* The resonator_g bench ran the deck that the model bench runs for its fit
  at each corner; their figures were equal at all four corners, so the row
  reads the model bench's g_bench and the bench is gone.
* The modulator bench fitted the model after its 54-minute transient, and
  its chopped run at tt fitted it again. The fit now runs beside the
  transient, and the chopped run only simulates and is read with this run's
  parameters.
* The cs2_halved fault is caught by int2_network_gain (a2 0.200 at tt), a run
  of seconds, instead of sndr, which needed four model fits.
* The sign-off command starts benches in the order of their rows; the four
  wake-up runs came last and ran alone on half the cores for 14 minutes. The
  wake-up, power-down and chopped offset rows now open the project's rows.
  .ci/run starts signoff/ragsum.toml first and the block configurations
  beside it.

The modulator bench keeps its 0.5 ns limit. With 2 ns the fast corner
stopped on a timestep too small at node vinp 3.65 us into the run (design
run at 1e9a849), as the bench's note says of 1 and 2 ns, and its retry at
0.5 ns would have added the whole run to the longest bench of CI. A
24-cycle run at tt with 2 ns took 20% less time than with 0.5 ns.

The model's fit was tried with a 2 ns limit in its loop and resonator runs
and left out: the settling fit read tau1 5.27 ns against 5.60 ns and a slew
of 48.2 V/us against 54.1, and the SNDR of the worst seed moved by 0.4 dB,
so the fit needs the finer steps.

The fresh-clone run at fb38917 (all of the above) met every row of
signoff/ragsum.toml except the two in signoff/pending, and every block
configuration ended SIGNOFF PASS. It still took far over the 120 minutes:
the spec stage took 126 minutes and 981 core-minutes against 134 and 1045
at b407e4b, because each run got less of the machine. Runs whose decks did
not change took 1.1 to 1.5 times as long as at b407e4b (power_down 7.5
against 5.0 minutes, model 15.2 against 11.2), with the block
configurations beside the macro's for the first 20 minutes (a load of 17)
and two or three processes in each modulator run. The faults then ran one
point at a time: ota2_bias_on_in_power_down reran power_down_current's eight
points in turn at about 5 minutes each, and chopper_out_of_step
int1_settling_chop's four, so the faults took 52 minutes. The whole run
took 179.5 minutes (int1_settling at tt 315 s, now at a 0.5 ns limit).

CI time, the faults and the power-sequence decks
------------------------------------------------

After the run at fb38917 the time came out of the faults' rows, of the
tolerances of two decks and of the trim search's settling cycles:

* ota2_bias_on_in_power_down and chopper_out_of_step are caught by rows of
  a few seconds. bias_power_down runs the bias block with the blocks it
  feeds (ota1, ota2, trim_ref and trim_dac), PD high and the IBIAS source
  off, and reads the VDD current over the second microsecond of a
  transient: 0.025 and 0.029 uA at tt, 125 C, 3.0 and 3.6 V, and 501 and
  717 uA with the fault's patch. int1_chopper takes an operating point of
  the extracted first network in each chopper state with every other
  switch open. The gain from the summing nodes to ota1's inputs times the
  gain from ota1's outputs to the network's outputs reads 0.9995 in both
  states at tt, and -0.9995 with the fault's patch.
* wake_up and power_down run at reltol 1e-3 with KLU, as startup does. At
  tt, wake_up took 6.0 minutes against 19.6 in the CI run, with the same
  wake-up time (0.494 us). power_down took 2.8 minutes a point against 7.5,
  its current moved by under 3% (0.063 and 0.073 uA), the excursions by
  under 4 mV, and every row read as before.
* The trim search skips 3 cycles before its 8 instead of 6. Samples 1 and 2
  at tt chose the same codes, and each estimate moved by under 1 uV. The
  chopped loop keeps 6: with 3, the straight and crossed starts of its
  samples 1 and 2 moved by 27 to 75 uV.
* The power-down rows ran at 125 C at every corner, where slow_cold is the
  slow corner, so two of their eight points repeated two others. They run
  at tt, slow and fast.

Two more changes were tried on the modulator bench and left out:

.. list-table::
   :header-rows: 1

   * - Change
     - Run time
     - Effect on the figure
   * - 1 pF on each input pin with a 2 ns step limit
     - over its first 15 cycles at tt 162 s against 218 s at 0.5 ns without
       the capacitance, 19% fewer iterations (design runs of one ngspice
       thread)
     - not taken: the full runs stopped on a timestep too small at node
       vinp all the same, at fast 17.65 us in and the chopped run at tt
       13.85 us in, where each would have taken the 0.5 ns limit after
       it. The capacitance moves the stall and removes none, as the
       tolerances did.
   * - abstol 1e-10, vntol 1e-5, or both
     - 2 to 3% fewer iterations over the first 6.5 cycles at tt
     - not taken: inside the spread of a run's time

Per cycle a modulator run takes about 2,300 Newton iterations over 560
time points, three quarters of its time in the evaluation of 493
transistors, and about 240 of those points fall in the 20 ns after the
two clock edges. A larger step limit therefore saves little even where it
holds.

The fresh-clone run at 5c09744 with all of the above took 112.1 minutes on
8 cores (int1_settling at tt 236 s, a ratio of 28.5): 107 minutes and 839
core-minutes of spec against 125 and 981 at fb38917, and 2.7 minutes of
faults against 52. wake_up took 6.2 minutes a run against 20.0, power_down
2.5 a point against 7.5 with six points in place of eight, and trim 8.2
minutes a sample against 9.9. The modulator runs did not change and took
69.5 to 79.3 minutes. The one at tt, with its chopped transient beside it,
bounds the spec stage: the other benches share what the four modulator runs
leave of the machine for their 79 minutes, and the stage ends 28 minutes
after them. Every row read as before but the changed benches' own: the
trimmed offset 0.326 mV against 0.325 mV (sample 6), the power-down current
0.098 uA against 0.096 uA, the wake excursion 707 mV against 711 mV.

What is left for the CI time is the modulator itself: five 273-cycle
transients at 0.5 ns (four corners and the chopped run at tt), 1,365 cycles
of the whole macro, and the model's fit, which the modulator and model
benches each make at every corner because benches share no results. A
faster run needs either a cheaper cycle (fewer devices in clock_gen, which
holds 165 of the 493) or fewer cycles in those runs, and the rows give 256
measured cycles.

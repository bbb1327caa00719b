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

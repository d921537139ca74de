Design review
=============

The plan was reviewed before any design work by working concrete cases through it by hand: ordinary
operation, limits and mode changes, and the budgets. A second reading of the plan added cases S1 to
S3. Each row gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. "Runs now" means the test is part of ``make test``; otherwise the row names the
part that will bring it. Figures in the failing cases and fixes are the review's own hand
calculations, not simulations. Figures under "Covered by" come from the CI run named in README.md's
results, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With latched outputs and a fixed +2.3 mV input, the first strobe times the latch's starting
       state: a crossing within picoseconds from feedthrough, or no crossing at all. A wrong decision
       still printed a passing time.
     - Serious
     - One uncounted strobe at -2.3 mV, then alternating +-2.3 mV, each timed to the output that
       must move, worse polarity printed, no move printed as the full time to the next strobe.
       Wrong decisions at +-2.3 mV and +-300 mV are counted.
     - decision bench, rows decision_time and wrong_decisions (runs now). The swapped-feedforward
       fault and the .ic cross-check come with the corners and the fault list (pending).
   * - DR2
     - A trim search that keeps each bit while the polarity holds truncates, so the residual spans a
       whole step. At a 3 mV step two of 20 samples exceed 2.5 mV with probability 0.87.
     - Serious
     - trim_half adds half a step on the opposite node during the magnitude tests, so the kept code
       is rounded. Step 1.2 to 3.0 mV at every corner, 15 steps at least the worst offset.
     - trim bench, rows residual_offset, trim_range, pretrim_offset (runs now). At slow_cold one
       sample of 20 exceeds half its step plus 0.1 mV by 0.046 mV (listed as trim_residual_bound).
       The controller bench on the model with offsets of (m + 0.4) and (m + 0.6) steps comes with
       the model (pending).
   * - DR3
     - The top-plate parasitic (switch junctions, comparator input, short switch, about 15 to 35 fF)
       is in no netlist capacitor, so a gain taken from a netlist sum misses the +90% code by 2.5 to
       7 LSB.
     - Serious
     - The gain G = Carray / (Carray + Cp) is measured on sar_adc_core at each corner by stepping
       bit 8 with the comparator in reset, with the plates at vcm and at +-1.2 V apart.
     - adc bench, figures top_plate_gain, top_plate_gain_high and top_plate_gain_low (runs now).
       The 10 fF check against the model comes with the model (pending).
   * - DR4
     - A minimum transmission gate as the short switch has about 8 kOhm at slow_cold, so 48 mV of a
       +90% input is left at the third sign strobe and the trim follows the input.
     - Serious
     - short_switch at most 1.5 kOhm at 1.62 V and -40 C with the plates at 0.9 V, and two settling
       cycles before the first trim strobe.
     - adc bench, row trim_plate_difference at 0.1 LSB (runs now). The start-up at +-90% on 20
       mismatch samples at slow_cold is a longer run that comes with the corners (pending).
   * - DR5
     - A unit dropped from one half of the CDAC, or a swapped feedforward pair, moves its row too
       little to be caught.
     - Serious
     - The CDAC fault drops one unit from every half (about 38 dB). The feedforward fault is aimed
       at the wrong-decision count at +-300 mV.
     - Both faults come with the parts they test, the model and the corner runs (pending,
       listed under faults).
   * - DR6
     - A stretch row with its own ``at`` and a search replayed in every bisection step cost 4 to 8
       CPU-hours.
     - Serious
     - Every trim row shares one ``at``, and each run is one ngspice process that searches once
       and bisects with one strobe a step.
     - trim bench (runs now). Each run is one ngspice process of 92 cycles, but the 60 runs still
       cost 85 CPU-minutes against 30 (listed as trim_bench_cost).
   * - DR7
     - The kickback row had no stimulus, and its peak at 0.6 V fails on a harmless transient.
     - Serious
     - The row is held at a 2.3 mV precharge difference as the largest change from the strobe to
       the next strobe, worse polarity. The change left at the next strobe and the peaks at 23 mV
       and 0.6 V are printed for the record.
     - kickback bench, row kickback (runs now).
   * - DR8
     - Default bridge and d_cosim delays took 3.1 ns of the 8.3 ns settling half-cycle.
     - Minor
     - d_cosim delay 0.4 ns, bridge delays 10 ps with 100 ps edges, levels from the corner's vdd.
     - adc bench, row driver_delay at 2.3 ns (runs now).
   * - DR9
     - The boosted gate sees about 2.75 V for a few hundred picoseconds at the start of tracking
       near Nyquist, against a steady-state budget of vdd.
     - Minor
     - Steady state at most vdd, transients within the kit's reliability limit and recorded.
     - A sampler bench at fast_hot near Nyquist comes with the sampler's tone bench (pending,
       with S1).
   * - DR10
     - Split-half switching draws 16 to 18 uW of reference charge at typical against 15 uW.
     - Minor
     - 20 uW budgeted, total 160 uW against 300 uW.
     - adc bench, row power (runs now).
   * - S1
     - The SNDR row takes nothing from the bootstrapped switch, and the adc bench applies only DC.
       A sampler giving 50 dB at slow_cold would leave the true SNDR near 49.5 dB while the model
       prints about 58 dB.
     - Serious
     - Not built yet. The model bench must sample a coherent 2.4 MHz tone at each corner through
       the transistor switches, clock_gen and the CDAC load, and feed the sampled values or their
       error into the sndr run.
     - Pending with the model (signoff/pending, sndr and sampler rows).
   * - S2
     - Only the decision row was planned on the extracted comparator. A routing imbalance of 1 fF
       between inp-xp and inn-xn adds 0.7 mV of kickback at 1.98 V, which the symmetric schematic
       never shows, and trim units under 1 fF are as exposed.
     - Serious
     - Not built yet. The drawn comparator's configuration must carry decision, kickback, noise and
       trim rows, all taken from its extracted netlist.
     - Pending with the drawn comparator (signoff/pending).
   * - S3
     - No row holds the routed controller to the 2.3 ns that the DAC leaves it. An unconstrained
       flow passes with outputs 5 ns late, and the whole-circuit bench fixes the delay at 0.4 ns.
     - Serious
     - Not built yet. The flow must constrain outputs to 2.3 ns from the clock pin (less the kit
       buffers, clock tree included) and cmp arriving 3 ns after the falling edge, and the adc
       bench must then use the routed worst output delay in d_cosim.
     - Pending with the flow (signoff/pending, controller_setup_slack).

Design review
=============

The plan was reviewed before any design work by working concrete cases through it by hand: ordinary
operation, limits and mode changes, and the budgets. A second reading of the plan added cases S1 to
S3, and a reading of the first cut's netlists, benches and figures with the kit's capacitor model
added DR11 to DR18, and the sampler deck's first run added DR19. A reading of the release that met
every row, as a design review looking for faults that no bench shows, added DR20 to DR27, and the
modes and the I/Q pair, read the same way as they were built, added DR28 to DR32, and a reading of
the datasheet against its records added DR33. Each row gives the failing case, its severity, the fix
or the reason for none, and the test or run that covers it. "Runs now" means the test is part of
``make test``; otherwise the row names the part that will bring it. Figures in the failing cases and
fixes are the review's own hand calculations, not simulations. Figures under "Covered by" come from
the CI run named in README.md's results, with the comparator, the CDAC and the bootstrap switches
extracted from their layouts and every other block on its schematic.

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
     - decision bench, rows decision_time and wrong_decisions (runs now). A second copy of the
       comparator in the same deck starts with its output latch forced the other way by .ic, and
       row decision_latch_check holds the two decision times within 10 ps (runs now). The
       swapped-feedforward fault, feedforward_swapped, is aimed at wrong_decisions (runs now).
   * - DR2
     - A trim search that keeps each bit while the polarity holds truncates, so the residual spans a
       whole step. At a 3 mV step two of 20 samples exceed 2.5 mV with probability 0.87.
     - Serious
     - trim_half adds half a step on the opposite node during the magnitude tests, so the kept code
       is rounded. Step 1.2 to 3.0 mV at every corner, 15 steps at least the worst offset.
     - trim bench, rows residual_offset, trim_range, pretrim_offset (runs now). At slow_cold one
       sample of 20 exceeds half its step plus 0.1 mV by 0.046 mV (listed as trim_residual_bound).
       The controller bench runs the search on the model with offsets of (m + 0.4) and (m + 0.6)
       steps for several m, both signs and both orders, and expects codes m and m + 1, row
       controller_bench (runs now).
   * - DR3
     - The top-plate parasitic (switch junctions, comparator input, short switch, about 15 to 35 fF)
       is in no netlist capacitor, so a gain taken from a netlist sum misses the +90% code by 2.5 to
       7 LSB.
     - Serious
     - The gain G = Carray / (Carray + Cp) is measured on sar_adc_core at each corner by stepping
       bit 8 with the comparator in reset, with the plates at vcm and at +-1.2 V apart.
     - adc bench, figures top_plate_gain, top_plate_gain_high and top_plate_gain_low (runs now);
       the model bench measures the gain again at its own corner (runs now). ``make top-plate``,
       outside CI, adds 10 fF and 50 fF on top_p and compares the +90% codes of the transistors
       and the model (doc/top_plate_check.md, commit 52d56c5: the +90% code moved by 0 and 1 LSB in both, against
       0.32 and 1.58 LSB that the gain predicts).
   * - DR4
     - A minimum transmission gate as the short switch has about 8 kOhm at slow_cold, so 48 mV of a
       +90% input is left at the third sign strobe and the trim follows the input.
     - Serious
     - short_switch at most 1.5 kOhm at 1.62 V and -40 C with the plates at 0.9 V, and two settling
       cycles before the first trim strobe.
     - adc bench, row trim_plate_difference at 0.1 LSB (runs now); switches bench, row
       short_resistance at 1.0 kOhm with 7.2 pF plates (runs now). The start-up at +90%, 0 and
       -90% on 20 mismatch samples at slow_cold is ``make startup``, outside CI, recorded in
       doc/startup_mismatch.md.
   * - DR5
     - A unit dropped from one half of the CDAC, or a swapped feedforward pair, moves its row too
       little to be caught.
     - Serious
     - The CDAC fault drops one unit from every half (about 38 dB). The feedforward fault is aimed
       at the wrong-decision count at +-300 mV.
     - feedforward_swapped, aimed at wrong_decisions (runs now). It is caught on the extracted
       comparator at fast_hot, where two -2.3 mV strobes decide wrongly, and not at +-300 mV
       (doc/failures.md). cdac_short_unit, the generator writing one unit too few in every half,
       is aimed at sndr through the weights that the model bench simulates from the cdac netlist
       (runs now). In the CI run named in README.md it was caught at every corner, with sndr at
       37.9 to 38.0 dB.
   * - DR6
     - A stretch row with its own ``at`` and a search replayed in every bisection step cost 4 to 8
       CPU-hours.
     - Serious
     - Every trim row shares one ``at``, and each run is one ngspice process that searches once
       and bisects with one strobe a step.
     - trim bench (runs now). Each run is one ngspice process of 81 cycles. The 60 runs took 37 to
       62 s each with every core busy in the CI run named in README.md, against the 30 s a run
       that this finding allows, so the cost stays open after three attempts (trim_bench_cost in
       signoff/pending, doc/failures.md).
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
   * - DR11
     - The CDAC unit was sized from a 0.3% mismatch, but the kit's reference model of
       cap_mim_m3_1 gives 2.8% / sqrt(W L) an instance, 1.87% for the 1.5 um unit, which leaves the
       stretch SNDR to chance.
     - Serious
     - The unit is 2.5 um by 2.5 um (1.12%, 14.0 fF at tt, 7.2 pF a side), and each bit-half is one
       kit instance whose mult, mf and m equal its unit count. The combined model that the benches
       load draws only 0.47% / sqrt(W L mult); we size from the larger figure. Switches, drivers
       and the boost capacitor scale with the array.
     - tests/test_cdac.py (unit size and counts, runs now); every row at the three corners on the
       larger array (runs now). The model bench takes its weights from AC runs of the cdac netlist
       with each sample's draw (runs now). ``make sndr-mismatch``, outside CI, runs it on 20
       samples at fast_hot (doc/sndr_mismatch.md): on commit 8790df9 all 20 reached 57 dB, from
       60.07 to 60.35 dB. The samples draw the combined model's 0.47% / sqrt(W L) a capacitor, not
       the reference model's 2.8%, so this run does not test the larger draw that the unit was
       sized for.
   * - DR12
     - A decap of ten times the array recovers more slowly through the bench's 20 ohm: with 80 pF
       the plate difference is 0.14 LSB off 5 ns after the bit-8 step.
     - Serious
     - vref_decap stays at 30 pF; after DR22 doubled the row's figure it went to 21 pF, on the
       same reasoning.
     - vref bench, row vref_share at 0.02 LSB at every corner (runs now).
   * - DR13
     - The release of rst_n is not synchronised, so a release near a clock edge can start part of
       the controller's state a cycle late.
     - Serious
     - A two-flop synchroniser on the release.
     - Controller bench, cases in tests/cases/controller/releases.txt with releases of rst_n at
       several phases of the clock and resets.txt with resets in the middle of a trim and of a
       conversion, row controller_bench (runs now).
   * - DR14
     - The power window held eight conversions but seven reference recharges, so power read about
       2% low. The benches' last arithmetic had no tests.
     - Minor
     - The window runs half a period past the first dvalid edge to half a period past the last, so
       every conversion in it has its own recharge. Endpoint fit, residuals, range margin and the
       window live in measure/.
     - tests/test_power.py (a known recharge train, and a window one recharge short that reads
       low), tests/test_trim.py, tests/test_codes.py (runs now).
   * - DR15
     - With the synchroniser, cycle n starts at edge n + 2, but the benches count edges from the
       release.
     - Serious
     - Benches take their instants from cmp_en, short_en, ready and dvalid once the synchroniser
       lands. The power window already takes its instants from dvalid.
     - adc bench, which finds its eight codes from dvalid, the plate difference at the first strobe
       from cmp_en and the driver delay in a conversion cycle after ready, rows dc_codes,
       trim_plate_difference and driver_delay at every corner (runs now); startup bench, whose
       first strobe comes from cmp_en (``make startup``).
   * - DR16
     - Bit steps simulated on the cdac netlist include its top-wire estimate, and the gain measured
       on sar_adc_core includes it again, which would move the model's +90% code by 2.5 LSB.
     - Minor
     - The model takes the weights normalised to their sum and the gain from sar_adc_core alone.
     - Row model_agreement at every corner (runs now): the adc bench runs the model on its eight
       DC inputs with its own gain and the cdac weights normalised to their sum, noise off. The
       top plate's own parasitic now comes from the drawn CDAC (99 fF a side, 1.1 to 1.5% of the
       array, signoff/cdac.toml).
   * - DR17
     - Doubling the switch without its boost capacitor boosts to 0.86 vdd, about 67 ohm and 0.51 ns
       at vin = 1.5 V.
     - Minor
     - The boost capacitor scales with the gate load, to about 1.2 pF with the 32 um switch.
     - switches bench, row sampler_time_constant at 0.45 ns at every corner (runs now), the
       crossings in doc/crossings.md, and the sampler bench, row sampler_sndr at 70 dB at every
       corner (runs now).
   * - DR18
     - In pure RTL an unknown comparator output would be taken as a decision. In the
       co-simulation the bridge has one threshold and never passes an unknown.
     - Minor
     - No change.
     - The controller's reset test in Icarus fails on any unknown output, row controller_reset
       (runs now).
   * - DR19
     - The sampler deck's first run at tt found the boost capacitor's bottom plate 0.49 V below
       ground for about 40 ps at every start of tracking, which took Mxs to 2.22 V gate-source
       and Mxu to 2.25 V drain-source, and Mgp at 2.45 V drain-source at each turn-off, against
       the 1.95 V to which the kit documents its 1.8 V devices.
     - Serious
     - Mbot now turns on and off with sample_d, so it holds the bottom plate while bt shares its
       charge with g, and is 6 um wide. Mgp is 8 um wide. In a four-sample deck every device but
       Mgp was then within 1.95 V at tt. Mgp's peak stays above it, because a slower gate
       pull-down would make the turn-off depend on the input (doc/failures.md).
     - sampler bench, which prints every device's worst voltages at every corner (runs now). In
       its 33 samples Mgp peaks at 2.19 to 2.31 V over the three corners, Mbot's gate-source at
       1.953 V at tt, and nine devices at 2.00 to 2.14 V at fast_hot, whose supply is 1.98 V.
       Mgp is now a thick-oxide g5v0d10v5 device and sample_d is held by a small MIM, and the
       sampler bench prints each device's excess over its rating: rows sampler_rating_excess
       (1.95 V at tt and slow_cold, met) and sampler_rating_excess_fast_hot (the 1.98 V supply,
       open with its attempts in doc/failures.md and signoff/pending).
   * - DR20
     - The controller's reset value of sample_en was 1, so the bootstrap switches tracked for as
       long as rst_n was low and their boost leaked away. Held in track for 100 us at fast_hot, the
       old switch kept 0.83 V of its 1.80 V boost (benches/boost_hold.sp, doc/failures.md), so a
       long reset with +90% held would have left the plates away from vcm when the trim starts.
     - Serious
     - sample_en is its own flop, cleared by rst_n directly, and rises on the edge that ends the
       synchroniser, so the switches hold (and their boost recharges) during reset and cycles 0
       and 1 are a fresh track.
     - controller_reset bench, rows reset_values and reset_holds_switches (runs now), with the
       planted fault reset_tracks; adc bench, which holds rst_n low for 100 us with the clock
       stopped and +90% of full scale on the input, row trim_common_mode at most 20 mV at every
       corner (runs now), 4.4 to 12.1 mV. The drawn switch held in track for 100 us at fast_hot
       keeps 0.85 V of boost, as the old one did (doc/failures.md). That is still enough to track
       +90% of full scale: a copy with the old reset value (tests/faults/reset_tracks.patch) gave
       12.0 mV at fast_hot against 12.05 mV, so trim_common_mode does not show the fault within
       100 us, and the controller's reset rows are what catch it.
   * - DR21
     - model_agreement compared a model without the sampler's gain, delay and distortion, with its
       offset nudged to the trim bench's code, not to the code that the adc run's own trim found.
     - Serious
     - The adc bench runs the model with the model bench's whole parameter set at its corner
       (block_parameters in benches/parameters.py), its offset settled to the run's own trim code
       and taken at that code from the trim bench (trimmed_offset_mv), and prints both sets of
       eight codes. The sampler's own offset is carried too. The half-LSB offset on the negative
       half was not seen on the eight levels of the bench; the differences left are near ties of
       0.1 to 0.45 mV whose sign changes between corners.
     - adc bench, row model_agreement at every corner (runs now): 1 LSB at tt and fast_hot (the
       first of the eight codes) and 0 at slow_cold.
   * - DR22
     - vref_share weighted a vref error by 128/512, but after the bit-8 step the plate difference
       moves by (384 - 128)/512 = 1/2 of it, so the figure read half its true value.
     - Serious for the row
     - The share comes from the deck's DAC state (measure/vref.py difference_share). The row then
       failed at slow_cold with the 30 pF decap (0.0255 LSB), so the decap went to 21 pF, which
       recovers faster through the bench's 20 ohm; the read instant is unchanged.
     - vref bench, row vref_share at most 0.02 LSB at every corner (runs now), 0.0011 to 0.0068
       LSB on the drawn CDAC.
   * - DR23
     - Decision time was measured only at trim code zero, while real parts sit near codes 7 to 8
       with up to 23 fF more on one first-stage node at the full code.
     - Serious
     - The decision bench bisects the threshold of the full code of either sign and times
       strobes at +-2.3 mV about it, beside code zero, in both configurations.
     - decision bench, row decision_time (worst of the three codes) at every corner, in
       signoff/flensar.toml and signoff/comparator.toml (runs now), 2.085 ns worst (slow_cold,
       code zero); the full codes decide in 2.02 to 2.03 ns at slow_cold.
   * - DR24
     - decision_latch_check could not fail: an uncounted first strobe put both copies into the
       same latch state, and every timed strobe followed an opposite decision.
     - Serious as a check
     - The first strobe of each copy is timed from opposite starting states of the output latch,
       and the pattern + + - - + - times repeated decisions too (a repeated decision to the latch
       node that sets it). The row compares the copies on every later strobe.
     - decision bench, row decision_latch_check (runs now); the planted fault latch_held, a copy
       whose output latch is held by a source, makes it fail (15,983 to 16,277 ps in the CI run's
       faults check).
   * - DR25
     - The first decision after the two idle sampling cycles, in which tail1 and tail2 float, was
       never measured; a different offset there would show as a step at mid-scale.
     - Minor
     - benches/first_strobe.sp bisects the threshold of the third strobe in a row and of the first
       strobe after two cycles without strobes, side by side, through clock_gen.
     - first_strobe bench, row first_strobe_shift at most 0.2 mV at every corner (runs now),
       0.020 to 0.029 mV. A copy of the deck with 0.3 mV added to the idle search's input alone
       gave 0.273 mV at tt, which the row misses.
   * - DR26
     - Nothing checked how far the top plates swing outside the rails when the DAC returns to its
       sampling state and the switch turns on.
     - Minor
     - The adc run takes the lowest and highest top-plate voltage from 1 ns before to 5 ns after
       each rise of sample_en.
     - adc bench, row top_plate_excursion at most 0.3 V outside the rails at every corner (runs
       now): the plates stay at least 0.14 V inside the rails.
   * - DR27
     - Every simulated mismatch sample draws the combined model's 0.47% / sqrt(W L); the 1.12% a
       unit that the unit was sized for had no run behind it.
     - Minor
     - benches/weight_draw.py runs the model on 20 fixed seeds with each bit-half's weight drawn
       at 1.12% over the square root of its unit count, every other parameter from one model
       bench run at fast_hot.
     - make sndr-weight-draw, outside CI, recorded in doc/sndr_mismatch.md with the INL and DNL
       plot of its lowest seed (doc/plots/inl_dnl_weight_draw.png): 20 of 20 seeds from 58.46 to
       59.91 dB with the CI run's fast_hot parameters.
   * - DR28
     - The controller's power from its own switching activity (a converting run of the controller
       bench on the routed netlist, read by OpenSTA at the typical library) is 341.7 uW at tt,
       2.4 times the analog blocks' 141 uW, and more than the 179 uW of the flow's vectorless
       estimate at its slow corner. Most of it is the flops' internal power at 60 MHz. The
       figures of merit with the controller are three times those of the analog blocks.
     - Serious for the figures of merit, outside the power row
     - None in this release. The power row holds the analog blocks, as the specification states.
       Clock gating of the search and synchroniser flops, and leaving the dout register to load
       once a conversion, are the first candidates; each moves the timing that the flow closed
       with 0.027 ns to spare.
     - flow bench, figure controller_power_uw (runs now, printed, no row); the datasheet's
       figures of merit use it.
   * - DR29
     - A trim search that starts inside a conversion would strobe the comparator with the trim
       lines moving and deliver a code decided on two trim codes; a load applied at once would do
       the same. A mode input that changes near a clock edge could start part of the state a
       cycle late, as the release of rst_n could before DR13.
     - Serious
     - Each mode input passes a two-flop synchroniser cleared by rst_n; the controller changes
       mode only where a conversion or a search ends (or on any edge while powered down), and a
       loaded code takes effect where a conversion starts.
     - controller bench, row controller_bench, with case files for requests, loads and
       power-down (runs now); fault trim_request_mid_conversion aimed at controller_bench (runs
       now).
   * - DR30
     - Power-down was specified as leakage only, but the clock keeps running into clock_gen and
       the sampling switches hold with their boost capacitors charged; a gate that switched with
       the clock in power-down would alone cost about 2 uW per 10 fF at 60 MHz.
     - Minor
     - None needed: clock_gen gates the clock with each enable at its first stage, and the
       controller holds every enable low. clock_gen is still the largest share of the
       power-down figure.
     - adc bench, rows pd_power at tt and pd_power_every_corner (runs now), each block's share
       printed. A copy whose clock_gen netlist passes the clock to the strobe whatever cmp_en
       says (`signoff sim signoff/flensar.toml adc --corner tt` on a copy of commit c2441e4)
       read 39.3 uW in power-down, so pd_power fails on a clock that reaches the comparator.
   * - DR31
     - The two channels of the pair share the reference through the bench's 20 ohm source and
       21 pF each of decoupling. Each bit step of one channel draws charge that the other channel's
       array sees within the same clock cycle, so one channel's codes could move with the other's
       activity.
     - Serious for the pair
     - None needed at 20 ohm. A copy with a 1 kOhm source moved I's codes by up to 8 LSB, which
       the crosstalk row fails (doc/failures.md).
     - iq bench, rows iq_crosstalk and iq_dc_codes at tt (runs now).
   * - DR32
     - The image-rejection record draws each channel's offset, trim and top-plate gain from
       transistor runs but gives both channels the nominal sampler, so no sampling skew from
       mismatch enters it, and the pair's transistor bench runs at tt without mismatch.
     - Minor
     - None in this release. A skew of dt gives a phase error of 2 pi f dt, 1.5e-5 rad for 1 ps at
       2.4 MHz, an image 102 dB down, so about 15 ps of skew would be needed to reach the
       recorded 79 dB.
     - make iq-pair, outside CI (doc/iq_pair.md); iq bench, row iq_sampling_skew, printed (runs
       now).
   * - DR33
     - The re-trim windows did not name the record's 1.8 V supply, which a moving supply breaks,
       nor the fast_hot power-down figure its trim code (zero).
     - Minor
     - The datasheet names both conditions.
     - Documents only.
   * - S1
     - The SNDR row takes nothing from the bootstrapped switch, and the adc bench applies only DC.
       A sampler giving 50 dB at slow_cold would leave the true SNDR near 49.5 dB while the model
       prints about 58 dB.
     - Serious
     - The sampler deck samples a coherent 2.4 MHz tone at -1 dBFS through both bootstrap switches
       and clock_gen onto the two CDAC sides, and a gain-and-delay fit gives its SNDR. The model
       bench runs the same deck and takes the sampler's gain, delay, second and third order terms
       and residual into the model.
     - sampler bench, row sampler_sndr at 70 dB at every corner (runs now); model bench, rows sndr
       and sndr_stretch (runs now).
   * - S2
     - Only the decision row was planned on the extracted comparator. A routing imbalance of 1 fF
       between inp-xp and inn-xn adds 0.7 mV of kickback at 1.98 V, which the symmetric schematic
       never shows, and trim units under 1 fF are as exposed.
     - Serious
     - The comparator is drawn by layout/comparator.tcl. Its layout key in signoff/flensar.toml
       puts the extracted netlist (capacitance only) under every comparator row there, and
       signoff/comparator.toml holds the decision row with DRC and LVS on the comparator alone.
     - decision, kickback, noise, trim and adc benches on the extracted comparator (runs now);
       fault_trim_wrong_node is aimed at lvs.
   * - S3
     - No row holds the routed controller to the 2.3 ns that the DAC leaves it. An unconstrained
       flow passes with outputs 5 ns late, and the whole-circuit bench fixes the delay at 0.4 ns.
     - Serious
     - flow/constraint.sdc holds every output to 1.5 ns after the clock pin's rising edge (2.3 ns
       less 0.7 ns of the core's kit buffers and drivers at slow_cold and 0.1 ns of wire), clock
       tree included, and cmp to 3 ns after the falling edge, at the slow and fast corners with a
       5% derate. The adc bench moves the controller's outputs at the routed worst output delay.
     - flow bench, rows controller_setup_slack, controller_hold_slack and controller_route (runs
       now), +0.018 ns setup and +0.114 ns hold slack with no violation; adc bench, row driver_delay with the routed delay (runs now).

# Design failures

Each entry is a failure met while designing, with its cause and the fix. Every figure is from the
schematics (xschem leaves on the kit's transistors, no layout, no model), and each entry names its
run: a bench run by `signoff sim` or by CI, or a characterisation deck, which is a plain ngspice
deck of one block with the kit's models, kept outside the repository.

## Sampling switch on-resistance over budget at the slow hot corner

At W = 10 um the bootstrapped switch had 167 ohm at ss, 85 C, 1.62 V with vin = 1.5 V, against its
150 ohm budget. Body effect at high input and less boost at low supply both cut its overdrive.
The switch was widened to W = 14 um, which gives 121 ohm there (characterisation deck of the switch, a
transient with 1 mV across it).

## Short switch too weak at slow and cold

Low-threshold transmission gates with NMOS widths of 2 to 6 um and PMOS widths of 4 to 12 um had
2.0 to 6.4 kOhm at ss, -40 C, 1.62 V with both plates at 0.9 V, against 1.5 kOhm. With its source at
0.9 V the NMOS is nearly off from body effect, so the PMOS carries the current. The PMOS was made
20 um wide in two devices of L = 0.35 um, which gives 1.28 kOhm there (characterisation deck of
the switch at ss, -40 C, 1.62 V).

## Clock generator edges too slow

The first output stages gave 147 ps on the strobe's rising edge and 157 ps on sample's, against
about 100 ps. The output stage was resized to Wn = 2 um and Wp = 5 um behind a 0.7/1.4 um
pre-driver, which gives 94 ps and 100 ps into the comparator and the two sampling switches
(characterisation decks of clock_gen at tt with 30 fF on strobe, and of clock_gen driving two
sampling switches).

## Boost capacitor bottom plate dips below ground (open)

At the start of tracking the bottom plate of the boost capacitor dips to about -0.45 V for a few
tens of picoseconds (characterisation deck of the switch at tt, a 1.2 V step into 2.8 pF), so a junction is briefly forward biased. Holding the bottom-plate pull-down on
into tracking reduced the dip to -0.25 V but put 2.1 V across its driver's gate oxide, so that
change was reverted. The dip stays open and is listed in signoff/pending with the sampler's stress
run.

## Co-simulated controller hung the simulator

The first controller wrapper had one 39-bit output vector. The smoke deck
(tests/cosim/sar_ctrl_smoke.sp, behavioural comparator and DAC, no transistors) stopped advancing at
217 ns, just after an edge in the trim where several low bits changed, and sample_en, short_en and
cmp_en never left 0 V. The Icarus shim of ngspice 45's d_cosim holds 32 bits a port, so bits 38 to
32 never reached the simulator, and its bit loop shifts by the port width, which is undefined past
32 bits and never ends. The wrapper now has two output ports of 7 and 32 bits, which d_cosim joins
in declaration order, so the instance's 39 nodes are unchanged. The smoke deck then runs in about
1 s. Every d_cosim port in the project is kept to 32 bits or fewer.

## Comparator output latch loaded the decision nodes unevenly

The first comparator gave a wrong decision at +2.3 mV at tt (`signoff sim` of the decision bench). Its NAND output latch hung straight
on the latch nodes, whose gate load then depended on the state being held, and the first stage
discharged about 20 fF in 0.15 ns, so it integrated too briefly. Inverters now isolate a NOR
latch, each first-stage node carries a MIM load (about 44 fF in all), and the stage-1 tail was cut
from 4 to 2 um.

## First-stage loads too large

MIM loads of 4 um by 4 um gave 63 fF on each first-stage node, which slows the decision for no
noise benefit that the limit needs. They are 2.7 um by 2.7 um, for 44 fF at tt (`signoff sim` of the noise bench, which prints the
node capacitance). The drawn comparator no longer has them (see the next entry on the drawn
wiring).

## Trim step too small, then an offset that followed trim_sign

Trim units of W 0.42 um and L 0.15 um gave 0.44 mV for weight 1 and about 0.9 mV a step on
average, under the 1.2 mV floor (bisection deck of the comparator alone at tt). The unit length was raised to 0.22 um (2.32 mV for weight 1 at
tt). The select logic then drove the units from NAND outputs, which held a unit's channel high
through one or two PMOS devices depending on which input was low, so the two sides differed and
the comparator showed 0.56 mV at code zero that changed with trim_sign. Each unit group is now
driven by an inverter sized with its weight, and the code-zero offset is 0.024 mV, one bisection
step.

## Multi-finger trim units stopped the simulator

Trim devices drawn as 16 fingers of W 6.72 um and L 0.15 um hit BSIM4's fatal parameter check in
ngspice (a negative mobility in one bin). The units are repeated single-finger instances.

## Kickback bench could not precharge at slow and cold

In `signoff sim` of the kickback bench at slow_cold, a standard-threshold precharge gate of W 10 um
did not move 2.8 pF from +2.3 mV to -2.3 mV within
13 ns at slow_cold, so both measured windows had the same polarity and the measurement stopped.
The bench's precharge gate is low-threshold and 40 um wide.

## Whole-circuit bench ran for 49 minutes a corner

The first full run at tt took 49 minutes of CPU. ngspice limits its step to the print step, here
20 ps, and XSPICE sets trtol to 1, which cannot be raised. Each of the 138 unit bottom-plate drivers
also carried its own buffer, so drivers were 828 of the 1347 transistors. The buffers inside the
drivers were removed (the core's standard-cell buffers drive the driver gates, from the analog
supply) and the print step is 100 ps. The same run then took 12 minutes with the same eight codes
and a power figure within 4%.

## Trim sequencer clocked twice a cycle

The first trim bench run at tt found the search over by cycle 21 and phases of seven cycles. Its
input bridge had an unknown band between 0.3 vdd and 0.7 vdd. A clock edge passing through that
band reaches Icarus as 0 to x to 1, and each step is a rising edge in Verilog, so every register
moved twice a cycle. Both benches' bridges now switch at vdd/2 with no band, as the whole-circuit
bench already did.

## Trim residual past half a step at slow and cold

In the CI runs of commits 45ad28d and 7b3bd4f one slow_cold sample of 20 kept 0.845 mV after trim, where half its
average step plus 0.1 mV is 0.799 mV. A bisection deck of the comparator alone at ss, 1.62 V and -40 C gave a weight-1 step of 1.54 mV against an
average of 1.40 mV over code 15, so the binary weights are not exact multiples of the unit and a
rounded code can still leave more than half a step. The residual row itself (2.5 mV) is met in
every sample. The project row trim_residual_bound now holds every slow_cold sample to half its own
step plus 0.1 mV, and it was met in the CI run of commit fb974ff with 0.178 mV to spare in the
worst sample, so the case is no longer in signoff/pending. The unit counts of the trim weights were
not changed.

## Comparator netlist would not build

The first comparator and trim array schematics stopped xschem with exit code 10. The trim array's
symbol declared the trim inputs as inout while its schematic used input pins, and the schematic
listed vdd and vss ahead of the trim inputs, against the port order of the core. The symbol now
gives input directions and the pins follow the fixed order.

## Kickback figure refused at slow and cold

At slow_cold the kickback bench printed 0.0149 mV, and signoff refused it as a figure that seems
to lack its unit's prefix, because it is 80 times under the 1.2 mV limit. The value is real (signoff
sim of the same bench gave 0.044 mV at tt and 0.055 mV at fast_hot), so the bench lists the figure
in `as_printed`.

## Sampling switch too slow for the 2.5 um array

With the CDAC unit at 2.5 um (7.2 pF a side) the first cut's bootstrapped switch (Msw 14 um) had
87 ohm at vin = 1.5 V at slow_cold, and its time constant with the array was 0.76 ns against the
0.45 ns budget (switches bench, `signoff sim` at slow_cold on commit b258ec4). Msw, Min, Mpass, Mgp
and Mgd were doubled, Mbot and Mchg follow, and the boost capacitor went from 412 fF to about
1.05 pF so that the boosted drive holds with the larger gate load. The same bench then gave 42 ohm
and 0.36 ns at slow_cold (commit 2659bc8).

## Short switch over 1 kOhm at slow and cold

The first cut's short switch (20 um of low-threshold PMOS) had 1.28 kOhm at slow_cold with both
plates at vcm (switches bench, commit b258ec4), above the 1.0 kOhm that two settling cycles need
with 7.2 pF plates. The PMOS halves are 16 um each and the NMOS halves 3 um, for 0.80 kOhm
(commit 63013a5).

## Trim runs over 30 s (open at slow_cold)

Each trim run took 67 s on one core at slow_cold (one run of the deck of commit d8ec7be, with
ngspice's own analysis time). Most of it went into the 37,000 time points that gear integration at
reltol 1e-4 and a 100 ps print step forced, with 10,000 more rejected. Three attempts were made:

- A print step of 1 ns, trapezoidal integration and twelve bisection steps a phase (40 uV apart)
  instead of fourteen took the run to about 40 s, with every threshold within 1 uV of gear's.
- A charge tolerance of 1e-13 (default 1e-14) took it to 18 s, but thresholds then moved by up to
  0.2 mV and, over 20 samples at slow_cold, decisions near a threshold came out inconsistent in 5
  runs, which stopped them, and the residuals spread to 1.6 mV. It was not kept.
- Stopping the run before the sequencer restarts its last bisection took five cycles off, and it
  also keeps a second test at code zero out of the last phase, where a residual close to zero
  would meet it twice.

On the extracted comparator a run took about 35 s with two runs on the machine, and 37 to 62 s
(median 49 s) in the CI run of commit dadd6fd with every core busy, on an earlier machine. On this
machine the CI run of commit fb974ff took 127 to 163 s a run. A fourth attempt runs only the phases
that a row at the corner reads: at tt and fast_hot only trim_range runs, so the bench starts its
pre-trim bisection from reset and stops after the full-code one, skipping the controller's search
and the trimmed bisection (27 cycles in place of 83). In the CI run of commit 457c105 such a run
took 24 to 42 s, and a slow_cold run, which keeps every phase, 69 to 94 s. The row stays open in
signoff/pending for the slow_cold runs.

## Whole-circuit run cost

On this machine, with the other cores busy, the adc bench of commit e300c1d (1,024 MIM instances)
took 10 min 50 s at tt. With one kit instance a bit-half (34 instances) it took 7 min 54 s at tt
and 11 min at slow_cold. Trapezoidal integration with the looser charge tolerance and a 1 ns print
step took the slow_cold conversion run from about 10 min to 2 min 36 s, with the same eight codes,
the same driver delay and power within 0.1%. In the CI run of commit dadd6fd, with the extracted
comparator and every core busy, a whole-circuit run took 5.8 to 6.3 min a corner.

## Drawn wiring tripled the comparator's decision time

The first extracted comparator (commit 9e7875e) carried about 31 fF of wiring on each of xp and
xn, 18 fF on lp and ln and 10 fF on ap and an, and its decision time at slow_cold rose from
0.98 ns on the schematic to 2.22 ns (`signoff run signoff/comparator.toml`). The two 2.7 um MIM
loads on xp and xn were then more than the noise budget needs, so they were taken out of the
schematic and the layout, and the wiring alone loads the first stage. The decision time at
slow_cold is 2.10 ns and at tt 1.40 ns (commit 47b673f, same run), against 3 ns. The rest of the
slowdown is the latch and second-stage wiring, which the next layout pass must shorten.

## Swapped feedforward pair caught only at fast and hot

The planned fault, a feedforward pair with swapped polarity, was expected to decide +-300 mV
inputs wrongly. On the schematic it changes the decision time by under 1 ps at every corner and
decides nothing wrongly, because the latch is set by ap and an through its cross-coupled pair
before the feedforward pair acts. On the extracted layout it holds the output through the
+-2.3 mV strobes at fast_hot, so two of them decide wrongly, and the fault is caught there
(`signoff sim` of the decision bench on a patched copy of commit 47b673f). The +-300 mV strobes
decide correctly at every corner with the fault in place.

## Sampling switch slow at the slow and hot crossing

The first `make crossings` (commit e59826d) found the sampling switch's time constant with the
array at 0.49 ns at slow process, 1.62 V and 85 C, against 0.45 ns, while the three CI corners
met it. Msw went from 28 to 32 um and the boost capacitors from 16 to 17 um a side, which gave
0.42 ns there and 0.31 ns at slow_cold (`signoff run signoff/crossing.toml` and `signoff sim` of
the switches bench, commit 0bbee93). The crossing stays in CI as signoff/crossing.toml.

## Kickback bench could not precharge the larger plates at slow and cold

The first CI run on the 7.2 pF array (commit d6a81fe) stopped the kickback bench at slow_cold:
its 40 um precharge switch left the plates at -1.80 mV against +2.31 mV, so the two measured
windows had unequal levels and the measurement refused them. The bench's precharge switch is now
160 um wide in 16 fingers, driven by buf_8 and inv_8, and the same bench gives 2.36 mV of
precharge and 0.012 mV of kickback at slow_cold (`signoff sim` at slow_cold, commit dadd6fd).

## Model bench over its CPU budget

The first model bench at tt took its decision time from the comparator's own decision deck, which
has two comparator copies and nine strobes at a 5 ps step. On the extracted comparator that run
passed 5 CPU-minutes, and the sampler tone of 64 samples took another 5.1. The model bench now
has a decision deck of its own (one copy, five strobes, 44 s at tt) and a sampler tone of 37
samples, which gave 8.3 CPU-minutes for the whole bench at tt (`signoff sim` of the model bench,
commit 10200b3). At fast_hot with the machine full the same bench took 11.3 minutes, so the
tone went down to 33 samples (commit 0a00ff8).

## Model bench without a seed in its nominal run

signoff sets SIGNOFF_SEED only in a mismatch sample, so the model bench stopped at once in its
nominal run at every corner. The model's noise now takes a fixed seed of 1 where no sample number
is given.

## Controller bench running the probit cases

The controller bench took every file of tests/cases/ as one of its cases and stopped at the
probit fit's count table. Its cases are now in tests/cases/controller/.

## Top-plate check too small to move a code

The check of the model against 10 fF more on one top plate was planned when the array was
smaller. On the 7.2 pF array 10 fF moves the differential gain by 0.068% (0.98611 to 0.98544 at
tt), which is 0.3 LSB at +90% of full scale, and neither the transistors' nor the model's code
moved (`make top-plate`, commit 10200b3). The check then added 50 fF as well, which the gain
predicts to move the code by 1.57 LSB, and still no code moved (commit ef50e51), because the adc
bench scales its eight inputs by the gain it measures in the same run. The runs with added
capacitance now hold the full scale of the run as built.

## Controller outputs late against the 1.5 ns port budget

The first routed controller missed its outputs by 0.76 ns at the slow corner. The clock tree took
0.73 ns with the clkbuf_4 driving cell, the one preset flop (sample_en, dfstp) took 1.31 ns from
clock to output, and port buffers added 0.22 ns. The clock pin now gets the 0.36 ns transition of
a clkbuf_4 into 60 fF instead of a driving cell, because the budget counts from the pin. Set flops
are not used, so sample_en is a reset flop between inverters, ports are not buffered, and the
tree's root buffer is removed after the tree is built, so clk drives the four leaf buffers. The
flow bench checks that a clkbuf_4 driving the routed clock load stays within the 0.36 ns.

## Detailed routing stuck on met3 spacing at the core edge

Pins on the right edge sat 1.3 um from the via stacks of the last met4 power stripe, and detailed
routing kept four met3 spacing violations. A 4 um core margin, with the utilisation at 50% and
the placement density at 0.65, cleared them and cut the routing time from 362 s to 101 s.

## Bootstrap switch past the kit's 1.95 V

The sampler deck records the largest gate-source, gate-drain and drain-source voltage of every
device of the bootstrap switch, against the 0 to 1.95 V over which the kit documents its 1.8 V
devices. Its first run at tt (commit 3076d72) found the boost capacitor's bottom plate 0.49 V
below ground for about 40 ps at every start of tracking. Mbot released the plate as soon as
sample rose, and bt then shared its charge with g before Min lifted the plate to vin, which
pulled Mxs to 2.22 V gate-source and Mxu to 2.25 V drain-source. Mgp saw 2.45 V drain-source
for some tens of ps at each turn-off, because Mgd pulls gp down faster than g can follow. The
attempts, each in a four-sample copy of the deck at tt:

1. Mbot's NOR without the pull-down from sample, so Mbot turns off when sample_d rises. The dip
   fell to -0.26 V, but bot_en floated and coupled up to 2.19 V.
2. Both NOR inputs on sample_d. The dip stayed at -0.26 V with bot_en driven (2.04 V gate-drain
   on Mbot), because Mbot at 2 um could not hold the plate.
3. As 2 with Mbot at 6 um. The dip fell to -0.13 V and every device but Mgp stayed within
   1.95 V (Mxs 1.90 V, Mxu 1.91 V, Msw 1.92 V gate-drain).
4. As 3 with Mgp at 8 um: Mgp 2.23 V.
5. As 3 with Mgp at 16 um: Mgp 2.13 V, with the boosted gate-source of Msw down from 1.69 to
   1.67 V.
6. As 4 with Mgd at 2 um: Mgp 2.20 V, with a slower turn-off.

Attempt 4 was kept. The sampler bench at tt then gave 89.5 dB with 2.28 V on Mgp (`signoff sim`
of the sampler bench). A slower pull-down would trade the peak on Mgp for an input-dependent
turn-off, so Mgp stays listed as unmet. The whole bench, 33 samples in the CI run of commit
2eead0b (schematic), also found Mbot's gate-source at 1.953 V at tt, 3 mV over, which the
four-sample deck of attempt 3 had not reached; it is listed with Mgp in signoff/pending. The
cause was not looked into further in this release.

## Model agreement missed at fast_hot by a trim rounding tie

The first CI run with the model (commit 2b71f5c) gave model_agreement of 1 LSB at tt and slow_cold
and 2 LSB at fast_hot. At fast_hot the trim deck measured 1.22 mV of offset on a 2.424 mV step,
8 uV above the rounding boundary at 1.212 mV and well inside the deck's 40 uV bisection step. The
transistors kept trim code 0 and the model's search took code 1, which put every model code about
one LSB above the transistors'. The model now takes the offset just inside the transistors' code
wherever the measured offset lies within one bisection step of the boundary between the two codes
(benches/parameters.py, settled_offset, with tests). A larger difference is left for the row to
show.

## CI four times its earlier cost

The same CI run took 3649 s and 347 CPU-minutes before it was stopped in its faults check, where
the last run on the machine before had taken 769 s and 67 CPU-minutes. Trim runs took 145 to 243 s
against 37 to 62 s, with no change to their deck. ngspice is built with OpenMP and starts several
threads a run, which spin against each other when every core runs a simulation, so the
configurations now give ngspice `set num_threads=1` through their [spice] init lines. That was
not the cause: in the next CI run (commit bc8531b) the trim runs took 177 to 281 s (median 201 s)
with one thread each, while the machine also ran three model benches for part of the time. The
cost stays unexplained beyond this machine's speed, and the CI aims of 30 minutes and 150
CPU-minutes are missed (README).

Two more attempts, on the run folders of `signoff sim signoff/flensar.toml trim --corner fast_hot`
(commit bc8531b's deck, unchanged since; comparator extracted, clock_gen schematic), with
ngspice started by hand in copies of the folders:

- Where the time goes. Alone on the machine a nominal trim run took 66 s and a mismatch sample 78
  to 95 s; eight samples at once took 143 s each, so about half of a CI trim run's 177 to 281 s is
  other runs sharing the machine's caches and memory, not work. ngspice's `rusage all` on sample 1:
  20,741 time points of which 5,069 rejected, 72,570 Newton iterations, 64 of its 88 s in device
  evaluation and 11 s in factoring. The d_cosim devices make ngspice lower the truncation-error
  tolerance trtol from 7 to 1 for the whole circuit.
- A looser truncation-error tolerance (`set xtrtol=7`, and 3). With 7 the run took 53 s in place
  of 106 s, but the measured pre-trim threshold moved from 15.14 to 15.50 mV and the trimmed one
  from -0.66 to -0.26 mV; with 3 it took 76 s and they moved by 0.12 mV. Against a trim step of
  2.4 mV and a residual bound with 0.1 mV to spare that is not kept. reltol 1e-5 in place of 1e-4
  gave the same thresholds to 10 uV in the same time, so Newton's tolerance is not where the cost
  is. ngspice's KLU solver would cut the factoring time only, and this ngspice build has none
  (`.option klu` still reports SPARSE 1.3).

The cost is the number of time points that a 10 uV threshold search needs at trtol 1, over the 60
mismatch runs that trim_range asks for at three corners, on a machine slower than the earlier one.
The ci_cost row stays open with these three attempts.

A fourth attempt, in this release, cut the work rather than its speed. The trim bench runs only
the phases that a row at its corner reads (about a third of a run at tt and fast_hot), and
`make test` runs the whole circuit's configuration beside the four small ones, which share two
cores. The release also added work: a decision bench that bisects the full codes' thresholds (about
5 minutes a corner), the first-strobe bench, a 100 us reset and the model's whole parameter set in
the adc bench, and two more faults. The CI runs of commits 1c0d666 and 457c105 took 2252 s and 198
CPU-minutes, and 2328 s and 210 CPU-minutes, alone on 8 cores (trim runs 45 and 49 CPU-minutes),
inside the 75 minutes allowed but still over the aims of 30 minutes and 150 CPU-minutes. The CI runs of commits 2eead0b and
fb974ff, each alone on the machine, took 3449 s and 323 CPU-minutes, and 3266 s and 301
CPU-minutes, with trim runs of 131 to 185 s and 127 to 163 s.

A first try at one thread wrote a .spiceinit into each run folder, which ngspice reads in place of
signoff's own start-up file. That dropped the kit's HSPICE compatibility mode (ngbehavior=hsa),
so the kit binned the new 6 um Mbot by its whole width, and the gain deck stopped at fast_hot with
a negative mobility.

## Model bench's decision deck wrong on mismatch samples

In `make sndr-mismatch` at fast_hot (commit 7df519a), samples 2, 3 and 6 stopped with "1 wrong
decisions in the decision deck". That deck holds the comparator at trim code zero and strobes it at
+-2.3 mV. signoff draws a sample's devices again in every deck, so the comparator there is not the
one whose offset the sample's trim run found and corrected (sample 1's trim run found 15.14 mV
before trim, while its decision deck decided right at 2.3 mV), and an offset of a few mV leaves
the output where it was at both small inputs. The nominal run never met it, having no mismatch.
Fix: the model bench takes the decision time and the regeneration constant from the corner's
nominal devices (its decision deck includes the corner's header with MC_MM_SWITCH set to 0, see
benches/parameters.py, nominal_header), and the sample's offset and trim step still come from its
own trim run. The CI runs, which have no mismatch, run the same deck as before. Sample 2's
decision deck, run again by hand on that sample's folder with the fix (comparator extracted), gave
1.07 ns.

## vref share over its row at slow and cold

The reference bench weighted vref's error by the units that rise on side n alone (128 of 512), but after the bit-8 step side p has 128 units on vref and side n 384, so a short vref moves the plate difference by half its error. With the share taken from the deck's DAC state, the 30 pF decap left 0.0255 LSB at slow_cold 5 ns after the step (`signoff sim signoff/flensar.toml vref --corner slow_cold`), over the 0.02 LSB row. The recovery is set by the bench's 20 ohm and the decap (about 0.73 ns at slow_cold), and the error left at a fixed instant, (Q/C) exp(-t/RC), falls as C falls below t/R. Four gate capacitors of 160 um by 4 um (21 pF) in place of six gave 0.0044 LSB at slow_cold, 0.0014 LSB at tt and 0.0008 LSB at fast_hot, with a droop of 25 to 32 mV that has recovered long before the strobe 8.3 ns after the step. The read instant was not moved.

## CDAC bit 8 light at the drawn array's right edge

The first drawing of the CDAC failed cdac_weight_error with a8 0.31 LSB light at tt (limit 0.25
LSB), while every other half stayed within 0.036 LSB. The run was
`signoff sim signoff/cdac.toml weights --corner tt` on that drawing. Every unit's bottom-plate via
strip faces the top-plate strap of the next column, and that coupling adds about 0.3 fF to the
unit's weight. Column 31, an a8 column, faces the dummy ring instead, whose plates are on vss, so
its 16 units lost that coupling. Fix: a top-plate strap with no units under it is drawn right of
column 31, and the right ring column moves out by one pitch. With it the largest error is 0.047
LSB at tt (a5), and 0.040 to 0.056 LSB over the three corners.

## Sampling time constant over its limit at the slow_hot crossing with the drawn CDAC and switch

With the drawn array in place of the schematic, the switches bench at the crossing slow_hot (slow
process, 1.62 V, 85 C) gave a sampler_time_constant of 0.466 ns against 0.45 ns. The schematic,
now without wire estimates, gave 0.426 ns in the same run conditions. The runs were
`signoff sim signoff/crossing.toml switches --corner slow_hot -j 1` and the same command on a copy
of crossing.toml in build/ that gives cdac its layout. The switch resistance is the same in both
(49.8 ohm at 1.5 V), so the rise is the array's wiring, about 1.4 fF a unit of coupling to the
top plate and 99 fF from the top plate to vss and the substrate, 7% more than the devices alone at
tt. At the three signoff corners the extracted array stays within the limit (0.219 ns at fast_hot,
0.272 ns at tt, 0.348 ns at slow_cold). With the drawn switch as well, `make crossings` gave
0.479 ns there. Msw and its dummy went from 32 um to 36 um and Min from 8 um to 9 um, the boost
capacitors unchanged because the extra gate load is under 1% of them. The same crossing then gave
0.422 ns (`make crossings` on commit 0258a9f, and `signoff run signoff/crossing.toml`, which now
simulates the drawn array too).

## Sampling switches tracking through reset

The controller reset sample_en to 1, so both bootstrap switches tracked for as long as rst_n was
low. In track the boost capacitor is only drained, so a long reset leaves the boosted gate near
vdd - |Vtp|, and with a large input held through reset the plates then start the trim away from
vcm. Every bench released reset after 12 ns, so none could show it. sample_en is now cleared by
rst_n itself and set again on the edge that ends the synchroniser, so the switches hold (and the
boost capacitor recharges) through reset and cycles 0 and 1 after the release are a fresh track.
The schedule after the release is unchanged.

The reset test now checks sample_en at every check while rst_n is low, including 20 cycles with
the clock stopped, under the project rows reset_values and reset_holds_switches. With the old
reset value (the fault reset_tracks) it gives 15 wrong reset values and 40 checks with sample_en
high (`signoff sim signoff/flensar.toml controller_reset`), and 0 and 0 with the fix.

The adc bench now holds rst_n low for 100 us with +90% of full scale on the input and the clock
stopped. At tt the top plates' common mode at the first trim strobe is 8.1 mV below vcm and the
trim code is 1, as in the trim bench (`signoff sim signoff/flensar.toml adc --corner tt`,
schematic with the extracted comparator).

## Whole-circuit deck cost and edge rounding after a long reset

Two problems came with the 100 us reset in the adc bench. The deck wrote times with six
significant digits, which after 100 us rounds an edge to 0.1 ns and merged the release of rst_n
into a step at the same instant. Times are now written to 12 digits. Without a maximum step
ngspice also took tstep (1 ns) as one, so the quiet reset cost 100,025 time points and 690 s at tt
on its own, and the conversion run took 950 s. The deck now caps the step at 100 ns. The reset
then costs 1,035 time points and 8 s, the conversion run takes 245 s, and the codes, trim code and
driver delay are the same, power differs by 0.02% and the plates' common mode by 0.015 mV (runs of
the adc bench at tt with either cap, and the reset alone by hand in a copy of the run folder).

## Model missed the trim step at the code in use

The adc bench now runs the model with the model bench's whole parameter set (sampler gain, delay,
distortion and offset included). At tt the trim bench measures 1.100 mV before trim, an average
step of 1.928 mV over the full code and -1.060 mV after trim at code 1. The model took the
residual from the average step and so put the threshold at -0.828 mV, 0.23 mV from the
transistors. The sampler bench's own offset at tt is 0.3 uV, so it is not the cause. The model now
takes the offset that the trim bench measured at its final code whenever the model's search
lands on that code (parameters trimmed_code and trimmed_offset_mv).

At slow_cold the same runs give 0.940 mV before trim, a 1.235 mV step and -0.420 mV after trim at
code 1, where the average step gives -0.295 mV.

The eight codes of the transistors and the model then agree except one at each corner (adc bench,
schematic with the extracted comparator):

| Corner | Input (mV) | Transistors | Model | Model input that gives all eight codes |
|---|---|---|---|---|
| tt | +1065.0 | 973 | 972 | 0.1 to 0.2 mV higher |
| slow_cold | +152.5 | 578 | 577 | 0.1 to 0.45 mV higher |
| fast_hot | -1062.3 | 50 | 51 | 0.25 to 0.35 mV lower |

The last column comes from a sweep of the model's input about each level, used only to see how
close each code is to a boundary, and sets no parameter. What the model still lacks is a few tenths
of a mV (about 0.1 LSB) and changes sign between corners, so it is not one fixed offset. The first
strobe after the two idle sampling cycles decides D9 alone and cannot move these levels. Its source
was not traced further. At fast_hot the trim code is 0 with 1.220 mV before trim on a 2.424 mV
step, 8 uV past the rounding boundary, as in the earlier tie.

## Bootstrap switch rating, second round (open at fast_hot)

The sampler bench now prints rating_excess_mv, the largest terminal voltage of any switch device
less that device's rating, and the project row sampler_rating_excess holds it at 0. A 1.8 V device
is rated 1.95 V, or the corner's supply where that is higher (1.98 V at fast_hot), and a g5v0d10v5
device 5.0 V. The bench also lists Mna_bot, one of the two NOR pull-downs on bot_en, whose gate
(sample_d) and drain (bot_en) the old list did not cover.

The first step made Mgp a thick-oxide device (16 um, L 0.5) and widened the NOR pull-ups to 2 um.
In a six-sample copy of the sampler deck at tt every thin device stayed within 1.92 V, but the new
Mna_bot line showed 2.04 V gate-drain, because the long-L inverter that drives sample_d kicks it
0.22 V past either rail through its own gate-drain capacitance at each edge of sample_d1. The
attempts on that, each in the same six-sample deck at tt:

1. The second delay stage twice as wide: Mna_bot 2.00 V.
2. The second delay stage in thick oxide: 1.98 V.
3. As 1 with a 4 um by 4 um MIM (Cdelay, about 35 fF) from sample_d to vss: 1.92 V, and every
   thin device within 1.92 V.

With Mxs at 0.42 um and L 0.5 as well (below), the whole sampler bench (`signoff sim
signoff/flensar.toml sampler`, schematic of commit d8006e7, Cdelay 4 um) gave:

| Corner | Worst thin device | Rating | Excess | Mgp drain-source (thick) | SNDR |
|---|---|---|---|---|---|
| tt | 1.888 V, Mpass gate-drain | 1.95 V | -62.1 mV | 2.63 V | 88.4 dB |
| slow_cold | 1.707 V, Mgd gate-source | 1.95 V | -243.0 mV | 2.61 V | 85.5 dB |
| fast_hot | 2.075 V, Mna_bot gate-drain | 1.98 V | 95.5 mV | 2.65 V | 90.2 dB |

The switches bench gave sampler_time_constant of 0.249, 0.324 and 0.196 ns at tt, slow_cold and
fast_hot (0.246, 0.320 and 0.194 ns before), and the slow-hot crossing 0.435 ns.

At fast_hot several nodes still ring 50 to 100 mV past the rails at the switching edges: the
Miller kick of sample_n when sample rises (Mgd 2.05 V), bot_en lifted above vdd while Min raises
bb against Mbot at the start of tracking (Mbot and Mna_bot 2.06 to 2.08 V), gp and g pushed below
ground when sample_n falls, and bb pulled below ground while bt shares its charge with g. The
attempts on that, each in a six-sample copy of the sampler deck at fast_hot:

1. Thick Mgp alone with 2 um NOR pull-ups: worst thin device 2.10 V (Mxu drain-source, x at
   -0.12 V), bottom-plate dip 156 mV.
2. As 1 with Mxs, Mxu and Mchg in thick oxide: the slower Mxu left Mpass on while g fell, and bb
   dipped 0.30 V at each turn-off.
3. As 2 with Mbot (16 um) and the NOR pull-downs in thick oxide: dip 0.37 V and bot_en 0.23 V
   above vdd, because the thick Mbot could not hold bb.
4. The whole Mbot enable path in thick oxide (both delay stages, the NOR and a 16 um Mbot): Mbot
   2.26 V, dip 0.23 V.
5. Mxs at L 0.3: dip 138 mV, little change.
6. Mxs at 0.42 um and L 0.5, so that x falls more slowly and bt shares its charge with g slowly
   enough for Mbot to hold bb: dip 87 mV and x stays above 0.1 V, but Msw gate-drain 1.99 V. This
   was kept, with Cdelay, and gives the 95.5 mV above.

The row stays open at fast_hot. What is left is edge ringing on logic nodes of the switch rather
than a boosted node, and a further step would slow the edges that cause it (a weaker sample
inverter, bot_en released before Min turns on) at the cost of the turn-off timing that the
SNDR figure rests on. The figures of the drawn switch are in the next section.

## Boost lost in a long track

The sampling switch only loses boost while it tracks, through the off-currents of Mgd, Mgp and
Mchg and the junctions on bt, g and bb. benches/boost_hold.sp holds one switch in track for
100 us at fast_hot with a CDAC side as its load and the input at 1.5 V, after one hold of 200 ns,
and prints the boost (the boosted gate less the input) 0.1 us into the track and at its end. It is
run by hand (`signoff sim signoff/flensar.toml boost_hold --corner fast_hot`, no row). The old
switch (commit b40f744) was netlisted from its schematic in a scratch folder and run with the same
deck, and the new switch on its schematic and on its extracted layout.

| Switch | Boost at start | Boost after 100 us | Lost |
|---|---|---|---|
| commit b40f744 | 1.800 V | 0.827 V | 973 mV |
| thick-oxide Mgp, Cdelay, schematic | 1.776 V | 0.826 V | 950 mV |
| the same, extracted layout | 1.682 V | 0.847 V | 835 mV |

Both switches lose more than half their boost within 100 us, so a reset held longer than that
leaves the sampling switch far weaker than in use. The controller is being changed to hold
sample_en low while rst_n is low, so the switch sits in hold through reset and Cboost is
recharged by Mchg rather than drained, and steps 0 and 1 after the release are a fresh track.

## Bootstrap switch layout, first cut

layout/bootstrap_switch.tcl draws the switch from the kit's generators in two rows: the NMOS row
(the logic pull-downs, Mgd, Mbot, Mxs, Mxa, then Min and Msw side by side and the thick-oxide Mgp
2 um apart at the end) and the PMOS row (the vdd-well devices, then Mchg and Mpass in their own
well on bt). Every net has one metal2 track in each channel that it uses, and the nets in more
than one channel meet on metal3 columns at the right. The three MIM capacitors are stacked over
the logic and the PMOS row, with their plates brought out on metal4. These failures were met on
the way to the first clean `signoff run signoff/bootstrap_switch.toml`:

- The vdd and bt wells were 0.8 um apart (nwell.2a, 1.27 um). They are now 1.5 um apart.
- The tap contacts had no metal1 enclosure. A 0.29 um pad is placed on each.
- Msw drawn as one eight-finger device shorted vin to vout, because the generator puts the gate
  contacts of alternate fingers on opposite sides, and the source and drain stubs ran through the
  metal1 of the lower ones. The gate contacts of a multi-finger device now stop at local
  interconnect, and a riser at its right end joins both rows.
- With the capacitor stack over the whole NMOS row, the sampler bench on the extracted switch
  gave a hold droop of 1.01 mV at tt and 1.22 mV at fast_hot (0.8 uV on the schematic), because
  bb under the bottom plate moved past vout's wiring. The stack now ends 1 um short of Min.
- The droop that remained (0.63 mV at tt) is the input fed through to the held plate while the
  switch is open: the extraction gave 8.3 fF from vin to vout, most of it from vout's stubs running
  beside vin's. vout now leaves Msw through the gate channel, which leaves 5.6 fF, mostly the
  source and drain strips over the diffusion.
- On the extracted switch at tt, Mna_bot's gate-drain reached 1.967 V, because sample_d's track
  ran beside those of sample_d1 (14.5 fF) and bot_en (10.6 fF) and their edges kicked it. Cdelay
  went from 4 um to 6 um (about 75 fF), and sample_d's track now sits between vss and vdd, which
  leaves 6.3 fF and 4.2 fF to those nets.

With these changes the sampler bench on the extracted switch (`signoff sim signoff/flensar.toml
sampler` at each corner, bootstrap switch and comparator extracted, the rest schematic) gave:

| Corner | Worst thin device | Rating | Excess | Mgp drain-source (thick) | SNDR | Hold droop |
|---|---|---|---|---|---|---|
| tt | 1.885 V, Mchg gate-source | 1.95 V | -65.1 mV | 2.48 V | 86.6 dB | 0.42 mV |
| slow_cold | 1.721 V, Mchg gate-source | 1.95 V | -229.1 mV | 2.47 V | 81.7 dB | 0.35 mV |
| fast_hot | 2.061 V, Mgd gate-source | 1.98 V | 81.0 mV | 2.46 V | 86.7 dB | 0.51 mV |

The switch's own configuration (`signoff run signoff/bootstrap_switch.toml`) passed DRC, LVS and
bootstrap_time_constant at 0.236, 0.272 and 0.216 ns at tt, slow_cold and fast_hot, on 2,079 um2
with 302 fF of extracted wiring. The slow-hot crossing (`signoff run signoff/crossing.toml`) gave
0.440 ns against 0.45 ns, from 0.42 ns on the old schematic, because the drawn wiring on bt and g
lowers the boost (Msw's largest gate-source at tt is 1.64 V, from 1.69 V on the schematic).
The switches bench on the extracted switch gave sampler_time_constant of 0.235, 0.323 and 0.178 ns
at tt, slow_cold and fast_hot.

With the drawn switch in place, the model bench (`signoff sim signoff/flensar.toml model`, bootstrap
switch and comparator extracted, rest schematic) gave an SNDR (model) of 60.35, 60.55 and 60.16 dB
at tt, slow_cold and fast_hot, against 60.50, 60.74 and 60.23 dB in the CI run of commit fb974ff.
The adc bench at tt met every row, with dc_codes 0.43 LSB, model_agreement 1 LSB and power
129.7 uW (117.6 uW in that CI run, an increase that was not broken down by block).

The hold droop is open. It is the input fed through vin to vout's 5.6 fF while the switch is open,
so it grows with the input's slope. The held plate moves by about 0.08% of the input's change,
which near 2.4 MHz is up to 0.8 mV (0.3 LSB) on each side over a conversion. No row reads it, because the adc bench applies DC and the
sampler bench reads the plates 5 ns after the opening edge. A dummy switch of the same drawing,
held off, from the other side's input onto each plate would cancel it differentially.

## Bootstrap switch hold feedthrough

The first drawn switch coupled 5.55 fF from vin to vout in its extraction, so the held plate
followed about 0.08% of its own input while the switch was open. The project row
sampler_hold_droop now holds the sampler bench's hold_droop_uv to 50 uV at every corner. On the
layout, netlist and sampler deck of commit 64c2490 (`signoff sim` with a copy of
signoff/flensar.toml pointing at them) the row failed with 382 uV at tt and 452 uV at fast_hot,
against 0.8 uV on the schematic.

Most of the coupling is in Msw itself. Its eight fingers put vin and vout columns side by side over
the full 4 um finger width, on local interconnect and on metal1. With the metal1 of Msw's columns
cut to a quarter of the finger at opposite ends (viasrc -25, viadrn +25), the extraction still gave
3.3 fF, and the longer local-interconnect path would have added to the on-resistance that the
slow-hot crossing is short of. That was not kept.

We cancel the coupling instead. Mdum is a copy of Msw (32 um in eight 4 um fingers, L 0.15) with its
gate on vss, drawn beside Msw in the same shared diffusion, from the new port vin_other onto vout.
Every caller connects vin_other to the other side's input (sar_front_end, the sampler and switches
benches) or to a source that mirrors the input about 0.9 V (the bootstrap_switch and boost_hold
benches). Each plate then sees the two inputs through equal capacitances, which is common mode for
a differential input.

The first placement gave 6.24 fF from vin and 5.02 fF from vin_other, which would have left about a
fifth of the droop. Min's vin columns went out through the gate channel c1, so vin had a track
there next to vout's, and vout's track grew with Mdum. Min now has vin on its outer columns, so
vin stays in c0, and vout takes the first line of c1, so that its stubs cross no other track. The
extraction then gives 5.027 fF from vin and 5.028 fF from vin_other.

Mdum lengthens the n row by 5.2 um, and every track to the trunks on the right grows with it. That
put 3.3 fF more on g and 2.4 fF more on bt, which lowers the boost. On the slow-hot crossing
(`signoff sim` of the switches bench at slow_hot) sampler_time_constant went from 0.4377 ns on the
old layout to 0.4425 ns, and Msw's resistance at 1.5 V from 51.16 to 51.59 ohm. g and bt now take
the first two trunk columns, which leaves g with 36.9 fF of wiring (41.6 fF on the old layout) and
gives 0.4353 ns.

The trunk order also moves the edge ringing on sample_n that sets the fast_hot rating excess
(Mgd gate-source), which was 81.0 mV on the old layout. The excess is from `signoff sim
signoff/flensar.toml sampler --corner fast_hot` and the crossing from the switches bench at
slow_hot, both on the extracted switch:

| Trunk columns | Rating excess at fast_hot | Crossing |
|---|---|---|
| In the net order, as before | 85.07 mV | 0.4425 ns |
| g and bt first | 87.16 mV | 0.4353 ns |
| g first, then the net order | 86.26 mV | 0.4392 ns |
| g and bt first, Min drawn as before | 86.96 mV | 0.4357 ns |
| g, bt, sample_n and bot_en first | 97.43 mV | not run |
| g and bt first, bot_en and sample_n last | 94.15 mV | not run |
| g and bt first, bot_mid between bot_en and sample_n | 87.61 mV | 0.4352 ns |

The last row moves only c3's tracks, where sample_n ran beside bot_en (8.1 fF between them, 6.7 fF
on the old layout). We kept g and bt first with Min's vin outside. The fast_hot excess stays open under
the row sampler_rating_excess_fast_hot in signoff/pending. With that layout the sampler bench on the extracted switch (`signoff
sim signoff/flensar.toml sampler` at each corner, bootstrap switch, comparator and CDAC extracted,
the rest schematic) gave:

| Corner | Worst thin device | Rating | Excess | SNDR | Hold droop |
|---|---|---|---|---|---|
| tt | 1.895 V, Mgd gate-source | 1.95 V | -55.4 mV | 86.5 dB | 1.57 uV |
| slow_cold | 1.724 V, Mgd gate-source | 1.95 V | -226.3 mV | 82.7 dB | 2.16 uV |
| fast_hot | 2.067 V, Mgd gate-source | 1.98 V | 87.2 mV | 87.7 dB | 1.05 uV |

Mdum's own terminals stay within 1.43 V. The switches bench gave sampler_time_constant of 0.258,
0.349 and 0.201 ns at tt, slow_cold and fast_hot (0.2595 ns at tt on the old layout, rerun the same
way). `signoff run signoff/bootstrap_switch.toml`
passed DRC, LVS and bootstrap_time_constant at 0.234, 0.269 and 0.215 ns, on 2,278 um2 with 322 fF
of extracted wiring, and `signoff run signoff/crossing.toml` passed at 0.4353 ns. The boost_hold
bench (by hand at fast_hot, with vin_other at 0.3 V) gave a boost of 1.694 V at the start and
0.847 V after 100 us, against 1.682 V and 0.847 V on the first cut, and the vref bench at tt
(sar_adc_core with the new port) met vref_share with 0.0021 LSB.

## Decision bench's first full-code run timed strobes at the threshold

The first run of the decision bench at the full trim codes (`signoff sim signoff/flensar.toml
decision --corner slow_cold`) gave 4.35 ns on the first + strobe of the positive code and six wrong
decisions on the negative one. The threshold bisection left sig at its first level, +input_mv, so
it found the offset source's value at which off plus 2.3 mV was the threshold, and the timed
strobes then sat at zero and at -4.6 mV about it. The deck now adds input_mv back to the bisected
value, and the same run gave 2.02 and 2.03 ns for the two full codes with no wrong decision. The
bisection also reads the latch nodes 7.8 ns after the strobe rises, not 4 ns, because a full code
near its threshold decides slowly at slow_cold.

## Benches broken where the blocks met

When the repairs were joined on main, the adc bench at fast_hot stopped twice before its figures:
the model parameters called the trim deck without the cycle count that the range-only trim bench
had added, and the model bench's one-copy decision deck was read by the two-copy decision measure,
which asks for latch nodes that the deck did not save. The trim deck now takes its cycle count from
every caller, the model's deck saves lp and ln, and measure/decision.py times it with the same
strobe timing, first strobe left out as before (tests/test_decision.py). The next adc run at
fast_hot met every row.

## Long-reset row blind to the fault it was made for

trim_common_mode was added to show that the sampling switches no longer track through a long
reset. A copy with the old reset value (tests/faults/reset_tracks.patch, flow rebuilt) gave
11.99 mV at fast_hot against 12.05 mV on the fixed controller (`signoff sim signoff/flensar.toml
adc --corner fast_hot`). After 100 us in track the switch still keeps about 0.85 V of boost, which
tracks +90% of full scale, so the plates reach the trim in the same state either way. The row
stays as a check on the start-up's common mode; the controller's reset rows (reset_values,
reset_holds_switches) are what catch the fault, and a reset long enough for the boost to run out
was not simulated.

## Controller's clock pin slew after the modes

The modes added 26 flops (76 in all), and TritonCTS built eight clock leaves, which loaded the
clock pin's driver to 0.546 ns of slew against the SDC's 0.36 ns (flow bench, `make flow` on the
branch of the modes). CTS_CLUSTER_SIZE = 20 changed nothing, since each leaf still took at most
15 sinks. Leaves of clkbuf_8 gave 0.378 ns and -0.030 ns of setup slack. Merging sibling leaves
into four gave 0.315 ns but -0.0042 ns of setup on dac_hi[8], and a larger flop (dfrtp_4) was
slower there (1.236 against 1.060 ns). flow/post_cts.tcl now merges the leaves into four, removes
the tree's dummy loads and puts the four bit-8 and bit-7 DAC flops on a small clock buffer of
their own: +0.0265 ns of setup slack and 0.344 ns of slew (flow bench on commit 85c965a).

## Controller's power from a VCD of one scope

The flow bench's first activity-based power read a VCD dumped at the controller's scope alone,
which OpenSTA matched to 47 of 1379 pins (249 uW, the rest at the default activity). A dump of
the full depth annotates every pin (1497 of 1497 on commit 85c965a, 341.7 uW), and the bench now
refuses a run with less than 99% of the pins annotated.

## Controller bench's first run of the modes

The first run of the new monitor in tests/tb_controller.sv failed every range check: its history
word was declared 44 bits wide for 39 bits of fields, so each check read the wrong bits. Icarus 13
also has no associative arrays indexed by int, so the monitor uses a fixed-size array. A case line
that waits for an edge the controller has already passed stopped the run, so a planted fault
aborted a case instead of counting failures; such a line now counts as a failure and the case
goes on.

## Two controllers in one ngspice process

The I/Q pair's first deck held two d_cosim instances of sar_ctrl_cosim. ngspice stopped with
"This VVP simulation has already run and can not be reused" and a segmentation fault, also with
two copies of the compiled file under different names: the Icarus shim loads one libvvp a
process. rtl/sar_ctrl_pair_cosim.sv holds both sar_ctrl instances in one simulation instead.

## Start-up bench lost its helper's import

When the modes were joined on main, benches/startup.py's d_cosim line called the runner's new
instance helper without importing it, and 20 of 20 runs at slow_cold stopped with a NameError
(`signoff sim benches/startup.toml`, on the pair's branch). The import was added.

## Crosstalk row on a weak reference

The pair's crosstalk row read 0 LSB at tt, so a copy with the bench's reference source at 1 kOhm
in place of 20 ohm (reference time constant 21 ns against a 16.7 ns clock) was run to see it fail
(`signoff sim signoff/flensar.toml iq --corner tt` on a copy of commit be8e8c7): I's codes
moved by up to 8 LSB when Q converted, and the worse channel's DC error was 16.1 LSB, so
iq_crosstalk and iq_dc_codes both failed. The 20 ohm source is what the specification gives.

## CI over its 75 minutes with the pair

The CI run of commit 9a479b2 was green but took 4623 s (77 minutes) and 350 CPU-minutes alone on 8
cores. The I/Q pair's bench runs two decks of two whole channels side by side (1320 and 1329 s) and
started late in the whole circuit's spec rows, and the faults (1309 s) run after those rows. The
adc bench's power-down window also added about a quarter to its conversion deck at each corner. Not
fixed yet: the pair's decks and the power-down window are the first places to cut (signoff/pending,
ci_cost). The CI run of commit e8de32d, whose figures are those of 9a479b2, took 4252 s and 311
CPU-minutes on the same machine, so the wall time of one tree moves by about 8% between runs; it is
still over the aims.

## Power-down leakage at fast_hot

Power-down took 2.80 uW at fast_hot, with trim code zero, against 0.031 uW at tt (CI run of commit
9a479b2), so the stretch aim of 1 uW at every corner is missed there: the sampling switches leak
1.16 uW and clock_gen 1.22 uW at ff and 85 C. The specification's condition, tt, is met. Not fixed
yet (signoff/pending, pd_power_every_corner_aim).

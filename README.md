# Flensar

Flensar is a 10-bit, 5 MS/s fully differential SAR ADC in SKY130 for the I and Q baseband of a
low-IF receiver. One channel is built. It samples on the top plates of a split-half binary CDAC
through bootstrapped switches, resolves one bit a clock with a triple-tail comparator that has a
feedforward path into its latch, and trims that comparator's offset with a signed 5-bit capacitor
array at every start-up. A SystemVerilog controller runs the conversion and the trim search. It
runs from 1.62 to 1.98 V and -40 to 85 C, with a 1.2 V reference (2.4 V differential full scale,
2.34 mV LSB) and a 60 MHz clock from the system.

```
 vinp --[bootstrap_switch]--+------ top_p ------+
                            |  cdac (side p)    +--[comparator + trim_array]-- outp/outn
                       [short_switch]           |          ^ strobe   ^ trim, trim_half
                            |  cdac (side n)    |          |          |
 vinn --[bootstrap_switch]--+------ top_n ------+     [clock_gen]     |
                                 ^ vref              ^ clk, sample_en, cmp_en, short_en
                                 |                   |                |
                           dac_hi/dac_lo [8:0]   sar_ctrl (SystemVerilog) -> dout[9:0], dvalid, ready
```

## Design

- The CDAC unit is a cap_mim_m3_1 of 2.5 um by 2.5 um (14.0 fF at tt, 512 units and 7.2 pF a
  side). The kit's reference model of that capacitor draws a relative sigma of 2.8% / sqrt(W L)
  an instance, which gives 1.12% a unit. The combined model that the benches load draws only
  0.47% / sqrt(W L), and we size from the larger figure. Each bit-half is one kit instance with
  mult, mf and m equal to its unit count, so it carries exactly its units' statistics.
- The sampling switch (Msw 32 um) has a time constant of at most 0.45 ns with the array at every
  corner and at the slow, hot, low-supply crossing. The short switch has at most 1.0 kOhm with
  both plates at vcm. The reference is decoupled by 30 pF, which the bench's 20 ohm source
  recharges so that vref's share of the plate difference is under 0.02 LSB 5 ns after the bit-8
  step.
- The comparator with its trim array is drawn by layout/comparator.tcl in Magic from the kit's
  device generators: a cross-coupled input quad, every other stage mirrored about one axis,
  dummies at the ends of each row and a guard ring round each row. Its drawn wiring (about 30 fF
  on each first-stage node) replaces the MIM loads that the schematic first had. Every comparator
  row runs on its extracted netlist (capacitance only).

![Comparator layout](doc/comparator_layout.png)

## Results

All figures below come from one run of `.ci/run` on a fresh clone of commit 7b3bd4f, which ran
`signoff run signoff/flensar.toml` at the tt, slow_cold and fast_hot corners and ended in SIGNOFF
OPEN. Every one of them is from the schematic (xschem leaves with estimated wire loads, on the
kit's transistors), never from an extracted layout or a model, because neither exists yet.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| residual_offset (20 samples within 2.5 mV after trim) | at least 0.95 | 1.00 | slow_cold | met |
| residual_offset_stretch (within 1.5 mV) | at least 0.95 | 1.00 | slow_cold | met, stretch |
| pretrim_offset, largest of 20 samples | printed | 7.80 mV | slow_cold | record |
| trim_range, range less pre-trim offset | at least 0 mV | 12.6 mV | slow_cold, worst of 60 samples | met |
| decision_time at 2.3 mV | at most 3 ns | 0.978 ns | slow_cold, worst corner | met |
| kickback, 2.3 mV precharge | at most 1.2 mV | 0.061 mV | fast_hot, worst corner | met |
| comparator_noise (.noise estimate) | at most 1.0 mV rms | 0.315 mV rms | fast_hot, worst corner | met |
| dc_codes_typical | at most 2 LSB | 0.43 LSB | tt | met |
| dc_codes | at most 4 LSB | 0.57 LSB | slow_cold, worst corner | met |
| power | at most 300 uW | 57.6 uW | tt | met |
| model_agreement | at most 1 LSB | none | | pending, no model yet |
| sndr, sndr_stretch | at least 54 dB, 57 dB | none | | pending, no model yet |
| controller_bench, controller_reset | 0 | none | | pending, not built yet |
| controller setup and hold slack, route | at least 0 ns, 0 | none | | pending, flow not built yet |
| comparator_area | printed | none | | pending, not drawn yet |
| wrong_decisions (project row) | 0 | 0 | every corner | met |
| trim_plate_difference at the first trim strobe (project row) | at most 0.1 LSB | 1.3e-5 LSB | slow_cold, worst corner | met |
| driver_delay, clock edge to bit-8 bottom plate (project row) | at most 2.3 ns | 1.05 ns | slow_cold, worst corner | met |

The same run found trim code steps of 1.35 to 1.40 mV at slow_cold, 2.05 to 2.11 mV at tt and
2.57 to 2.63 mV at fast_hot (the trim bench's trim_step_mv), a top-plate gain of 0.976 at tt
(adc's top_plate_gain) and the eight raw codes 51, 183, 314, 446, 577, 709, 840 and 972 at tt for
inputs from -90% to +90% of the measured full scale. The whole CI run took 1473 s of wall time on
this machine, whose signoff used its 8 cores, and 127 CPU-minutes in all.

Rows marked pending are listed with their reasons in `signoff/pending`, with every part of the
plan that is not built yet.

## Commands

```
make          # build netlists, CDAC and controller, then convert eight DC inputs at tt
make test     # build, pytest, signoff run on every configuration in signoff/, pending list
make layout   # draw the comparator in Magic (build/layout/comparator.gds)
make crossings  # shortest benches at five crossing corners, outside CI (doc/crossings.md)
make startup  # start-up over 20 mismatch samples at slow_cold, outside CI (doc/startup_mismatch.md)
```

`make` prints the trim code the controller found and the eight raw DC codes. `.ci/run` installs
what the tests use (pytest) and calls `make test` with an empty HOME.

## Stability and start-up

The ADC has no feedback amplifier and no self-biased block, so it has no loop whose stability or
start-up could be shown. The comparator, the sampling switches, the short switch and the drivers
are clocked or static, and the reference and the clock come from outside. The only start-up the
circuit has is the controller's trim after reset, which `make startup` runs over 20 mismatch
samples with the input held at +90%, 0 and -90% of full scale (doc/startup_mismatch.md).

## Tools

The project needs xschem, ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 with NumPy and
pytest, and `signoff`, the sign-off command of this machine. `signoff run signoff/flensar.toml`
judges every row of the specification at the tt, slow_cold and fast_hot corners. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, which is the state of this release.

## Interface

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, common mode 0.9 V, 50 ohm source in the benches |
| vref | in | 1.2 V reference, 20 ohm source in the benches, decoupled on chip by 30 pF |
| clk | in | 60 MHz clock from a kit standard-cell buffer |
| rst_n | in | asynchronous reset, active low; the trim runs after its release |
| dout[9:0] | out | offset binary code, valid with dvalid |
| dvalid | out | high for one cycle a conversion |
| ready | out | high once the trim is done |
| trim_code[4:0] | out | sign and magnitude of the trim code found at start-up |
| vdd, vss | supply | analog supply; the controller and its buffers have their own |

A conversion takes 12 clock cycles (200 ns). The first conversion starts 40 cycles after reset is
released, once the trim search has ended.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf schematics drawn in xschem, each with its symbol |
| spice/ | hand-written analog core, and the CDAC netlist with its generator |
| layout/ | the Magic script that draws the comparator with its trim array, and its plot |
| crossings/ | the corners at the crossings of the specification's ranges and their table |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | ngspice decks and command benches of signoff/flensar.toml |
| measure/ | measurement code used by the benches |
| tests/ | pytest tests, controller testbenches and the d_cosim smoke deck |
| signoff/ | the locked limits, the two configurations and the pending list |
| doc/ | design review table and design failures |

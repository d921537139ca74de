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
  0.47% / sqrt(W L), and we size from the larger figure. In the schematic each bit-half is one
  kit instance with mult, mf and m equal to its unit count, so it carries exactly its units'
  statistics.
- One CDAC side is drawn by layout/cdac.tcl: 16 rows of 32 units inside a ring of 100 dummy
  units, every group of two or more units placed as a point mirror about the array's centre and
  the single units in the middle, the top plate on metal4 and metal5 over the array and each
  bottom-plate line on metal2 down to a metal3 bus at the driver edge (doc/cdac_layout.md). The
  drawn side is 198.0 um by 89.5 um. LVS merges its 512 units into the schematic's bit-halves,
  and every bench simulates the extracted array, one instance a unit.
- The bootstrap switch is drawn by layout/bootstrap_switch.tcl with Msw and Min side by side, the
  boost capacitors stacked over the logic and PMOS rows and vout taken out of Msw through the
  gate channel, away from vin. The cascode above its gate pull-down (Mgp) is a thick-oxide
  g5v0d10v5 device, so that every 1.8 V device stays within the kit's 1.95 V in every transient
  at tt and slow_cold. Its time constant with the array is at most 0.45 ns at every corner and at
  the slow, hot, low-supply crossing. The controller holds the switches open while rst_n is low,
  so their boost capacitors recharge however long the reset lasts.
- The short switch has at most 1.0 kOhm with both plates at vcm. The reference is decoupled by
  21 pF, which the bench's 20 ohm source recharges so that vref's share of the plate difference
  is under 0.02 LSB 5 ns after the bit-8 step; a larger decap recovers more slowly through that
  source.
- The comparator with its trim array is drawn by layout/comparator.tcl in Magic from the kit's
  device generators: a cross-coupled input quad, every other stage mirrored about one axis,
  dummies at the ends of each row and a guard ring round each row. Its drawn wiring (29.9 fF on xp
  and 29.1 fF on xn, extracted by `signoff run signoff/comparator.toml` on commit 47b673f)
  replaces the MIM loads that the schematic first had.
- The controller has three modes beside the start-up trim. trim_req runs the trim search again at
  the end of the conversion in progress, so the radio can re-trim between bursts as the die warms
  or the supply moves, without a reset. trim_load sets the trim code from trim_in[4:0] without a
  search, and trim_code reads back the code in use. pd powers the channel down at the end of the
  conversion in progress: the switches hold, the strobes stop and the DAC is parked, and a fresh
  conversion starts on its release with the code kept. Every mode input passes a two-flop
  synchroniser, and the controller changes mode only where a conversion or a search ends.
- Each analog block has its own supply pin (vdd_sw, vdd_cmp, vdd_clk, vdd_dac), all at one
  level, so that the adc bench measures each block's power from its own source.
- The I/Q pair (spice/sar_adc_iq.spice) is two whole channels on one clock, one reset and one
  reference pin, each with its own sar_ctrl, so both sample on the same clock edge. ngspice runs
  one Icarus simulation a process, so in the benches both controllers run in one d_cosim shell
  (rtl/sar_ctrl_pair_cosim.sv).
- The comparator, the CDAC and the bootstrap switches run from their extracted netlists
  (capacitance only) under every row; the short switch, the drivers, clock_gen and vref_decap
  are still schematics.

![Comparator layout](doc/comparator_layout.png)
![CDAC layout, one side](doc/cdac_layout.png)
![Bootstrap switch layout](doc/bootstrap_switch_layout.png)

## Results

All figures below come from one run of `.ci/run` on a fresh clone of commit e8de32d in a
temporary folder with an empty HOME (the CI run). It ran `signoff run` on signoff/comparator.toml,
signoff/cdac.toml, signoff/bootstrap_switch.toml and signoff/crossing.toml (each SIGNOFF PASS) and
on signoff/flensar.toml at the tt, slow_cold and fast_hot corners (SIGNOFF OPEN: its one missed
row, sampler_rating_excess_fast_hot, is on the pending list). With no locked limits beside the
clone, signoff's lock check had nothing to compare there (N/A). The comparator, the CDAC and the
bootstrap switches are simulated from their extracted layouts (capacitance only) in every bench,
and the short switch, the drivers, clock_gen and vref_decap from their schematics. SNDR comes from
the real-number model, whose parameters the model bench takes from transistor runs at the same
corner in the same run. signoff's own status words read "on the schematic" whenever a run holds
any schematic, so the Netlist column names the netlists of each bench. The table is generated by
doc/datasheet_table.py from signoff's spec tables of that run.

<!-- ROWS: generated by doc/datasheet_table.py, do not edit -->

From the CI run of commit e8de32d. Min, typical and max are taken over the corners (and mismatch samples) at which each row runs; typical is tt where the row runs there. Rows from the drawn blocks' own configurations (signoff/comparator.toml, signoff/cdac.toml and signoff/bootstrap_switch.toml) follow those of the whole ADC.

| Row | Limit | Min | Typical | Max | Unit | Netlist | Status |
|---|---|---|---|---|---|---|---|
| residual_offset | at least 0.95 | 1 |  | 1 |  | comparator extracted, clock_gen schematic | met on the schematic |
| residual_offset_stretch | at least 0.95 | 1 |  | 1 |  | comparator extracted, clock_gen schematic | met on the schematic (stretch) |
| pretrim_offset | no limit | 0.1001 |  | 11.54 | mV | comparator extracted, clock_gen schematic | measured on the schematic (stretch) |
| trim_range | at least 0 | 7.26 |  | 36.1 | mV | comparator extracted, clock_gen schematic | met on the schematic |
| decision_time | at most 3 | 1.083 | 1.39 | 2.085 | ns | comparator extracted | met on the schematic |
| kickback | at most 1.2 | 0.01077 | 0.022 | 0.03256 | mV | comparator extracted | met on the schematic |
| comparator_noise | at most 1 | 0.1559 | 0.2243 | 0.2812 | mV rms | comparator extracted | met on the schematic |
| dc_codes_typical | at most 2 | 0.7143 | 0.7143 | 0.7143 | LSB | comparator, CDAC and bootstrap switch extracted, rest schematic | met on the schematic |
| dc_codes | at most 4 | 0.7143 | 0.7143 | 0.7143 | LSB | comparator, CDAC and bootstrap switch extracted, rest schematic | met on the schematic |
| power | at most 300 | 141.1 | 141.1 | 141.1 | uW | comparator, CDAC and bootstrap switch extracted, rest schematic | met on the schematic |
| model_agreement | at most 1 | 0 | 1 | 1 | LSB | comparator, CDAC and bootstrap switch extracted, rest schematic | met on the schematic |
| sndr | at least 54 | 59.04 | 59.6 | 60.15 | dB | model, from comparator, CDAC and bootstrap switch extracted and rest schematic | met on the schematic |
| sndr_stretch | at least 57 | 59.04 | 59.6 | 60.15 | dB | model, from comparator, CDAC and bootstrap switch extracted and rest schematic | met on the schematic (stretch) |
| controller_bench | at most 0 | 0 | 0 | 0 |  | RTL and model in Icarus | met |
| controller_reset | at most 0 | 0 | 0 | 0 |  | RTL in Icarus | met |
| controller_setup_slack | at least 0 | 0.0265 | 0.0265 | 0.0265 | ns | routed controller | met |
| controller_hold_slack | at least 0 | 0.1585 | 0.1585 | 0.1585 | ns | routed controller | met |
| controller_route | at most 0 | 0 | 0 | 0 |  | routed controller | met |
| comparator_area | no limit | 3797 |  | 3797 | um2 | layout | measured (stretch) |
| wrong_decisions | at most 0 | 0 | 0 | 0 |  | comparator extracted | met on the schematic |
| trim_plate_difference | at most 0.1 | 4.133e-08 | 4.133e-08 | 0.006911 | LSB | comparator, CDAC and bootstrap switch extracted, rest schematic | met on the schematic |
| trim_common_mode | at most 20 | 4.367 | 7.608 | 12.05 | mV | comparator, CDAC and bootstrap switch extracted, rest schematic | met on the schematic |
| top_plate_excursion | at most 0.3 | -0.1985 | -0.1826 | -0.144 | V | comparator, CDAC and bootstrap switch extracted, rest schematic | met on the schematic |
| driver_delay | at most 2.3 | 1.868 | 1.941 | 2.247 | ns | comparator, CDAC and bootstrap switch extracted, rest schematic | met on the schematic |
| vref_share | at most 0.02 | 0.001127 | 0.002055 | 0.00682 | LSB | CDAC extracted, drivers and vref_decap schematic | met on the schematic |
| decision_latch_check | at most 10 | 0.000326 | 0.00184 | 0.00184 | ps | comparator extracted | met on the schematic |
| first_strobe_shift | at most 0.2 | 0.01952 | 0.0293 | 0.0293 | mV | comparator extracted, clock_gen schematic | met on the schematic |
| sampler_time_constant | at most 0.45 | 0.1928 | 0.2302 | 0.311 | ns | bootstrap switch and CDAC extracted, short switch and clock_gen schematic | met on the schematic |
| short_resistance | at most 1 | 0.1689 | 0.2691 | 0.798 | kOhm | bootstrap switch and CDAC extracted, short switch and clock_gen schematic | met on the schematic |
| sampler_sndr | at least 70 | 82.77 | 86.37 | 87.16 | dB | bootstrap switch, CDAC and comparator extracted, rest schematic | met on the schematic |
| sampler_rating_excess | at most 0 | -226.3 | -55.37 | -55.37 | mV | bootstrap switch, CDAC and comparator extracted, rest schematic | met on the schematic |
| sampler_rating_excess_fast_hot | at most 0 | 87.15 |  | 87.15 | mV | bootstrap switch, CDAC and comparator extracted, rest schematic | missed on the schematic |
| sampler_hold_droop | at most 50 | 1.052 | 1.519 | 2.006 | uV | bootstrap switch, CDAC and comparator extracted, rest schematic | met on the schematic |
| trim_residual_bound | at least 0 | 0.1781 |  | 0.6292 | mV | comparator extracted, clock_gen schematic | met on the schematic |
| reset_values | at most 0 | 0 | 0 | 0 |  | RTL in Icarus | met |
| reset_holds_switches | at most 0 | 0 | 0 | 0 |  | RTL in Icarus | met |
| pd_power | at most 1 | 0.03108 | 0.03108 | 0.03108 | uW | comparator, CDAC and bootstrap switch extracted, rest schematic | met on the schematic |
| pd_power_every_corner | at most 1 | 0.007676 | 0.03108 | 2.8 | uW | comparator, CDAC and bootstrap switch extracted, rest schematic | missed on the schematic (stretch) |
| iq_dc_codes | at most 2 | 0.7143 | 0.7143 | 0.7143 | LSB | comparator, CDAC and bootstrap switch extracted, rest schematic, both channels | met on the schematic |
| iq_crosstalk | at most 1 | 0 | 0 | 0 | LSB | comparator, CDAC and bootstrap switch extracted, rest schematic, both channels | met on the schematic |
| iq_sampling_skew | no limit | 0.4184 | 0.4184 | 0.4184 | ps | comparator, CDAC and bootstrap switch extracted, rest schematic, both channels | measured on the schematic (stretch) |
| decision_time | at most 3 | 1.086 | 1.399 | 2.096 | ns | comparator extracted | met |
| cdac_weight_error | at most 0.25 | 0.04011 | 0.04729 | 0.05612 | LSB | CDAC extracted | met |
| bootstrap_time_constant | at most 0.45 | 0.2065 | 0.2089 | 0.2403 | ns | bootstrap switch extracted | met |

<!-- END ROWS -->

The model bench gave an SNDR (model) of 59.60 dB at tt, 60.15 dB at slow_cold and 59.04 dB at
fast_hot. The adc bench found the eight raw codes 51, 183, 314, 446, 578, 709, 841 and 972 at tt,
and the model gave the same codes but 52 for the first. The analog power at tt is 141.1 uW: 16.8 uW
for the sampling and short switches, 37.7 uW for the comparator, 9.9 uW for clock_gen, 17.0 uW for
the DAC's gate buffers and 59.6 uW from the reference, each from its own source. In power-down the
analog blocks take 0.031 uW at tt, 0.0077 uW at slow_cold and 2.80 uW at fast_hot with trim code
zero (the stretch aim of 1 uW at every corner is missed there). The routed controller has 399 cells
on 7,292 um2, +0.0265 ns of setup and +0.1585 ns of hold slack, and takes 341.7 uW at tt from the
switching activity of 400 conversions on its routed netlist, 2.4 times the analog blocks. The I/Q
pair at tt converted the eight inputs on both channels with 0.71 LSB of DC error each, I's codes
did not move with Q converting (0 LSB) and the two channels held 0.42 ps apart. The faults check
caught all eight faults: feedforward_swapped, latch_held, cdac_short_unit, trim_wrong_polarity,
reset_tracks and trim_request_mid_conversion in the whole circuit's configuration, trim_wrong_node
in the comparator's and cdac_unit_wrong_line in the CDAC's. pytest passed 462 tests.

The CI run took 4252 s of wall time on this machine's 8 cores, alone on the machine, and 311
CPU-minutes in all (user and system time of .ci/run and everything it started, from /usr/bin/time),
within the 75 minutes allowed but over the aims of 30 minutes and 150 CPU-minutes (signoff/pending,
ci_cost). The whole circuit's spec rows took 3033 s and its faults 1032 s after them. The I/Q
pair's two decks ran 1411 and 1523 s side by side, and the adc bench's conversion deck, with its
power-down window, 915 to 1017 s at each corner (each from its deck file's time to its output
file's).

Seven records are kept outside CI, each with its failures:

- Crossings (`make crossings`, doc/crossings.md, commit 0258a9f, the drawn front end): every row
  met at the five crossing corners, the sampling switch's time constant 0.422 ns at the slow, hot,
  low-supply crossing.
- Start-up over mismatch (`make startup`, doc/startup_mismatch.md, commit 0258a9f): 20 of 20
  slow_cold samples find the same trim code at +90%, 0 and -90% of full scale, residuals within
  0.66 mV.
- Weights drawn at the reference model's 1.12% a unit (`make sndr-weight-draw`,
  doc/sndr_mismatch.md, commit 8e81fe1, every other parameter from the fast_hot model bench of
  the CI run of commit 1c0d666): 20 of 20 seeds at 57 dB or more, from 58.46 to 59.91 dB, with the INL and DNL of the
  lowest seed in doc/plots/inl_dnl_weight_draw.png.
- SNDR over mismatch (`make sndr-mismatch`, doc/sndr_mismatch.md, commit 8790df9): 20 of 20 samples
  from 60.07 to 60.35 dB. It ran on the schematic CDAC and bootstrap switch and was not run again
  on the drawn ones.
- The top-plate check (`make top-plate`, doc/top_plate_check.md, commit 52d56c5) also predates
  the drawn front end and was not run again.
- Offset drift after trim (`make offset-drift`, doc/offset_drift.md, runs on commit 3540349, tt,
  comparator extracted): with the code found at 1.8 V and 27 C held, the threshold of 20 samples
  moved by at most 1.36 mV at -40 C or 85 C and 1.8 V, the largest residual 2.09 mV; 3 of 20
  went beyond 1.5 mV. The supply was not moved.
- I/Q image rejection (`make iq-pair`, doc/iq_pair.md, runs on commit e87e292): 20 pairs of tt
  mismatch samples in the pair model at 2.4 MHz, 79.0 dB at worst and 92.7 dB at the median.

Rows and items that are not met are listed with their reasons in `signoff/pending`, each with
its recorded attempts in doc/failures.md where it has them: sampler_rating_excess_fast_hot
(87.2 mV over the 1.98 V supply at fast_hot), trim_bench_cost (a trim run over 30 s at
slow_cold), ci_cost (the CI run over its aims of 30 minutes and 150 CPU-minutes) and
pd_power_every_corner_aim (2.80 uW at fast_hot with trim code zero against a stretch aim of 1 uW,
a first figure).

## Commands

```
make          # build netlists, CDAC and controller, then convert eight DC inputs at tt
make test     # build, pytest, signoff run on every configuration in signoff/, pending list
make layout   # draw the comparator, the CDAC side and the bootstrap switch in Magic (build/layout)
make layout-plot  # their PNG plots in doc/ (needs KLayout's Python module)
make flow     # place and route the controller on sky130hd (build/flow), part of every build
make crossings  # shortest benches at five crossing corners, outside CI (doc/crossings.md)
make startup  # start-up over 20 mismatch samples at slow_cold, outside CI (doc/startup_mismatch.md)
make model    # compile the model and its testbenches in Icarus (build/model)
make top-plate      # model against 10 fF and 50 fF more on top_p at tt, outside CI (doc/top_plate_check.md)
make sndr-mismatch  # model bench on 20 mismatch samples at fast_hot, outside CI (doc/sndr_mismatch.md)
make sndr-weight-draw  # the model with CDAC weights drawn at 1.12% a unit, 20 seeds, outside CI (doc/sndr_mismatch.md)
make datasheet-plots  # the datasheet's PNG plots in doc/plots from a sign-off and make sndr-mismatch
make offset-drift  # threshold drift after a 27 C trim at -40 C and 85 C, 20 samples at tt, outside CI (doc/offset_drift.md)
make iq-pair  # image rejection of 20 pairs of mismatch samples in the pair model, outside CI (doc/iq_pair.md)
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

The project needs xschem, ngspice 45 with d_cosim, Icarus Verilog 13, Magic 8.3 with the kit's
sky130A technology, OpenROAD-flow-scripts with OpenROAD and Yosys for the sky130hd flow, Python 3
with NumPy and pytest (and matplotlib for the datasheet plots, outside CI), and `signoff`, the
sign-off command of this machine, which runs its own DRC, LVS and extraction.
`signoff run signoff/flensar.toml` judges every row of the specification and the project's own
rows at the tt, slow_cold and fast_hot corners. signoff/comparator.toml, signoff/cdac.toml and
signoff/bootstrap_switch.toml each judge one drawn block (DRC, LVS, extraction and one row on the
block alone), and signoff/crossing.toml holds the sampling switch at the slow, hot, low-supply
crossing. `make test` runs the whole circuit's configuration beside the other four, which share
two cores one after another. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list (signoff/pending), which also holds the
project's own open items.

## Interface

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, common mode 0.9 V, 50 ohm source in the benches |
| vref | in | 1.2 V reference, 20 ohm source in the benches, decoupled on chip by 21 pF |
| clk | in | 60 MHz clock from a kit standard-cell buffer |
| rst_n | in | asynchronous reset, active low; the sampling switches hold while it is low, and the trim runs after its release |
| pd | in | power-down request, a level, taken at the end of the conversion or search in progress |
| trim_req | in | re-trim request, on its rising edge; the search runs at the end of the conversion in progress |
| trim_load, trim_in[4:0] | in | trim override: trim_in becomes the trim code at the start of the next conversion |
| dout[9:0] | out | offset binary code, valid with dvalid |
| dvalid | out | high for one cycle a conversion |
| ready | out | high while conversions run; low in reset, in a trim search and in power-down |
| trim_code[4:0] | out | sign and magnitude of the trim code in use, searched or loaded |
| vdd_sw, vdd_cmp, vdd_clk, vdd_dac, vss | supply | analog supplies, one a block at one level, and ground; the controller and its buffers have their own |

A conversion takes 12 clock cycles (200 ns). The release of rst_n passes a two-flop synchroniser,
so the trim code is final at the 37th clock edge after the release and the first conversion starts
at the 42nd. Each mode input passes its own two-flop synchroniser. The datasheet (doc/datasheet.md)
gives the pins, the timing of each mode, the conditions and every row.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf schematics drawn in xschem, each with its symbol |
| spice/ | hand-written analog core and I/Q pair, and the CDAC netlist with its generator |
| layout/ | the Magic scripts that draw the comparator with its trim array, one CDAC side and the bootstrap switch, and their plot |
| crossings/ | the corners at the crossings of the specification's ranges and their table |
| rtl/ | the controller, its d_cosim wrapper and the pair's wrapper of two controllers |
| model/ | the real-number model of the channel, its tone testbench and the I/Q pair's testbench |
| flow/ | the controller's place-and-route settings, constraints and flow script |
| benches/ | ngspice decks and command benches of signoff/flensar.toml |
| measure/ | measurement code used by the benches |
| tests/ | pytest tests, controller testbenches and the d_cosim smoke deck |
| signoff/ | the locked limits, the configurations (whole circuit, the three drawn blocks, the slow-hot crossing) and the pending list |
| doc/ | design review table and design failures |

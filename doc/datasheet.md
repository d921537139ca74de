# Flensar datasheet

Flensar is a 10-bit, 5 MS/s fully differential SAR ADC in SKY130 for the I and Q baseband of a
low-IF receiver. Each channel samples on the top plates of a split-half
binary CDAC through bootstrapped NMOS switches, resolves one bit a clock with a triple-tail
comparator that has a feedforward path into its latch, and trims that comparator's offset with a
signed 5-bit capacitor array at every start-up. A synthesisable SystemVerilog controller runs the
conversion and the trim search, re-trims on request, loads and reads back the trim code, and
powers the channel down between bursts. A real-number SystemVerilog model of the whole channel is
delivered for the chip's simulations. Two channels form the I/Q pair on one clock and one
reference pin.

## Block diagram

```
 vinp --[bootstrap_switch]--+------ top_p ------+
                            |  cdac (side p)    +--[comparator + trim_array]-- outp/outn --> cmp
                       [short_switch]           |          ^ strobe   ^ trim_sign, trim_mag, trim_half
                            |  cdac (side n)    |          |          |
 vinn --[bootstrap_switch]--+------ top_n ------+     [clock_gen]     |
                                 ^ vref, vref_decap  ^ clk, sample_en, cmp_en, short_en
                                 |                   |                |
                   cdac_driver <- dac_hi/dac_lo [8:0]  sar_ctrl -> dout[9:0], dvalid, ready, trim_code[4:0]
```

| Block | Content |
|---|---|
| bootstrap_switch | 36 um NMOS sampling switch with a 1.2 pF boost capacitor (two 17 um MIM), a thick-oxide cascode (Mgp) above the gate pull-down, one a side; drawn in Magic |
| cdac | 512 cap_mim_m3_1 units of 2.5 um by 2.5 um a side (7.2 pF), split-half bits 8 to 1, one LSB unit and one dummy, placed common-centroid inside a ring of 100 dummy units; drawn in Magic |
| cdac_driver | one inverter a bottom-plate line between vref and vss, scaled with the bit |
| short_switch | transmission gate that joins the top plates for the trim (at most 1.0 kOhm) |
| comparator | input preamplifier, second gain stage and regenerative latch with feedforward, SR latch, signed 5-bit trim array; drawn in Magic |
| clock_gen | strobe and switch phases from clk, sample_en, cmp_en and short_en |
| vref_decap | 21 pF of NMOS capacitance on vref |
| sar_ctrl | conversion, trim, re-trim, trim-load and power-down controller, every asynchronous input through a two-flop synchroniser, routed on sky130hd |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | differential input, common mode 0.9 V, 2.4 V peak-to-peak differential full scale (times the top-plate gain, about 0.986) |
| vref | analog in | 1.2 V reference, decoupled on chip by 21 pF; characterised with a 20 ohm source |
| clk | in | 60 MHz clock, 12 cycles a conversion |
| rst_n | in | asynchronous reset, active low; the sampling switches are held open while it is low; its release passes a two-flop synchroniser and starts the trim |
| pd | in | power-down request, a level, through a two-flop synchroniser; taken at the end of the conversion or trim search in progress; powered down, the sampling switches are held open, the strobes, the top-plate short and every DAC line are off, dvalid and ready are low and the trim code is kept |
| trim_req | in | re-trim request, taken on its rising edge through a two-flop synchroniser; the trim search runs at the end of the conversion in progress |
| trim_load | in | trim override, taken on its rising edge through a two-flop synchroniser; trim_in becomes the trim code at the start of the next conversion |
| trim_in[4:0] | in | code that trim_load sets, sign and magnitude packed as trim_code; through a two-flop synchroniser, steady from one clock period before trim_load rises until trim_load falls |
| dout[9:0] | out | offset binary code, valid while dvalid is high |
| dvalid | out | high for one cycle a conversion |
| ready | out | high while conversions run; low in reset, during every trim search and while powered down |
| trim_code[4:0] | out | sign and magnitude of the trim code in use, found by a search or loaded |
| vdd_sw, vdd_cmp, vdd_clk, vdd_dac | supply | analog supplies at one level (1.62 to 1.98 V), one pin a block so that each can be decoupled and measured apart: sampling and short switches, comparator, clock_gen, and the gate buffers of the DAC drivers |
| vss | supply | analog ground; the controller has its own digital supply |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Analog supply vdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference vref | | 1.2 | | V |
| Clock | | 60 | | MHz |
| Sample rate | | 5 | | MS/s |
| Input common mode | | 0.9 | | V |

The kit documents its 1.8 V devices from 0 to 1.95 V. At 1.98 V, the top of the supply range, the
supply itself is above that figure, so the bootstrap switch's 1.8 V devices are held to the
supply there and to 1.95 V elsewhere (rows sampler_rating_excess and
sampler_rating_excess_fast_hot).

## Timing

A conversion takes 12 clock cycles (200 ns): two cycles of sampling with sample_en high, then
ten decisions, one a cycle, with dout and dvalid at the end. After the release of rst_n the
controller spends 40 cycles on the trim. It samples, shorts the top plates for the rest of the
trim, and searches the sign and four magnitude bits, each from a majority of five strobes. Cycle
n after the release starts at clock edge n + 2 because of the synchroniser, so the trim code is
final at edge 37 and the first conversion starts at edge 42, with ready high from then on. rst_n
may be asserted at any time, and the trim then runs again. While rst_n is low, sample_en is low,
so the sampling switches hold and their boost capacitors recharge however long the reset lasts,
and the first two cycles after the release are a fresh track. The clock may stop during reset.

### Modes

pd, trim_req, trim_load and trim_in each pass a two-flop synchroniser, cleared while rst_n is
low, so no mode input acts during reset. E below is the first rising clock edge that samples an
input at its new level, and the controller takes the input at edge E + 2. The controller changes
mode only at a boundary: the edge that ends a conversion (where dvalid rises), the edge that ends
a trim search (where ready would rise), or any edge while powered down. So neither a conversion
nor a search is ever cut short, no dout comes from a partial trim code, and the trim code never
changes inside a conversion.

| Input | Taken at | Acts at | Then |
|---|---|---|---|
| trim_req rises | edge E + 2 | the first conversion end after E + 2 (edge E + 3 to E + 14), or the release of pd | a trim search as at start-up, from code zero, with ready low: sample_en high for 2 cycles, the code final 35 edges after the search starts, conversions again 40 edges after it, the first dvalid 12 edges later |
| trim_load rises | edge E + 2, with trim_in as sampled at E | the first edge after E + 2 at which a conversion starts: after a conversion, after a search or on the release of pd | trim_code reads the loaded code, trim_half low |
| pd high | from edge E + 2, a level | the first boundary at or after E + 2 | the conversion in progress ends with its dvalid at that edge; sample_en, cmp_en, short_en, dac_hi, dac_lo, dvalid and ready stay low |
| pd low | edge E + 2 | edge E + 2 | a fresh conversion with the trim code kept (sample_en and ready rise, dvalid at E + 14), or the pending search |

- trim_req and trim_load act on their rising edges: hold each high for two clock periods or
  more and low for two or more between rises. A level held high asks once.
- A request taken during a search, or at the edge where one starts, is served by that search and
  dropped. So is trim_req rising with the release of rst_n or held high through reset: the
  start-up trim serves it.
- A request taken while powered down waits, and its search runs on the release of pd before any
  conversion. With pd and a request together, the controller powers down first and searches once
  pd is released.
- A load waits for the next conversion's start. A load taken during a search (the start-up one
  included, so also trim_load held high through the release of rst_n) replaces the search's
  result before the first conversion after it; a load taken while powered down acts on the
  release. A later load before then replaces the earlier one. trim_in must be steady from one
  clock period before trim_load rises until trim_load falls.
- pd is read at boundaries only, so a pd pulse that ends between two boundaries does nothing. pd
  held high through the release of rst_n lets the start-up trim run and powers down at its end.
- rst_n clears every mode: the trim code returns to zero and a loaded code is lost.

## Characterisation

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

In that run signoff/comparator.toml, signoff/cdac.toml, signoff/bootstrap_switch.toml and
signoff/crossing.toml each ended SIGNOFF PASS, and signoff/flensar.toml ended SIGNOFF OPEN, because
its one missed row (sampler_rating_excess_fast_hot) is on the pending list; the stretch row
pd_power_every_corner, which gates nothing, missed its 1 uW aim at fast_hot. The faults check caught
feedforward_swapped, latch_held, cdac_short_unit, trim_wrong_polarity, reset_tracks and
trim_request_mid_conversion in the whole
circuit's configuration, trim_wrong_node in the comparator's and cdac_unit_wrong_line in the
CDAC's. The items still open are in signoff/pending.

## Power

The analog power below is the adc bench's at tt in the CI run of commit e8de32d: each block's
supply pin and the reference pin fed from its own source, averaged over whole conversions with
their reference recharge (comparator, CDAC and bootstrap switches extracted, the rest
schematic). The controller's power is the flow bench's in the same run: OpenSTA's report_power
on the routed controller at the typical library (tt, 1.8 V, 25 C) and 60 MHz, with the switching
activity of a converting run of the controller bench (a start-up trim and 400 conversions of
random inputs) simulated on the routed netlist, every pin annotated from its VCD. The gate-level
run has no delays, so glitch power is not counted.

| Block | Supply | Power at tt (uW) | Share of the analog power |
|---|---|---|---|
| Sampling and short switches | vdd_sw | 16.8 | 11.9% |
| Comparator with trim array | vdd_cmp | 37.7 | 26.7% |
| clock_gen | vdd_clk | 9.9 | 7.0% |
| Gate buffers of the DAC drivers | vdd_dac | 17.0 | 12.1% |
| Reference: drivers and decoupling, through 20 ohm | vref | 59.6 | 42.2% |
| Analog blocks | | 141.1 | 100% |
| sar_ctrl, from its activity | digital supply | 341.7 | |
| Channel | | 482.8 | |

The controller takes 2.4 times the analog blocks' power. Most of it is the flops'
internal power at 60 MHz; the power row of the specification holds the analog blocks alone.

### Power-down

With pd high the controller ends the conversion in progress and parks: the sampling switches
hold, the strobes and the top-plate short are off and every DAC line is low, while the clock keeps
running. The adc bench raises pd after its eighth conversion and averages every block's supply
and reference power over 60 clock periods (1 us) from the transient, starting six periods after
the controller parks. The clock_gen's first stages gate the clock, so the remainder is leakage and
the charge that the running clock couples into those gates.

| Corner | Power-down power (uW) |
|---|---|
| tt | 0.031 |
| slow_cold | 0.0077 |
| fast_hot | 2.80 (trim code zero) |

At tt clock_gen takes 20.1 nW, about two thirds, of it. Power-down is held to 1 uW at tt (row
pd_power). Row pd_power_every_corner prints it at every corner against a stretch aim of 1 uW,
which fast_hot misses: there the sampling switches (1.16 uW) and clock_gen (1.22 uW) leak most.
The bench's part holds the code that its own trim found, which at fast_hot is zero (the adc
bench's trim_code in that run). The trim array's select gates run from vdd_cmp and their leakage
depends on the code held, so a part whose offset needs a non-zero trim code leaks more on
vdd_cmp in power-down than the table shows.

## Offset drift and re-trim

The trim code found at start-up is kept until the next reset, request or load, while the die's
temperature moves. `make offset-drift` (doc/offset_drift.md, runs on commit 3540349, comparator
extracted, clock_gen schematic) trimmed 20 mismatch samples at tt, 1.8 V and 27 C with the
controller's search, held the code, and found the threshold again at -40 C and 85 C with the
supply unchanged, in the same ngspice process, so on the same draw. The largest drift of the
trimmed threshold was 1.36 mV (27 C to -40 C), at most 20.3 uV a degree, and the largest
residual with the code held was 2.09 mV, within the 2.5 mV of the residual row; 3 of the 20
samples went beyond the 1.5 mV stretch figure.

The radio should therefore re-trim (a pulse on trim_req between bursts, 40 clock cycles with
ready low) whenever the die has moved by more than 70 C from the temperature of the last trim to
hold the 2.5 mV budget, and by more than 20 C to hold 1.5 mV. These windows take the fastest of
the 20 samples' drifts against the largest residual that the trim leaves; they are not a bound on
the population.

The windows hold only at the supply of the last trim (1.8 V in the record). The shift that a
held trim code makes depends on the supply, so a change of supply moves the trimmed threshold
even at a steady temperature. The radio should therefore re-trim after the supply has moved as
well as after the temperature has, for example after a change of the regulator's setting. The
record did not move the supply, so it gives no window for it.

## I/Q pair

Two channels form the pair (spice/sar_adc_iq.spice): each has its own front end, CDAC, drivers,
decoupling and sar_ctrl, and the two share clk, rst_n and the vref pin, so both sample on the same
clock edge. A radio connects I to one channel and Q to the other and drives trim_req, trim_load
and pd of both together.

| Figure | Value | Source |
|---|---|---|
| DC error, worse channel (endpoint fit, eight inputs) | 0.71 LSB | iq bench, tt |
| Crosstalk, change of I's codes with Q converting | 0 LSB | iq bench, tt |
| Sampling skew between the channels | 0.42 ps | iq bench, tt |
| Image rejection at 2.4 MHz, worst of 20 pairs | 79.0 dB | pair model, make iq-pair |
| Image rejection at 2.4 MHz, median of 20 pairs | 92.7 dB | pair model, make iq-pair |

The transistor figures are the iq bench's at tt in the CI run of commit e8de32d (comparator,
CDAC and bootstrap switches extracted, the rest schematic, no mismatch): both channels convert
the adc bench's eight DC inputs, Q in the reverse order, after the start-up trim, and a second run
holds Q's inputs at mid-scale while I converts the same inputs. The crosstalk is the largest
change of I's codes between the two runs; the skew is between the 50% falls of the two channels'
sample nodes.

The image rejection comes from the pair's model (model/flensar_iq_bench.sv) on quadrature tones
at 2.4 MHz, -1 dBFS, with each channel's offset, trim step and top-plate gain from its own
mismatch sample's trim and gain runs at tt and the rest of the model bench's nominal set
(doc/iq_pair.md, `make iq-pair`, runs on commit e87e292): 79.0 dB at worst and 92.7 dB at the
median over 20 pairs, with the model's noise on. Both channels have the nominal sampler there, so
no sampling skew enters it; a skew of 1 ps alone would leave the image 102 dB down at 2.4 MHz,
and about 15 ps would be needed to reach 79 dB. In CI, a test runs the pair model with a known gain and phase error and finds the
analytic image rejection, 10 log10(4 / (e^2 + p^2)), within 0.5 dB.

## Figures of merit and area

The figures of merit take the model's SNDR at tt (59.60 dB, 9.61 effective bits), the analog
power at tt (141.1 uW, comparator, CDAC and bootstrap switches extracted and the rest schematic,
reference charge included) and the controller's power from its activity (341.7 uW), all from the
CI run of commit e8de32d, at 5 MS/s.

| Figure of merit | Analog blocks | With the controller |
|---|---|---|
| Walden, P / (2^ENOB fs) | 36.1 fJ per step | 123.7 fJ per step |
| Schreier, SNDR + 10 log10(fs / 2P) | 162.1 dB | 156.7 dB |

The comparator, the CDAC side and the bootstrap switch are drawn, and their areas are the bounding
boxes that signoff reports. The controller's is its routed core. The vref decoupling is taken from
its gate area, and the drivers, short switch and clock_gen from their device areas, each with 30%
for wiring and spacing. The channel carries another 20% for the routing between blocks, which is
not drawn yet.

| Block | Area (um2) | Source |
|---|---|---|
| CDAC, two sides | 35,428 | drawn, 17,714 a side (198.0 um by 89.5 um) |
| bootstrap_switch, two | 4,555 | drawn, 2,278 each |
| comparator with trim array | 3,797 | drawn (60.6 um by 62.7 um) |
| vref_decap | 3,330 | 2,560 um2 of gate, plus 30% |
| cdac_driver, 34 | 800 | device area plus 30% |
| short_switch and clock_gen | 200 | device area plus 30% |
| sar_ctrl | 7,292 | routed core area, flow bench (core_area_um2) |
| Sum | 55,402 | |
| Channel, with 20% for routing between blocks | about 66,500 (0.066 mm2) | estimate |

Every drawn area above is from the CI run of commit e8de32d.

## Plots

The first four plots are made by doc/plot_datasheet.py (`make datasheet-plots`) from the model
bench's fast_hot run in the CI run of commit fb974ff and from the `make sndr-mismatch` run of commit
8790df9, both of the previous release, on the schematic CDAC and bootstrap switch; they were not
made again for this one. The plot of drawn weights comes from `make sndr-weight-draw` on the CI run
of commit 1c0d666, and the layout plots are layout/plot_layout.py's (`make layout-plot`).

![Output spectrum of the model at 2.4 MHz, -1 dBFS, fast_hot](plots/spectrum.png)

The spectrum is the model's 1024 codes of a coherent 2.3975 MHz tone at -1 dBFS of the measured
full scale, with the block parameters of fast_hot.

![INL and DNL from a model ramp](plots/inl_dnl.png)

INL and DNL come from a ramp of 32 steps an LSB through the model, noise off, with the block
parameters of the mismatch sample of lowest SNDR, endpoint fit. The ramp step resolves
the edges to 1/32 LSB, which is most of what the plot shows. The benches load the kit's combined
model, whose capacitor mismatch is 0.47% / sqrt(W L) a unit, so each weight is within a few
hundredths of an LSB of its nominal value.

The next two plots hold the 20 samples of the SNDR-over-mismatch run (doc/sndr_mismatch.md,
commit 8790df9, fast_hot): the model's SNDR, with parameters from the comparator extracted and
every other block's schematic, reached 57 dB in every sample, from 60.07 to 60.35 dB. The samples draw
the combined model's capacitor mismatch, 0.47% / sqrt(W L).

![SNDR of the mismatch samples](plots/sndr_mismatch.png)

![Residual offset after trim of the mismatch samples](plots/trim_residuals.png)

The trim residuals are the transistors' own (comparator extracted, clock_gen schematic), from the
trim run that feeds each sample's model in the same run.

![INL and DNL with CDAC weights drawn at 1.12% a unit](plots/inl_dnl_weight_draw.png)

The unit was sized from the kit reference model's 2.8% / sqrt(W L), 1.12% at 2.5 um. With each
bit-half's weight drawn at that figure and every other parameter from the fast_hot model bench run
of commit 1c0d666, the model reached 57 dB on 20 of 20 seeds, from 58.46 to 59.91 dB
(doc/sndr_mismatch.md). The plot is the ramp of the lowest seed, noise off, endpoint fit.

![Comparator layout](comparator_layout.png)

![CDAC layout, one side](cdac_layout.png)

![Bootstrap switch layout](bootstrap_switch_layout.png)

## Limits of this release

- The I/Q pair runs on transistors at tt only and without mismatch; its image rejection comes
  from the model with each channel's own offset, trim and top-plate gain. Background trim
  tracking is not part of this release: the radio re-trims with trim_req.
- The comparator, the CDAC and the bootstrap switches are simulated from their extracted layouts
  (capacitance only). The short switch, the drivers, clock_gen and vref_decap are simulated from
  their schematics, and the routes between blocks (150 fF on vref) are estimates.
- ngspice has no periodic noise analysis, so the comparator's noise is an estimate from .noise on
  its integrating stage over the measured integration window.
- SNDR comes from the real-number model, whose parameters come from transistor runs at the same
  corner in the same sign-off run. The transistors themselves are run on DC inputs only.
- At fast_hot some 1.8 V devices of the bootstrap switch see up to 87 mV more than the 1.98 V
  supply for tens of picoseconds at the switching edges (row sampler_rating_excess_fast_hot,
  open in signoff/pending). At tt and slow_cold every device stays within 1.95 V.
- The controller's power comes from a gate-level run without delays, so glitch power is not
  counted, and it is not part of the power row.
- Power-down leaks 2.80 uW at fast_hot with trim code zero, over the 1 uW that holds at tt, and
  a non-zero trim code leaks more on vdd_cmp.

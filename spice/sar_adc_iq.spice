* Flensar I/Q pair: two channels on one clock and one reference pin
* Needs spice/sar_adc_core.spice and what it needs.
*
* Each channel is a whole sar_adc_core: its own sampling switches, short switch,
* CDAC, drivers with their buffers, reference decap, clock_gen and comparator.
* The two share clk, the vref pin and the supply pins, as they would on a chip.
* Each channel takes its own controller's lines (suffix _i or _q) and gives back
* its own decision (cmp_i, cmp_q); the two controllers share clk and rst_n, so
* both sample on the same clock edge. rst_n reaches only the controllers, so it
* is not a pin here.
*
* SUPPLY PINS, as sar_adc_core's
*   vdd_sw   bootstrap switches and short switches
*   vdd_cmp  comparators
*   vdd_clk  clock_gens
*   vdd_dac  buffers that drive the DAC drivers' gates
*   vref     DAC drivers and reference decaps of both channels
*   vddd     standard-cell buffers on the controllers' lines

.subckt sar_adc_iq vinp_i vinn_i vinp_q vinn_q vref clk sample_en_i cmp_en_i short_en_i dac_hi8_i
+ dac_hi7_i dac_hi6_i dac_hi5_i dac_hi4_i dac_hi3_i dac_hi2_i dac_hi1_i dac_hi0_i dac_lo8_i
+ dac_lo7_i dac_lo6_i dac_lo5_i dac_lo4_i dac_lo3_i dac_lo2_i dac_lo1_i dac_lo0_i trim_sign_i
+ trim_mag3_i trim_mag2_i trim_mag1_i trim_mag0_i trim_half_i cmp_i sample_en_q cmp_en_q short_en_q
+ dac_hi8_q dac_hi7_q dac_hi6_q dac_hi5_q dac_hi4_q dac_hi3_q dac_hi2_q dac_hi1_q dac_hi0_q
+ dac_lo8_q dac_lo7_q dac_lo6_q dac_lo5_q dac_lo4_q dac_lo3_q dac_lo2_q dac_lo1_q dac_lo0_q
+ trim_sign_q trim_mag3_q trim_mag2_q trim_mag1_q trim_mag0_q trim_half_q cmp_q vdd_sw vdd_cmp
+ vdd_clk vdd_dac vddd vss

* channel I
xi vinp_i vinn_i vref clk sample_en_i cmp_en_i short_en_i dac_hi8_i dac_hi7_i dac_hi6_i dac_hi5_i
+ dac_hi4_i dac_hi3_i dac_hi2_i dac_hi1_i dac_hi0_i dac_lo8_i dac_lo7_i dac_lo6_i dac_lo5_i
+ dac_lo4_i dac_lo3_i dac_lo2_i dac_lo1_i dac_lo0_i trim_sign_i trim_mag3_i trim_mag2_i trim_mag1_i
+ trim_mag0_i trim_half_i cmp_i vdd_sw vdd_cmp vdd_clk vdd_dac vddd vss sar_adc_core

* channel Q
xq vinp_q vinn_q vref clk sample_en_q cmp_en_q short_en_q dac_hi8_q dac_hi7_q dac_hi6_q dac_hi5_q
+ dac_hi4_q dac_hi3_q dac_hi2_q dac_hi1_q dac_hi0_q dac_lo8_q dac_lo7_q dac_lo6_q dac_lo5_q
+ dac_lo4_q dac_lo3_q dac_lo2_q dac_lo1_q dac_lo0_q trim_sign_q trim_mag3_q trim_mag2_q trim_mag1_q
+ trim_mag0_q trim_half_q cmp_q vdd_sw vdd_cmp vdd_clk vdd_dac vddd vss sar_adc_core
.ends sar_adc_iq

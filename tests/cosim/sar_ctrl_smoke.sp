* sar_ctrl through d_cosim with a behavioural comparator and CDAC

.param vdd=1.8 vref=1.2 tclk={1/60e6}
.param vin=0.406640625 offset=-10e-3 trim_step=2e-3
* vin is 173.5 LSB above mid-scale and the offset is five trim steps below
* zero, so both conversions must give dout 685 and the trim code must be 21.

* SUPPLY, CLOCK AND RESET
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
* Released 2 ns after a rising edge, well clear of the next one
vrst rst_n 0 pwl(0 0 52n 0 52.1n {vdd})

* BRIDGES
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model comparator adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p

ain [clk rst_n] [clk_d rst_n_d] to_digital
* mode inputs held low: no power-down, re-trim request or trim load
vmode mode 0 0
amode [mode mode mode mode mode mode mode mode] [pd_d req_d load_d tin4_d tin3_d tin2_d tin1_d tin0_d] to_digital

* CONTROLLER
.model ctrl d_cosim simulation="ivlng" sim_args=["sar_ctrl_cosim"] delay=0.4n
actrl [clk_d rst_n_d cmp_d pd_d req_d load_d tin4_d tin3_d tin2_d tin1_d tin0_d]
+ [sample_en_d cmp_en_d short_en_d
+  hi8_d hi7_d hi6_d hi5_d hi4_d hi3_d hi2_d hi1_d hi0_d
+  lo8_d lo7_d lo6_d lo5_d lo4_d lo3_d lo2_d lo1_d lo0_d
+  sign_d mag3_d mag2_d mag1_d mag0_d half_d
+  d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d dvalid_d ready_d] ctrl

aout [sample_en_d cmp_en_d short_en_d
+  hi8_d hi7_d hi6_d hi5_d hi4_d hi3_d hi2_d hi1_d hi0_d
+  lo8_d lo7_d lo6_d lo5_d lo4_d lo3_d lo2_d lo1_d lo0_d
+  sign_d mag3_d mag2_d mag1_d mag0_d half_d
+  d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d dvalid_d ready_d]
+ [sample_en cmp_en short_en
+  hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+  lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+  trim_sign trim_mag3 trim_mag2 trim_mag1 trim_mag0 trim_half
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ready] to_analog

* COMPARATOR AND CDAC MODEL
* Not a circuit block. The input is treated as already sampled, and the
* comparator follows its input continuously.
bdac dac 0 v={vref/512/vdd} * (
+ 256*(v(lo8)-v(hi8)) + 128*(v(lo7)-v(hi7)) + 64*(v(lo6)-v(hi6))
+ + 32*(v(lo5)-v(hi5)) + 16*(v(lo4)-v(hi4)) + 8*(v(lo3)-v(hi3))
+ + 4*(v(lo2)-v(hi2)) + 2*(v(lo1)-v(hi1)) + (v(lo0)-v(hi0)))
btop top 0 v=(1 - v(short_en)/{vdd}) * ({vin} + v(dac))
bthr thr 0 v={offset} + (2*v(trim_sign)/{vdd} - 1) * {trim_step/vdd} *
+ (8*v(trim_mag3) + 4*v(trim_mag2) + 2*v(trim_mag1) + v(trim_mag0) - 0.5*v(trim_half))
acmp [%vd(top thr)] [cmp_d] comparator

.control
set num_threads=1
tran 0.1n 1200n
wrdata sar_ctrl_smoke.txt v(dvalid) v(ready) v(trim_sign) v(trim_mag3) v(trim_mag2) v(trim_mag1) v(trim_mag0)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc

.end

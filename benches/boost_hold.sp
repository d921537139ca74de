Flensar boost hold: one bootstrap switch tracking for 100 us on a CDAC side

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vvref vref_src 0 {vref}
rvref vref_src vref 20

* TIMING
* The switch holds for one conversion so that Cboost starts charged, then
* sample_en stays high for 100 us.
vclk clk 0 0
vcen cmp_en_src 0 0
vshen short_en_src 0 0
vsen sample_en_src 0 pwl(0 0 200n 0 200.1n {vdd})
xbcen cmp_en_src vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbsen sample_en_src vss vss vdd vdd sample_en sky130_fd_sc_hd__buf_2
xbshen short_en_src vss vss vdd vdd short_en sky130_fd_sc_hd__buf_2
xclk clk sample_en cmp_en short_en sample strobe short vdd vss clock_gen

* SWITCH AND LOAD
* The input sits at the top of the test range, where the boosted gate is
* highest and leaks most. The other side's input is its mirror about vcm.
.param level = 1.5
vin in_src 0 {level}
rin in_src vin 50
vother vin_other 0 {2*vcm-level}
xsw vin vin_other top sample vdd vss bootstrap_switch
xplate top vref vss vref vref vref vref vref vref vref vref vss vss vss vss vss vss vss vss vref cdac

.control
save v(vin) v(top) v(xsw.g) v(sample)
tran 1n 100.3u
let boost = v(xsw.g) - v(vin)
meas tran boost_start_v find boost at=0.3u
meas tran boost_end_v find boost at=100.3u
let boost_lost_mv = (boost_start_v - boost_end_v) * 1e3
echo "boost_start_v = $&boost_start_v"
echo "boost_end_v = $&boost_end_v"
echo "boost_lost_mv = $&boost_lost_mv"
.endc
.end

Flensar comparator threshold of the first strobe after two idle cycles

* SUPPLY AND CLOCK
* Rising edges at every period from the first; strobes fall in the low half.
vvdd vdd 0 {vdd}
vvss vss 0 0
.param period = 16.667n
.csparam period = {period}
.csparam vdd_level = {vdd}
vclk clk_src 0 pulse(0 {vdd} {period-50p} 100p 100p {period/2-100p} {period})
xbclk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* STROBE ENABLE
* As from the controller, 0.5 ns after the clock edges: strobes in cycles 1 to
* 3, none in cycles 4 and 5, which stand for the two sampling cycles, and the
* first strobe after them in cycle 6.
.param late = 0.5n
vcen cmp_en_src 0 pwl(0 0 {period+late} 0 {period+late+100p} {vdd}
+ {4*period+late} {vdd} {4*period+late+100p} 0
+ {6*period+late} 0 {6*period+late+100p} {vdd})
xbce cmp_en_src vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xclkgen clk vss cmp_en vss sample strobe short vdd vss clock_gen

* INPUTS
* The steady threshold is read on the third strobe in a row (cycle 3) and the
* first one after the idle cycles on cycle 6. The input moves from the steady
* search's level to the idle search's in cycle 4, with no strobe near.
vsteady steady 0 0
vidle idle 0 0
vselect select 0 pwl(0 0 {4*period+4n} 0 {4*period+4.1n} 1)
binp inp_src 0 v = {vcm} + (v(steady)*(1 - v(select)) + v(idle)*v(select))/2
binn inn_src 0 v = {vcm} - (v(steady)*(1 - v(select)) + v(idle)*v(select))/2
rinp inp_src inp 50
rinn inn_src inn 50

* COMPARATOR AT TRIM CODE ZERO, CONTROLLER LOAD
xtrim vss vss vss vdd vdd trim_low sky130_fd_sc_hd__buf_2
xdut inp inn strobe trim_low trim_low trim_low trim_low trim_low trim_low outp outn vdd vss comparator
xloadp outp vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
xloadn outn vss vss vdd vdd cmp_n sky130_fd_sc_hd__buf_2

.control
* BISECTION
* Both searches run side by side, one strobe each a run, to 10 uV. The output
* latch holds cycle 3's decision until cycle 6 strobes, so each is read just
* before the next rising edge that follows it.
let steady_read = 6*period - 0.2e-9
let idle_read = 7*period - 0.2e-9
set steady_read = $&steady_read
set idle_read = $&idle_read
let stop = 7*period
set stop = $&stop
let half = vdd_level/2
set half = $&half
set steady_low = -0.005
set steady_high = 0.005
set idle_low = -0.005
set idle_high = 0.005
save v(outp)
repeat 10
  let steady_middle = ($steady_low + $steady_high)/2
  let idle_middle = ($idle_low + $idle_high)/2
  set steady_middle = $&steady_middle
  set idle_middle = $&idle_middle
  alter vsteady dc = $steady_middle
  alter vidle dc = $idle_middle
  tran 10p $stop
  meas tran steady_out find v(outp) at=$steady_read
  meas tran idle_out find v(outp) at=$idle_read
  if steady_out > $half
    set steady_high = $steady_middle
  else
    set steady_low = $steady_middle
  end
  if idle_out > $half
    set idle_high = $idle_middle
  else
    set idle_low = $idle_middle
  end
  destroy
end
let steady = ($steady_low + $steady_high)/2
let idle = ($idle_low + $idle_high)/2
echo "threshold_steady $&steady $steady_low $steady_high" > thresholds.txt
echo "threshold_idle $&idle $idle_low $idle_high" >> thresholds.txt
.endc
.end

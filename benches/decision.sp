Flensar comparator decision time and wrong decisions

* SUPPLY AND CLOCK
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk_src 0 pulse({vdd} 0 8.333n 100p 100p 8.233n 16.667n)
xclk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xstrobe clk vss vss vdd vdd strobe sky130_fd_sc_hd__inv_2
xstrobe_other clk vss vss vdd vdd strobe_other sky130_fd_sc_hd__inv_2

* INPUTS
* sig carries the strobe pattern about the code's threshold, which the control
* block finds and puts on off. Strobes 0 to 5 are +-input_mv in the order
* + + - - + -, so the first strobe, repeated decisions and alternating ones are
* all timed; strobes 6 to 9 are +-300 mV in the order + - - +. Each level is
* set 1 ns after the previous strobe falls.
.param small = {input_mv*1e-3}
.param large = 0.3
.param period = 16.667n
.param lead = 7.333n
.param ramp = 100p
.csparam vdd_level = {vdd}
.csparam period = {period}
.csparam small = {small}
vsig sig 0 pwl(0 {small}
+ {2*period+8.333n-lead} {small} {2*period+8.333n-lead+ramp} {-small}
+ {4*period+8.333n-lead} {-small} {4*period+8.333n-lead+ramp} {small}
+ {5*period+8.333n-lead} {small} {5*period+8.333n-lead+ramp} {-small}
+ {6*period+8.333n-lead} {-small} {6*period+8.333n-lead+ramp} {large}
+ {7*period+8.333n-lead} {large} {7*period+8.333n-lead+ramp} {-large}
+ {9*period+8.333n-lead} {-large} {9*period+8.333n-lead+ramp} {large})
voff off 0 0
binp inp_src 0 v = {vcm} + (v(sig) + v(off))/2
binn inn_src 0 v = {vcm} - (v(sig) + v(off))/2
rinp inp_src inp 50
rinn inn_src inn 50

* TRIM LINES
* Code zero first, then the full code of either sign (trim_sign high adds the
* trim capacitors to one node, low to the other). trim_half stays low.
vtsign tsign 0 0
vtmag tmag 0 0
xbsign tsign vss vss vdd vdd trim_sign sky130_fd_sc_hd__buf_2
xbmag tmag vss vss vdd vdd trim_mag sky130_fd_sc_hd__buf_2
xbhalf vss vss vss vdd vdd trim_half sky130_fd_sc_hd__buf_2

* DEVICES UNDER TEST
* Two copies see the same input with their output latches forced opposite
* ways at the start, so the first strobe is timed from both starting states.
xdut inp inn strobe trim_sign trim_mag trim_mag trim_mag trim_mag trim_half outp outn vdd vss comparator
xdut_other inp inn strobe_other trim_sign trim_mag trim_mag trim_mag trim_mag trim_half outp_other outn_other vdd vss comparator
.ic v(outp)=0 v(outn)={vdd} v(outp_other)={vdd} v(outn_other)=0

* CONTROLLER INPUT LOAD
xloadp outp vss vss vdd vdd cmp_p sky130_fd_sc_hd__buf_2
xloadn outn vss vss vdd vdd cmp_n sky130_fd_sc_hd__buf_2
xloadp_other outp_other vss vss vdd vdd cmp_p_other sky130_fd_sc_hd__buf_2
xloadn_other outn_other vss vss vdd vdd cmp_n_other sky130_fd_sc_hd__buf_2

.control
save v(strobe) v(sig) v(outp) v(outn) v(vdd) v(outp_other) v(outn_other) v(xdut.lp) v(xdut.ln) v(xdut_other.lp) v(xdut_other.ln)

* CODE ZERO
tran 5p 170n
wrdata decision_zero.txt v(strobe) v(sig) v(outp) v(outn) v(vdd) v(outp_other) v(outn_other) v(xdut.lp) v(xdut.ln) v(xdut_other.lp) v(xdut_other.ln)

* FULL CODES
* The threshold is bisected to 0.06 mV with one strobe a step from the reset
* state, read on the latch nodes 7.8 ns after the strobe rises, because the
* full code decides slowly near its threshold (ln falls for a one). sig is at
* +input_mv on that strobe, so the threshold is off plus input_mv. The small
* strobes are then timed about it.
alter vtmag dc = $&vdd_level
foreach sign 1 0
  let sign_level = vdd_level*$sign
  alter vtsign dc = $&sign_level
  set low = -0.06
  set high = 0.06
  repeat 11
    let middle = ($low + $high)/2
    set middle = $&middle
    alter voff dc = $middle
    tran 20p 16.2n
    let last = length(time) - 1
    let settled = v(xdut.ln)[last] - v(xdut.lp)[last]
    if settled < 0
      set high = $middle
    else
      set low = $middle
    end
    destroy
  end
  let threshold = ($low + $high)/2 + small
  let threshold_low = $low + small
  let threshold_high = $high + small
  set threshold = $&threshold
  echo "threshold_{$sign} $threshold $&threshold_low $&threshold_high" >> thresholds.txt
  alter voff dc = $threshold
  tran 5p 104n
  wrdata decision_full_{$sign}.txt v(strobe) v(sig) v(outp) v(outn) v(vdd) v(outp_other) v(outn_other) v(xdut.lp) v(xdut.ln) v(xdut_other.lp) v(xdut_other.ln)
  destroy
end
.endc
.end

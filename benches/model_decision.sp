Flensar comparator decision time for the model, one copy and five strobes

* SUPPLY AND CLOCK
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk_src 0 pulse({vdd} 0 8.333n 100p 100p 8.233n 16.667n)
xclk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xstrobe clk vss vss vdd vdd strobe sky130_fd_sc_hd__inv_2

* INPUTS
* One uncounted strobe at -input_mv sets the output latch, then +input_mv,
* -input_mv, +300 mV and -300 mV. Each level is set 1 ns after the previous
* strobe falls.
.param small = {input_mv*1e-3}
.param large = 0.3
.param period = 16.667n
.param lead = 7.333n
.param ramp = 100p
vinp inp_src 0 pwl(0 {vcm-small/2}
+ {1*period+8.333n-lead} {vcm-small/2} {1*period+8.333n-lead+ramp} {vcm+small/2}
+ {2*period+8.333n-lead} {vcm+small/2} {2*period+8.333n-lead+ramp} {vcm-small/2}
+ {3*period+8.333n-lead} {vcm-small/2} {3*period+8.333n-lead+ramp} {vcm+large/2}
+ {4*period+8.333n-lead} {vcm+large/2} {4*period+8.333n-lead+ramp} {vcm-large/2})
vinn inn_src 0 pwl(0 {vcm+small/2}
+ {1*period+8.333n-lead} {vcm+small/2} {1*period+8.333n-lead+ramp} {vcm-small/2}
+ {2*period+8.333n-lead} {vcm-small/2} {2*period+8.333n-lead+ramp} {vcm+small/2}
+ {3*period+8.333n-lead} {vcm+small/2} {3*period+8.333n-lead+ramp} {vcm-large/2}
+ {4*period+8.333n-lead} {vcm-large/2} {4*period+8.333n-lead+ramp} {vcm+large/2})
rinp inp_src inp 50
rinn inn_src inn 50

* TRIM AT CODE ZERO
xtrim vss vss vss vdd vdd trim_low sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut inp inn strobe trim_low trim_low trim_low trim_low trim_low trim_low outp outn vdd vss comparator
.ic v(outp)={vdd} v(outn)=0

* CONTROLLER INPUT LOAD
xloadp outp vss vss vdd vdd cmp_p sky130_fd_sc_hd__buf_2
xloadn outn vss vss vdd vdd cmp_n sky130_fd_sc_hd__buf_2

.control
tran 5p 84n
wrdata decision.txt v(strobe) v(inp,inn) v(outp) v(outn) v(vdd) v(xdut.lp) v(xdut.ln)
.endc
.end

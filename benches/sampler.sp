Flensar sampler: a coherent tone through both bootstrapped switches onto the CDAC sides

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vvref vref_src 0 {vref}
rvref vref_src vref 20
cvref_pin vref vss 150f
xdecap vref vss vref_decap

* TIMING
* One conversion is 12 cycles of the 60 MHz clock, and sample_en is high for
* cycles 0 and 1. sample_en moves 0.5 ns after each source clock edge, which is
* the clock buffer and the controller flop's 0.4 ns clock-to-output.
.param period = {1/60e6}
.param frame = {12*period}
.param late = 0.5n
vclk clk_src 0 pulse(0 {vdd} {period-50p} 100p 100p {period/2-100p} {period})
xbclk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vsen sample_en_src 0 pulse(0 {vdd} {period+late-50p} 100p 100p {2*period-100p} {frame})
vcen cmp_en_src 0 0
vshen short_en_src 0 0
xbse sample_en_src vss vss vdd vdd sample_en sky130_fd_sc_hd__buf_2
xbce cmp_en_src vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbsh short_en_src vss vss vdd vdd short_en sky130_fd_sc_hd__buf_2
xclk clk sample_en cmp_en short_en sample strobe short vdd vss clock_gen

* TONE
* 16 cycles in 33 conversions (2.424 MHz) at -1 dBFS of the measured full
* scale, 0.891 of 1.2 V times the top-plate gain 0.986, as a differential peak.
* The first conversion only settles the plates and is not used.
.param samples = 33
.param cycles = 16
.param tone = {cycles/(samples*frame)}
.param amplitude = {0.891*1.2*0.986}
.param stop = {(3+12*samples)*period+50n}
.csparam tone = {tone}
.csparam amplitude = {amplitude}
.csparam stop = {stop}
vinp in_src_p 0 sin({vcm} {amplitude/2} {tone})
vinn in_src_n 0 sin({vcm} {-amplitude/2} {tone})
rinp in_src_p in_p 50
rinn in_src_n in_n 50

* SAMPLING SWITCHES
xsw_p in_p in_n top_p sample vdd vss bootstrap_switch
xsw_n in_n in_p top_n sample vdd vss bootstrap_switch

* TOP PLATES IN THE SAMPLING STATE
* The vref halves and the LSB sit on the bench's vref node and the ground halves
* on vss, with no driver between. The drivers are static while the switches
* track and hold, and cdac_driver is not a cell of this bench.
xdac_p top_p vref vss vref vref vref vref vref vref vref vref vss vss vss vss vss vss vss vss vref cdac
xdac_n top_n vref vss vref vref vref vref vref vref vref vref vss vss vss vss vss vss vss vss vref cdac
xshort top_p top_n short vdd vss short_switch

* COMPARATOR IN RESET, TRIM AT CODE ZERO
xbts vss vss vss vdd vdd trim_low sky130_fd_sc_hd__buf_1
xcmp top_p top_n strobe trim_low trim_low trim_low trim_low trim_low trim_low outp outn vdd vss comparator
xbop outp vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
xbon outn vss vss vdd vdd outn_load sky130_fd_sc_hd__buf_2

.option method=trap
.control
save v(clk) v(sample) v(top_p) v(top_n) v(in_p) v(in_n) v(vdd) v(vss)
+ v(xsw_p.g) v(xsw_p.bt) v(xsw_p.bb) v(xsw_p.x) v(xsw_p.gp) v(xsw_p.sample_n) v(xsw_p.bot_en) v(xsw_p.sample_d)
+ v(xsw_n.g) v(xsw_n.bt) v(xsw_n.bb) v(xsw_n.x) v(xsw_n.gp) v(xsw_n.sample_n) v(xsw_n.bot_en) v(xsw_n.sample_d)
tran 1n $&stop
wrdata sampler.txt v(clk) v(sample) v(top_p,top_n)
echo "$&tone $&amplitude" > sampler_tone.txt

* OXIDE STRESS
* Largest gate-source, gate-drain and drain-source magnitude of each device
* that sees a boosted node or the bottom plate's enable, one line a device
* and side, with its oxide (thin for the 1.8 V devices, thick for g5v0d10v5).
echo "side device oxide gate_source gate_drain drain_source" > sampler_oxide.txt
let supply = vecmax(v(vdd))
echo "supply $&supply" >> sampler_oxide.txt
let other_p = v(in_n)
let other_n = v(in_p)
foreach side p n
  let input = v(in_{$side})
  let other = other_{$side}
  let plate = v(top_{$side})
  let g = v(xsw_{$side}.g)
  let bt = v(xsw_{$side}.bt)
  let bb = v(xsw_{$side}.bb)
  let x = v(xsw_{$side}.x)
  let gp = v(xsw_{$side}.gp)
  let sn = v(xsw_{$side}.sample_n)
  let en = v(xsw_{$side}.bot_en)
  let sd = v(xsw_{$side}.sample_d)
  let smp = v(sample)
  let hi = v(vdd)
  let lo = v(vss)

  let gs = vecmax(abs(g - input))
  let gd = vecmax(abs(g - plate))
  let ds = vecmax(abs(plate - input))
  echo "$side Msw thin $&gs $&gd $&ds" >> sampler_oxide.txt
  let gs = vecmax(abs(lo - other))
  let gd = vecmax(abs(lo - plate))
  let ds = vecmax(abs(plate - other))
  echo "$side Mdum thin $&gs $&gd $&ds" >> sampler_oxide.txt
  let gs = vecmax(abs(g - input))
  let gd = vecmax(abs(g - bb))
  let ds = vecmax(abs(bb - input))
  echo "$side Min thin $&gs $&gd $&ds" >> sampler_oxide.txt
  let gs = vecmax(abs(x - bt))
  let gd = vecmax(abs(x - g))
  let ds = vecmax(abs(g - bt))
  echo "$side Mpass thin $&gs $&gd $&ds" >> sampler_oxide.txt
  let gs = vecmax(abs(g - hi))
  let gd = vecmax(abs(g - bt))
  let ds = vecmax(abs(bt - hi))
  echo "$side Mchg thin $&gs $&gd $&ds" >> sampler_oxide.txt
  let gs = vecmax(abs(hi - gp))
  let gd = vecmax(abs(hi - g))
  let ds = vecmax(abs(g - gp))
  echo "$side Mgp thick $&gs $&gd $&ds" >> sampler_oxide.txt
  let gs = vecmax(abs(sn - lo))
  let gd = vecmax(abs(sn - gp))
  let ds = vecmax(abs(gp - lo))
  echo "$side Mgd thin $&gs $&gd $&ds" >> sampler_oxide.txt
  let gs = vecmax(abs(en - lo))
  let gd = vecmax(abs(en - bb))
  let ds = vecmax(abs(bb - lo))
  echo "$side Mbot thin $&gs $&gd $&ds" >> sampler_oxide.txt
  let gs = vecmax(abs(sd - lo))
  let gd = vecmax(abs(sd - en))
  let ds = vecmax(abs(en - lo))
  echo "$side Mna_bot thin $&gs $&gd $&ds" >> sampler_oxide.txt
  let gs = vecmax(abs(smp - bb))
  let gd = vecmax(abs(smp - x))
  let ds = vecmax(abs(x - bb))
  echo "$side Mxs thin $&gs $&gd $&ds" >> sampler_oxide.txt
  let gs = vecmax(abs(g - bb))
  let gd = vecmax(abs(g - x))
  let ds = vecmax(abs(x - bb))
  echo "$side Mxa thin $&gs $&gd $&ds" >> sampler_oxide.txt
  let gs = vecmax(abs(smp - hi))
  let gd = vecmax(abs(smp - x))
  let ds = vecmax(abs(x - hi))
  echo "$side Mxu thin $&gs $&gd $&ds" >> sampler_oxide.txt

  let dip = vecmin(bb)
  echo "$side bottom $&dip" >> sampler_oxide.txt
end
.endc
.end

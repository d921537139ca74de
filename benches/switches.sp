Flensar sampling and short switches on the CDAC load

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vvref vref_src 0 {vref}
rvref vref_src vref 20

* TIMING
* The short switch is measured first, with the sampling switch in hold so its
* boost capacitor charges. Then the sampling switch tracks three input levels.
vclk clk 0 0
vcen cmp_en_src 0 0
vsen sample_en_src 0 pwl(0 0 100n 0 100.1n {vdd})
vshen short_en_src 0 pwl(0 {vdd} 90n {vdd} 90.1n 0)
xbcen cmp_en_src vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbsen sample_en_src vss vss vdd vdd sample_en sky130_fd_sc_hd__buf_2
xbshen short_en_src vss vss vdd vdd short_en sky130_fd_sc_hd__buf_2
xclk clk sample_en cmp_en short_en sample strobe short vdd vss clock_gen

* SAMPLING SWITCH
* The input steps through 0.3, 0.9 and 1.5 V through the bench's 50 ohm. At
* each level 100 uA is drawn from the plate. The step across the switch's pins
* gives its resistance, and its time constant with the array is the step's
* 63% time scaled by the switch's share of the switch and the source.
vin in_src 0 pwl(0 0.3 160n 0.3 161n 0.9 220n 0.9 221n 1.5)
rin in_src vin 50
xsw vin vcm_in top sample vdd vss bootstrap_switch
xsw_other vcm_in vin top_other sample vdd vss bootstrap_switch
vcm vcm_in 0 {vcm}
iload top 0 pwl(0 0 130n 0 130.01n 100u 150n 100u 150.01n 0
+ 190n 0 190.01n 100u 210n 100u 210.01n 0 250n 0 250.01n 100u 270n 100u 270.01n 0)
xplate top vref vss vref vref vref vref vref vref vref vref vss vss vss vss vss vss vss vss vref cdac
xplate_other top_other vref vss vref vref vref vref vref vref vref vref vss vss vss vss vss vss vss vss vref cdac

* SHORT SWITCH
* Both plates sit at vcm, one held by a source, and 10 uA is drawn from the other.
vplate_a plate_a 0 {vcm}
xshort plate_a plate_b short vdd vss short_switch
ishort plate_b 0 pwl(0 0 40n 0 40.01n 10u)
xplate_b plate_b vref vss vref vref vref vref vref vref vref vref vss vss vss vss vss vss vss vss vref cdac

.control
tran 10p 280n
let short_across = v(plate_a) - v(plate_b)
let switch_across = v(vin) - v(top)
meas tran short_drop find short_across at=80n
let short_resistance_kohm = short_drop / 10e-6 / 1e3
echo "short_resistance_kohm = $&short_resistance_kohm"

let worst_ns = 0
let worst_ohm = 0
foreach start 130 190 250
  let on = $start * 1e-9
  let off = on + 20e-9
  meas tran before find switch_across at=$&on
  meas tran after find switch_across at=$&off
  let drop = after - before
  let target = before + 0.632 * drop
  meas tran crossing when switch_across=$&target rise=1 from=$&on
  let ohm = drop / 100e-6
  let tau_ns = (crossing - on) * 1e9 * ohm / (ohm + 50)
  echo "sampler_resistance_ohm_at_$start = $&ohm"
  if tau_ns > worst_ns
    let worst_ns = tau_ns
  end
  if ohm > worst_ohm
    let worst_ohm = ohm
  end
end
echo "sampler_resistance_ohm = $&worst_ohm"
echo "sampler_time_constant_ns = $&worst_ns"
.endc
.end

Flensar bootstrap switch alone: on-resistance into an ideal 7.2 pF

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* TIMING
* One hold of 100 ns charges Cboost, then the switch tracks three input
* levels. sample comes from an ideal source with 100 ps edges.
vsample sample 0 pwl(0 0 100n 0 100.1n {vdd})

* SWITCH
* The input steps through 0.3, 0.9 and 1.5 V from an ideal source. At each
* level 100 uA is drawn from the plate, and the step across the switch gives
* its resistance. The other side's input mirrors it about 0.9 V.
.param plate = 7.2p
.csparam plate = {plate}
vin vin 0 pwl(0 0.3 160n 0.3 161n 0.9 220n 0.9 221n 1.5)
vother vin_other 0 pwl(0 1.5 160n 1.5 161n 0.9 220n 0.9 221n 0.3)
xsw vin vin_other top sample vdd vss bootstrap_switch
cplate top 0 {plate}
iload top 0 pwl(0 0 130n 0 130.01n 100u 150n 100u 150.01n 0
+ 190n 0 190.01n 100u 210n 100u 210.01n 0 250n 0 250.01n 100u 270n 100u 270.01n 0)

.control
tran 10p 280n
let across = v(vin) - v(top)
let worst_ns = 0
foreach start 130 190 250
  let on = $start * 1e-9
  let off = on + 20e-9
  meas tran before find across at=$&on
  meas tran after find across at=$&off
  let ohm = (after - before) / 100e-6
  let tau_ns = ohm * $&plate * 1e9
  echo "bootstrap_resistance_ohm_at_$start = $&ohm"
  if tau_ns > worst_ns
    let worst_ns = tau_ns
  end
end
echo "bootstrap_time_constant_ns = $&worst_ns"
.endc
.end

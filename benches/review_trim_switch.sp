review_trim_switch: on-resistance of the trim switch xs0 of tia_core against temperature

* SUPPLY
* The bias inputs are tied to VDD, so the amplifier is off and only the feedback chain conducts.
vdd vdd 0 {vdd}

* TWO CORES, SWITCH ON AND SWITCH OFF
* Both ends of xs0 sit at 0.4 V. The tap on node r0 adds 10 mV, and the difference of the two
* tap currents is the current of xs0 alone, since xr0 and the rest of the chain are common.
xon vdd 0 chain_in out_on chain_fb vagc trim_off trim_off trim_off trim_on vdd vdd tia_core
xoff vdd 0 chain_in out_off chain_fb vagc trim_off trim_off trim_off trim_off vdd vdd tia_core
vin chain_in 0 0.4
vfb chain_fb 0 0.4
vagc vagc 0 0
vtrim_on trim_on_source 0 {vdd}
rtrim_on trim_on_source trim_on 1k
vtrim_off trim_off_source 0 0
rtrim_off trim_off_source trim_off 1k
vtap_on tap_on 0 0.41
vlink_on tap_on xon.r0 0
vtap_off tap_off 0 0.41
vlink_off tap_off xoff.r0 0

.control
dc temp 0 70 5
let switch_ohm = 10m/(i(vlink_on) - i(vlink_off))
let switch_max_ohm = vecmax(switch_ohm)
let switch_0c_ohm = switch_ohm[0]
let switch_70c_ohm = switch_ohm[length(switch_ohm) - 1]
set sweep_ok = 0
if (length(switch_ohm) eq 15) & (vecmin(switch_ohm) gt 0)
  set sweep_ok = 1
end
if $sweep_ok = 1
  print switch_0c_ohm
  print switch_70c_ohm
  print switch_max_ohm
else
  echo "temperature sweep failed, no figures written"
end
.endc

.end

tia_ac: transimpedance of tia_core at both ends of the AGC range

.param bit3=0 bit2=0 bit1=0 bit0=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 por ibt ibc ibp ibk iba ibb bias
xwpor por 0 cparasitic c=30f
vibk vdd ibk 0
vibb vdd ibb 0

* PHOTODIODE
cpd in 0 10p
ipd in 0 dc 50n ac 1

* TIA CORE WITH ITS POST AMPLIFIER LOAD
xtia vdd 0 in out out vagc trim3 trim2 trim1 trim0 ibt ibc tia_core
xpost vdd 0 out ref pop pon porl ibp postamp

* AGC INTEGRATOR, HELD AT ONE END OF ITS RANGE
xagc vdd 0 vpk vref porl vagc iba agc_integrator
vpk vpk_source 0 0
rpk vpk_source vpk 10k
vref vref_source 0 150m
rref vref_source vref 10k
vpor por_source 0 0
rpor por_source porl 1k

* TRIM CODE
vtrim3 trim3_source 0 {bit3*vdd}
vtrim2 trim2_source 0 {bit2*vdd}
vtrim1 trim1_source 0 {bit1*vdd}
vtrim0 trim0_source 0 {bit0*vdd}
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* TEMPERATURE PROBE
btemp temp 0 v=temper

.control
set wr_singlescale
set wr_vecnames
set search_ok = 1

* CORNER TEMPERATURE
op
let corner_temp = v(temp)
set corner_temp = $&corner_temp

* GAIN TRIM AT 27 C, VAGC AT THE BOTTOM
set best_code = -1
set best_error = 1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*b3
  let b1 = floor($code/2) - 4*b3 - 2*b2
  let b0 = $code - 8*b3 - 4*b2 - 2*b1
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset
  option temp=27
  op
  set pass_ok = 0
  if abs(v(temp) - 27) lt 0.01
    set pass_ok = 1
  end
  if $pass_ok = 0
    echo "trim search did not run at 27 C"
    set search_ok = 0
  end
  let search_temp = v(temp)
  set search_temp = $&search_temp
  ac lin 1 1k 1k
  let zt_error = abs(vdb(out) - 120)
  if zt_error lt $best_error
    set best_error = $&zt_error
    set best_code = $code
  end
end
if $best_code lt 0
  set search_ok = 0
end

* CHOSEN CODE AT THE CORNER TEMPERATURE
let b3 = floor($best_code/8)
let b2 = floor($best_code/4) - 2*b3
let b1 = floor($best_code/2) - 4*b3 - 2*b2
let b0 = $best_code - 8*b3 - 4*b2 - 2*b1
alterparam bit3 = $&b3
alterparam bit2 = $&b2
alterparam bit1 = $&b1
alterparam bit0 = $&b0
reset
option temp=$corner_temp
op
set pass_ok = 0
if abs(v(temp) - $corner_temp) lt 0.01
  set pass_ok = 1
end
if $pass_ok = 0
  echo "final analyses did not run at $corner_temp C"
  set search_ok = 0
end
let vagc_bottom_v = v(vagc)
set vagc_bottom = $&vagc_bottom_v
ac dec 40 10 10meg
set bottom_plot = $curplot

alter vpk dc=0.5
op
let vagc_top_v = v(vagc)
set vagc_top = $&vagc_top_v
ac dec 40 10 10meg
let zt_top = v(out)
set top_ac_plot = $curplot

* RESULTS
setplot $bottom_plot
let zt_bottom = v(out)
let zt_top = {$top_ac_plot}.zt_top
if $search_ok = 1
  echo "trim_code = $best_code"
  echo "trim_temp_c = $search_temp"
  echo "vagc_bottom_v = $vagc_bottom"
  echo "vagc_top_v = $vagc_top"
  wrdata tia_ac.txt zt_bottom zt_top
else
  echo "trim search failed, no figures written"
end
.endc

.end

review_tia_large_signal: tia_core from 50 to 450 nA of light with VAGC at the top of its range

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

* AGC INTEGRATOR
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

* CHOSEN CODE AT THE CORNER TEMPERATURE, VAGC AT THE TOP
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
alter vpk dc=0.5
op
set pass_ok = 0
if abs(v(temp) - $corner_temp) lt 0.01
  set pass_ok = 1
end
if $pass_ok = 0
  echo "final analyses did not run at $corner_temp C"
  set search_ok = 0
end

* LIGHT SWEEP
save out in vagc @n.xtia.xmt.nsg13_lv_nmos[vth] @n.xtia.xmt.nsg13_lv_nmos[vdss]
dc ipd 50n 450n 5n
let light = "i-sweep"
let points = length(light)
let mt_vds = v(out) - v(in)
let mt_vgs = v(vagc) - v(in)
let mt_vth = @n.xtia.xmt.nsg13_lv_nmos[vth]
let mt_vdsat = @n.xtia.xmt.nsg13_lv_nmos[vdss]
let zt_large_kohm = (v(out)[points-1] - v(out)[0])/(light[points-1] - light[0])/1e3
let zt_small_kohm = (v(out)[1] - v(out)[0])/(light[1] - light[0])/1e3
let zt_peak_kohm = (v(out)[points-1] - v(out)[points-2])/(light[points-1] - light[points-2])/1e3
let compression_db = 20*log10(zt_large_kohm/zt_small_kohm)
let overdrive_margin_v = vecmin(mt_vgs - mt_vth - mt_vds)
let saturation_margin_v = vecmin(mt_vdsat - mt_vds)
let mt_triode = (overdrive_margin_v gt 0) & (saturation_margin_v gt 0)
let vagc_top_v = v(vagc)[points-1]
let out_peak_v = v(out)[points-1]
let mt_vds_peak_v = mt_vds[points-1]

* RESULTS
set sweep_ok = 0
if (points gt 80) & (zt_large_kohm gt 0)
  set sweep_ok = 1
end
if ($search_ok = 1) & ($sweep_ok = 1)
  echo "trim_code = $best_code"
  echo "trim_temp_c = $search_temp"
  print vagc_top_v
  print out_peak_v
  print mt_vds_peak_v
  print zt_small_kohm
  print zt_large_kohm
  print zt_peak_kohm
  print compression_db
  print overdrive_margin_v
  print saturation_margin_v
  print mt_triode
else
  echo "trim search or light sweep failed, no figures written"
end
.endc

.end

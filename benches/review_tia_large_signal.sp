review_tia_large_signal: tia_core from 50 to 450 nA of light with VAGC at the top of its range

.include tia_fixture.inc

* TIA CORE AND INTEGRATOR
xtia vdd 0 in out out vagc trim3 trim2 trim1 trim0 ibt ibc tia_core
xagc vdd 0 vpk vref porl vagc iba iatk agc_integrator

.control
set search_ok = 1

* VAGC AT THE TOP
alter vpk dc=0.5
op

set bias_ok = 0
if v(vdd) - v(ibt) gt 0.2
  set bias_ok = 1
end
if $bias_ok = 0
  echo "no current in IBT, the bias is not running"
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

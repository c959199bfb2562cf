tia_ac: transimpedance of tia_core at both ends of the AGC range

.include tia_fixture.inc

* TIA CORE AND INTEGRATOR
xtia vdd 0 in out out vagc trim3 trim2 trim1 trim0 ibt ibc tia_core
xagc vdd 0 vpk vref porl vagc iba iatk agc_integrator

.control
set wr_singlescale
set wr_vecnames
set search_ok = 1

set bias_ok = 0
if v(vdd) - v(ibt) gt 0.2
  set bias_ok = 1
end
if $bias_ok = 0
  echo "no current in IBT, the bias is not running"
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
  echo "vagc_bottom_v = $vagc_bottom"
  echo "vagc_top_v = $vagc_top"
  wrdata tia_ac.txt zt_bottom zt_top
else
  echo "trim search failed, no figures written"
end
.endc

.end

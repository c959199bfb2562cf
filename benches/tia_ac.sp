tia_ac: transimpedance of tia_core at both ends of the AGC range

.param code3=0 code2=0 code1=0 code0=0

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
xagc vdd 0 vpk vref porl vagc iba iatk agc_integrator
vpk vpk_source 0 0
rpk vpk_source vpk 10k
vref vref_source 0 150m
rref vref_source vref 10k
vpor por_source 0 0
rpor por_source porl 1k

* TRIM CODE
vtrim3 trim3_source 0 {code3*vdd}
vtrim2 trim2_source 0 {code2*vdd}
vtrim1 trim1_source 0 {code1*vdd}
vtrim0 trim0_source 0 {code0*vdd}
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* TEMPERATURE PROBE
btemper temper_probe 0 v=temper

.control
set trim_node = "out"
.endc
.include trim_search.inc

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

core_zt: transimpedance of tia_core alone at maximum gain

.param code3=0 code2=0 code1=0 code0=0

* SUPPLY AND REFERENCE CURRENTS
vdd vdd 0 {vdd}
iibt ibt 0 100n
iibc ibc 0 100n

* PHOTODIODE
cpd in 0 10p
ipd in 0 dc 50n ac 1

* TIA CORE
xtia vdd 0 in out out vagc trim3 trim2 trim1 trim0 ibt ibc tia_core

* POST AMPLIFIER INPUT
* The input device of postamp (xmi) with its source, drain and well held near their level in the channel
xload load_sd out load_sd load_sd sg13_lv_pmos w=40u l=2u ng=4 as=12p ad=12p ps=80.6u pd=80.6u
vload load_source 0 0.9
rload load_source load_sd 10k
xwout out 0 cparasitic c=10f

* GAIN CONTROL HELD AT MAXIMUM GAIN
vagc vagc_source 0 0
ragc vagc_source vagc 10k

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
set core_ok = 1
if v(vdd) - v(ibt) lt 0.2
  echo "no current in IBT, the load mirror is not running"
  set core_ok = 0
end

* MAXIMUM GAIN AT THE CORNER
ac lin 1 1k 1k
let zt_max_dbohm = db(v(out))
if $core_ok = 1
  echo "zt_max_dbohm = $&zt_max_dbohm"
else
  echo "trim search or bias check failed, no figure written"
end
.endc

.end

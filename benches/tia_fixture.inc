* TIA FIXTURE
* The including deck places xtia and xagc, because tia_loop breaks the loop at FB and drives VAGC itself.
* Its nodes are in, out (TIA_OUT), vagc, vpk, vref, porl and the bias outputs.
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

* POST AMPLIFIER LOAD ON TIA_OUT
xpost vdd 0 out ref pop pon porl ibp postamp

* INTEGRATOR INPUTS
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

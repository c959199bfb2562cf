tia_ac case
xtia vdd 0 in out out vagc trim3 trim2 trim1 trim0 ibt ibc tia_core
.end

* PEAK DETECTOR FIXTURE
* The including deck sets the levels of TIA_OUT and VREF, their steps at step_time and the charge
* current that isink draws from VPK.
.param out_level=0.46 out_step=0 vref_step=0 sink=0 step_time=100u edge=100n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 por ibt ibc ibp ibk iba ibb bias
xwpor por 0 cparasitic c=30f
vibt vdd ibt 0
vibc vdd ibc 0
vibb vdd ibb 0

* POST AMPLIFIER, DRIVEN AT TIA_OUT
* REF is held apart from the 32 MOhm filter, so the drive stays flat through a run.
vout out_source 0 pwl(0 {out_level} {step_time} {out_level} {step_time + edge} {out_level + out_step})
rout out_source out 10k
vbase ref_source 0 0.42
rbase ref_source ref 10k
xpost vdd 0 out ref pop pon porl ibp postamp

* PEAK DETECTOR AND ITS INTEGRATOR LOAD
xpeak vdd 0 pop pon vref vpk porl ibk iatk peak_detector
xagc vdd 0 vpk vref porl vagc iba iatk agc_integrator
xwpk vpk 0 cparasitic c=10f
xwagc vagc 0 cparasitic c=20f
xwref vref 0 cparasitic c=20f
isink vpk 0 dc {sink}

* REFERENCE AND POWER-ON
vref vref_source 0 pwl(0 0.15 {step_time} 0.15 {step_time + edge} {0.15 + vref_step})
rref vref_source vref 10k
vpor por_source 0 0
rpor por_source porl 1k

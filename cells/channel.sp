.subckt channel VDD VSS IN OUTP OUTN VREF TRIM3 TRIM2 TRIM1 TRIM0

* BIAS AND POWER-ON
xbias VDD VSS POR IBT IBC IBP IBK IBA IBB bias

* SIGNAL PATH
xtia VDD VSS IN TIA_OUT TIA_OUT VAGC TRIM3 TRIM2 TRIM1 TRIM0 IBT IBC tia_core
xpost VDD VSS TIA_OUT REF POP PON POR IBP postamp
xbuf VDD VSS POP PON OUTP OUTN IBB output_buffer

* AGC LOOP
xpeak VDD VSS POP PON VREF VPK POR IBK IATK peak_detector
xagc VDD VSS VPK VREF POR VAGC IBA IATK agc_integrator

* WIRE LOADS BETWEEN BLOCKS
xwpor POR VSS cparasitic c=30f
xwagc VAGC VSS cparasitic c=20f
xwpk VPK VSS cparasitic c=10f
xwatk IATK VSS cparasitic c=10f
xwref VREF VSS cparasitic c=20f
xwibt IBT VSS cparasitic c=10f
xwibc IBC VSS cparasitic c=10f
xwibp IBP VSS cparasitic c=10f
xwibk IBK VSS cparasitic c=10f
xwiba IBA VSS cparasitic c=10f
xwibb IBB VSS cparasitic c=10f
.ends

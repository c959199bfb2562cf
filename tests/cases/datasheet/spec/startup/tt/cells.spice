* The cells of bench tia_ac
* tia_core, extracted by Magic
.subckt tia_core VDD VSS IN TIA_OUT FB VAGC TRIM3 TRIM2 TRIM1 TRIM0 IBT IBC
.ends

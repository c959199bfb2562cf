# synthetic case written by tests/cases/make_plot_cases.py
* tia_core, extracted by Magic
.subckt tia_core VDD VSS IN TIA_OUT
.ends
* bias
.subckt bias VDD VSS POR
.ends

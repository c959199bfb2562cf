.subckt postamp VDD VSS TIA_OUT REF POP PON POR IBP

* TAIL MIRROR
xmd IBP IBP VDD VDD sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; one unit finger for the 100 nA reference
xmt tail IBP VDD VDD sg13_lv_pmos w=40u l=4u ng=10 as=12p ad=12p ps=80.6u pd=80.6u  ; ten unit fingers for 1.0 uA, weak inversion saturates at 0.1 V

* INPUT PAIR
* The pair shares one n-well tied to the tail, so |Vt| stays at its zero-bias value and the tail keeps
* 0.19 V at slow_cold, 1.08 V with TIA_OUT at 0.50 V. Each source resistor then acts as n times its value.
xmr POP REF sref tail sg13_lv_pmos w=40u l=2u ng=4 as=12p ad=12p ps=80.6u pd=80.6u  ; weak inversion, gm/Id near 29 /V at 0.5 uA
xmi PON TIA_OUT sin tail sg13_lv_pmos w=40u l=2u ng=4 as=12p ad=12p ps=80.6u pd=80.6u  ; matched to xmr
xrsr tail sref VSS rhigh w=1u l=46u b=0  ; 68 kOhm, n*Rs about 1/gm for twice the linear range
xrsi tail sin VSS rhigh w=1u l=46u b=0

* LOADS
xrlp POP VSS VSS rhigh w=1u l=406u b=0  ; 600 kOhm, 0.3 V at 0.5 uA and 12 dB with the degeneration
xrln PON VSS VSS rhigh w=1u l=406u b=0

* BASELINE FILTER
xrf1 TIA_OUT f1 VSS rhigh w=0.5u l=1235u b=0  ; 4 MOhm a segment, 32 MOhm in all
xrf2 f1 f2 VSS rhigh w=0.5u l=1235u b=0
xrf3 f2 f3 VSS rhigh w=0.5u l=1235u b=0
xrf4 f3 f4 VSS rhigh w=0.5u l=1235u b=0
xrf5 f4 f5 VSS rhigh w=0.5u l=1235u b=0
xrf6 f5 f6 VSS rhigh w=0.5u l=1235u b=0
xrf7 f6 f7 VSS rhigh w=0.5u l=1235u b=0
xrf8 f7 REF VSS rhigh w=0.5u l=1235u b=0
xcf1 REF VSS cap_cmim w=53.25u l=53.25u  ; 17 pF in four, 0.54 ms with R_LP at tt
xcf2 REF VSS cap_cmim w=53.25u l=53.25u  ; one 106.5 um MIM would break MIM.g (5625 um2)
xcf3 REF VSS cap_cmim w=53.25u l=53.25u
xcf4 REF VSS cap_cmim w=53.25u l=53.25u

* FAST SETTLE
xms TIA_OUT POR REF VSS sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; 2 um2 keeps the opening step on REF under 0.5 mV
.ends

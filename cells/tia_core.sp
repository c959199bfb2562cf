.subckt tia_core VDD VSS IN TIA_OUT FB VAGC TRIM3 TRIM2 TRIM1 TRIM0 IBT IBC
* INPUT DEVICE AND CASCODE
xm1 d1 IN VSS VSS sg13_lv_nmos w=12u l=4u ng=4 as=3.6p ad=3.6p ps=24.6u pd=24.6u         ; long for the 0.2 V threshold, wide for weak inversion at 2.5 uA
xmc TIA_OUT vcas d1 VSS sg13_lv_nmos w=6u l=1u ng=6 as=1.8p ad=1.8p ps=14u pd=14u       ; six 1u/1u units

* PMOS LOAD AND REFERENCE
* The load's gate is filtered, so the bias core's noise is not copied 25 times into TIA_OUT. Two
* leakage paths would carry the supply through xrfil onto the filtered gate: the resistor's own body,
* so xrfil lies in an n-well tied to VDD, and the load's gate tunnelling, so the load is cascoded to
* hold its gate-drain voltage.
xmpd IBT IBT VDD VDD sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u           ; reference diode, one 1u/4u unit
xrfil IBT pgate VDD rhigh w=0.5u l=6000u b=0                                           ; 19 MOhm
xcfil1 pgate VDD cap_cmim w=58u l=58u                                                 ; 10 pF in two, 0.8 kHz with xrfil
xcfil2 pgate VDD cap_cmim w=58u l=58u                                                 ; one 82 um MIM would break MIM.g (5625 um2)
xmpl ld pgate VDD VDD sg13_lv_pmos w=25u l=4u ng=25 as=7.5p ad=7.5p ps=65u pd=65u       ; 25 units, 2.5 uA
xmpc TIA_OUT IBC ld VDD sg13_lv_pmos w=25u l=1u ng=5 as=7.5p ad=7.5p ps=35u pd=35u        ; load cascode
xmcm vcas pgate VDD VDD sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u         ; one unit, 100 nA into the cascode replica
xpcd IBC IBC VDD VDD sg13_lv_pmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u       ; a 1600th of xmpc's density, so the load keeps about 0.15 V

* CASCODE GATE
xmc1 vcas vcas nc1 VSS sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u     ; four units in series, a 24th of xmc
xmc2 nc1 vcas nc2 VSS sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmc3 nc2 vcas nc3 VSS sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmc4 nc3 vcas nc VSS sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrc nc VSS VSS rhigh w=0.5u l=340u b=0                                                 ; puts M1's drain near 0.1 V, about 4 kT/q, to keep it saturated in weak inversion
xcv vcas VSS cap_cmim w=10u l=10u                                                     ; quiets the cascode gate

* FEEDBACK RESISTOR, TRIMMED
* Every segment is a whole number of unit bars, 0.5 um by 14.8 um, drawn side by side. The kit's rhigh
* model reads 1360 ohm/sq on w - 0.08 um, so a unit is 35 squares.
* The switched segments sit at the FB end, smallest first. A switch that is on passes gate tunnelling
* current that follows VDD, and that current leaves through the unbypassed Rf between the switch and
* FB, which this order keeps to seven units at most.
xr0 FB r0 VSS rhigh w=0.5u l=14.8u b=0                ; one unit, a 0.35 dB step at tt
xr1 r0 r1 VSS rhigh w=0.5u l=29.6u b=0                ; 2 units
xr2 r1 r2 VSS rhigh w=0.5u l=59.2u b=0                ; 4 units
xr3 r2 r3 VSS rhigh w=0.5u l=118.4u b=0               ; 8 units, so code 0 reads over 120 dBOhm at bcs and 27 C
xrb r3 IN VSS rhigh w=0.5u l=251.6u b=0               ; 17 units, so code 15 reads under 120 dBOhm at wcs and 27 C
xs0 FB TRIM0 r0 VSS sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u     ; bypass, 1.2 kOhm at slow_cold; 2 um2 of gate keeps tunnelling under 3 nA at fast_hot
xs1 r0 TRIM1 r1 VSS sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs2 r1 TRIM2 r2 VSS sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs3 r2 TRIM3 r3 VSS sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* GAIN CONTROL AND FEEDBACK CAPACITOR
xmt FB VAGC IN VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u    ; 50 to 70 kOhm at VAGC 0.85 to 0.90 V at slow_cold even with IN at 0.40 V
xcf FB IN cap_cmim w=40.8u l=40.8u                                            ; 2.5 pF

.ends

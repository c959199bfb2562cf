.subckt tia_core VDD VSS IN TIA_OUT FB VAGC TRIM3 TRIM2 TRIM1 TRIM0 IBT IBC
* INPUT DEVICE AND CASCODE
xm1 d1 IN VSS VSS sg13_lv_nmos w=12u l=4u ng=4 as=3.6p ad=3.6p ps=24.6u pd=24.6u         ; long for the 0.2 V threshold, wide for weak inversion at 2.5 uA
xmc TIA_OUT vcas d1 VSS sg13_lv_nmos w=6u l=1u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u     ; same current density as its replica xmc1

* PMOS LOAD, 25 TIMES IBT
xmpd IBT IBT VDD VDD sg13_lv_pmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u         ; reference diode, long for matching
xmpl TIA_OUT IBT VDD VDD sg13_lv_pmos w=50u l=8u ng=10 as=15p ad=15p ps=100.6u pd=100.6u  ; 2.5 uA, long for output resistance

* CASCODE GATE
xmcd IBC IBC VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u         ; reference diode for IBC
xmcm vcas IBC VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u         ; 100 nA into the replica stack
xmc1 vcas vcas nc VSS sg13_lv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u     ; cascode replica, one 25th of xmc
xrc nc VSS VSS rhigh w=0.5u l=340u b=0                                                 ; puts M1's drain near 0.1 V, about 4 kT/q, to keep it saturated in weak inversion
xcv vcas VSS cap_cmim w=10u l=10u                                                     ; quiets the cascode gate

* FEEDBACK RESISTOR, TRIMMED
* The kit's rhigh model reads 1360 ohm/sq on w - 0.08 um, so squares are counted on 0.42 um here.
xrb FB r3 VSS rhigh w=0.5u l=247u b=0                 ; 588 squares, so code 15 reads under 120 dBOhm at wcs and 27 C
xr3 r3 r2 VSS rhigh w=0.5u l=118.4u b=0               ; 282 squares, so code 0 reads over 120 dBOhm at bcs and 27 C
xr2 r2 r1 VSS rhigh w=0.5u l=59.2u b=0                ; 141 squares
xr1 r1 r0 VSS rhigh w=0.5u l=29.6u b=0                ; 70 squares
xr0 r0 IN VSS rhigh w=0.5u l=14.8u b=0                ; 35 squares, a 0.35 dB step at tt
xs3 r3 TRIM3 r2 VSS sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u     ; bypass, 1.2 kOhm at slow_cold; 2 um2 of gate keeps tunnelling under 3 nA at fast_hot
xs2 r2 TRIM2 r1 VSS sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs1 r1 TRIM1 r0 VSS sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs0 r0 TRIM0 IN VSS sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* GAIN CONTROL AND FEEDBACK CAPACITOR
xmt FB VAGC IN VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u    ; 50 to 70 kOhm at VAGC 0.85 to 0.90 V at slow_cold even with IN at 0.40 V
xcf FB IN cap_cmim w=40.8u l=40.8u                                            ; 2.5 pF

* WIRE LOADS
xw1 IN VSS cparasitic c=15f
xw2 TIA_OUT VSS cparasitic c=10f
xw3 FB VSS cparasitic c=10f
.ends

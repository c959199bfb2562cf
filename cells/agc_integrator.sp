.subckt agc_integrator VDD VSS VPK VREF POR VAGC IBA
* BIAS MIRROR
xpb IBA IBA VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u          ; reference diode, 100 nA
xpt tail IBA VDD VDD sg13_lv_pmos w=1u l=40u as=0.3p ad=0.3p ps=2.6u pd=2.6u         ; 20 nA pair tail
xpi inr IBA VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u           ; 100 nA into the IN replica
xpr vbot IBA VDD VDD sg13_lv_pmos w=1u l=40u as=0.3p ad=0.3p ps=2.6u pd=2.6u         ; bottom replica current
xpq vtop IBA VDD VDD sg13_lv_pmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u          ; top replica current

* REPLICA OF IN
xni inr inr VSS VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u          ; M1's current density, so inr sits at IN

* RANGE REPLICAS OF MT
xmb vbot vbot inr VSS sg13_lv_nmos w=20u l=8u ng=20 as=6p ad=6p ps=42u pd=42u        ; 20 copies of MT, diode-connected in weak inversion: MT near 30 Rf at this gate voltage
xmt vtop vtop inr VSS sg13_lv_nmos w=1u l=40u as=0.3p ad=0.3p ps=2.6u pd=2.6u         ; MT lengthened five times: sets the top where MT is several times 1/gm of M1

* TRANSCONDUCTOR
xin_p dp VPK tail tail sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u        ; weak inversion, well tied to the tail
xin_r dr VREF tail tail sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xdp dp dp VSS VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u             ; diodes, 20 times the output mirrors
xdr dr dr VSS VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* UP PATH, SOURCED FROM THE TOP RAIL
xmu1 up1 dr VSS VSS sg13_lv_nmos w=0.5u l=10u as=0.15p ad=0.15p ps=1.6u pd=1.6u     ; one twentieth of the VREF-side current
xpu1 up1 up1 vtop vtop sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpu2 VAGC up1 vtop vtop sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u       ; stops sourcing as VAGC reaches vtop

* DOWN PATH, SUNK INTO THE BOTTOM RAIL
xmd1 dn1 dp VSS VSS sg13_lv_nmos w=0.5u l=10u as=0.15p ad=0.15p ps=1.6u pd=1.6u     ; one twentieth of the VPK-side current
xpd1 dn1 dn1 VDD VDD sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpd2 dn2 dn1 VDD VDD sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnd1 dn2 dn2 vbot VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnd2 VAGC dn2 vbot VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u        ; stops sinking as VAGC reaches vbot

* INTEGRATING CAPACITOR AND PRESET
xci VAGC VSS cap_cmim w=141u l=141u                                                   ; 30 pF, 2 ms with the 15 nS transconductor
xsw VAGC POR vbot VSS sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u         ; preset to the bottom while POR is high

* WIRE LOADS
xw1 VAGC VSS cparasitic c=20f
xw2 VPK VSS cparasitic c=5f
.ends

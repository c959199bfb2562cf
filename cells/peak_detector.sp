.subckt peak_detector VDD VSS POP PON VREF VPK POR IBK
* BIAS MIRROR
xpb IBK IBK VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u            ; reference diode, 100 nA
xta ta IBK VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u             ; 100 nA, signal pair
xtb tb IBK VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u             ; 100 nA, hold pair
xtc tc IBK VDD VDD sg13_lv_pmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u            ; 50 nA, clamp pair
xtr nref IBK VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u           ; 100 nA for the bleed reference

* DIFFERENCE PAIRS, ERROR = (POP - PON) - VPK
xa1 nn POP sa1 ta sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u              ; weak inversion, well on the tail
xa2 np PON sa2 ta sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xra1 sa1 ta VSS rhigh w=0.5u l=600u b=0                                                 ; 2 MOhm degeneration, linear to about 200 mV
xra2 sa2 ta VSS rhigh w=0.5u l=600u b=0
xb1 np VPK sb1 tb sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u              ; copy of the signal pair, so the balance is linear
xb2 nn VSS sb2 tb sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrb1 sb1 tb VSS rhigh w=0.5u l=600u b=0
xrb2 sb2 tb VSS rhigh w=0.5u l=600u b=0

* RECTIFIED ERROR CURRENT
xdn nn nn VSS VSS sg13_lv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmn np nn VSS VSS sg13_lv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xdp np np VSS VSS sg13_lv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u              ; low Vgs keeps the hold pair saturated; carries only a positive error
xmc pc np VSS VSS sg13_lv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpc pc pc VDD VDD sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpo VPK pc VDD VDD sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u             ; four times the error into the hold capacitor, 5 us tracking

* HOLD CAPACITOR, BLEED AND RESET
xch VPK VSS cap_cmim w=81.6u l=81.6u                                                   ; 10 pF
xdr nref nref VSS VSS sg13_lv_nmos w=20u l=1u ng=4 as=6p ad=6p ps=42u pd=42u          ; wide reference for a small bleed
xbl VPK nref VSS VSS sg13_lv_nmos w=0.15u l=40u as=0.05p ad=0.05p ps=1u pd=1u         ; 150 pA, about 10 % of 150 mV each period
xrs VPK POR VSS VSS sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u            ; reset while POR is high

* CLAMP AT ABOUT 1.3 VREF
xc1 cq1 VPK tc tc sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u              ; four times wider: n Ut ln 4, about 47 mV of offset
xc2 cq2 VREF tc tc sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdc1 cq1 cq1 VSS VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmc1 cq2 cq1 VSS VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdc2 cq2 cq2 VSS VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u           ; conducts once VPK passes the clamp
xcs VPK cq2 VSS VSS sg13_lv_nmos w=10u l=4u ng=2 as=3p ad=3p ps=22u pd=22u            ; sinks ten times the clamp error

* WIRE LOADS
xw1 VPK VSS cparasitic c=5f
xw2 POP VSS cparasitic c=5f
xw3 PON VSS cparasitic c=5f
.ends

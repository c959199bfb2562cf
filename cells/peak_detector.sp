.subckt peak_detector VDD VSS POP PON VREF VPK POR IBK IATK
* BIAS MIRROR
xpb IBK IBK VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u            ; reference diode, 100 nA
xta ta IBK VDD VDD sg13_lv_pmos w=2u l=8u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u       ; 200 nA, signal pair, two units
xtb tb IBK VDD VDD sg13_lv_pmos w=2u l=8u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u       ; 200 nA, hold pair, two units
xtc tc IBK VDD VDD sg13_lv_pmos w=2u l=8u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u       ; 200 nA, clamp pair
xtr nref IBK VDD VDD sg13_lv_pmos w=1u l=80u as=0.3p ad=0.3p ps=2.6u pd=2.6u          ; 10 nA for the bleed reference
xtf tf IBK VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u             ; 100 nA, pulse gate of the re-acquisition

* LEVEL SHIFT OF THE HOLD PAIR
xpf1 vpks IBK VDD VDD sg13_lv_pmos w=1u l=40u as=0.3p ad=0.3p ps=2.6u pd=2.6u         ; 20 nA
xpf2 vzs IBK VDD VDD sg13_lv_pmos w=1u l=40u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xf1 VSS VPK vpks vpks sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u          ; matched followers lift VPK and VSS to the signal pair's level
xf2 VSS VSS vzs vzs sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* DIFFERENCE PAIRS, ERROR = (POP - PON) - VPK
* With 200 nA tails both pairs stay linear past the post amplifier's saturated swing of about 0.5 V.
* At 100 nA the hold pair ran out of range near 0.2 V, below the attack trip, so a sample whose tails
* favoured the hold pair balanced there during an overload and the loop never left it.
xa1 nn POP sa1 ta sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u              ; weak inversion, well on the tail
xa2 np PON sa2 ta sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xra1 sa1 ta VSS rhigh w=0.5u l=600u b=0                                                 ; 2 MOhm degeneration
xra2 sa2 ta VSS rhigh w=0.5u l=600u b=0
xb1 np vpks sb1 tb sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u              ; copy of the signal pair, so the balance is linear
xb2 nn vzs sb2 tb sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrb1 sb1 tb VSS rhigh w=0.5u l=600u b=0
xrb2 sb2 tb VSS rhigh w=0.5u l=600u b=0

* RECTIFIED ERROR CURRENT
xdn nn nn VSS VSS sg13_lv_nmos w=4u l=16u as=1.2p ad=1.2p ps=8.6u pd=8.6u              ; long for output resistance, np is a high-gain node
xmn np nn VSS VSS sg13_lv_nmos w=4u l=16u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* A 0.6 nA sink holds np low at zero error, so the operating point has one clear state with the
* rectifier off. It costs about 2 mV of tracking error.
xoff1 np nref no VSS sg13_lv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xoff2 no nref VSS VSS sg13_lv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xq pc np ql VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u         ; on once np rises; short, so it leaks only pA with np at VSS
* The charge current is limited to about 20 nA times four, 8 mV/us on the hold, because np swings far
* on a large error and an unlimited charge overshoots the peak by tens of mV.
xlim ql nref VSS VSS sg13_lv_nmos w=16u l=16u ng=16 as=4.8p ad=4.8p ps=34u pd=34u     ; sixteen units of the bleed reference, 20 nA
xpc pc pc VDD VDD sg13_lv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* The pull-up takes the first 0.6 nA of xq, so its leakage at ff, 70 C does not reach VPK.
xnu1 pu nref nu VSS sg13_lv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u          ; two units of the bleed reference in series, 0.6 nA
xnu2 nu nref VSS VSS sg13_lv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpud pu pu VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpu pc pu VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* The output is narrow, because sg13_lv_pmos leaks about 30 pA/um at zero drive at ff, 70 C, and the
* output's leakage into VPK must stay well under the bleed.
xpo1 po pc VDD VDD sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u            ; four times the error into the hold capacitor, 80 nA at most with xlim
xpo2 VPK pc po VDD sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* ATTACK COPY
xqa IATK np qa VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u       ; follows xq, and its own limit sets the attack current
xlima qa nref VSS VSS sg13_lv_nmos w=32u l=16u ng=32 as=9.6p ad=9.6p ps=66u pd=66u     ; 32 units of the bleed reference, 40 nA

* HOLD CAPACITOR, BLEED AND RESET
xch VPK VSS cap_cmim w=81.6u l=81.6u                                                   ; 10 pF
xdr nref nref VSS VSS sg13_lv_nmos w=8u l=16u ng=8 as=2.4p ad=2.4p ps=18u pd=18u       ; eight units of 1u/16u
* The bleed is a stack of eight 1u/16u units against eight in parallel in xdr, so 1/64 of 10 nA
* (156 pA, 16 mV a period on 10 pF) is set by matched units. A single narrow device does not hold the
* ratio, because its threshold moves with width.
xbl1 VPK nref b1 VSS sg13_lv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbl2 b1 nref b2 VSS sg13_lv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbl3 b2 nref b3 VSS sg13_lv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbl4 b3 nref b4 VSS sg13_lv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbl5 b4 nref b5 VSS sg13_lv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbl6 b5 nref b6 VSS sg13_lv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbl7 b6 nref b7 VSS sg13_lv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbl8 b7 nref VSS VSS sg13_lv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* Every NMOS on VPK is 0.13 um long and narrow. At zero gate drive sg13_lv_nmos leaks about 0.1 nA/um
* at tt and 3 nA/um at ff, 70 C for any L of 0.3 um or more, which would swamp the 156 pA bleed.
xrs1 VPK POR rs VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u     ; reset while POR is high; a stack of two leaks far less than one
xrs2 rs POR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* CLAMP AT ABOUT 1.3 VREF
xc1 cq1 VPK tc tc sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u              ; four times wider: n Ut ln 4, about 47 mV of offset
xc2 cq2 VREF tc tc sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdc1 cq1 cq1 VSS VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmc1 cq2 cq1 VSS VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdc2 cq2 cq2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u     ; conducts once VPK passes the clamp, matched to xcs
* Four sink stacks on 200 nA sink about 400 nA at full drive, so even a sample whose 0.13 um mirror
* is weak holds the hold against the 80 nA of the charge path. With one stack on 50 nA some samples
* let an overload charge the hold to 0.47 V, and it was still near 0.3 V a period later.
xcs1 VPK cq2 cs VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u     ; clamp sinks, stacked like the reset
xcs2 cs cq2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcs3 VPK cq2 cs3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcs4 cs3 cq2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcs5 VPK cq2 cs5 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcs6 cs5 cq2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcs7 VPK cq2 cs7 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcs8 cs7 cq2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* RE-ACQUISITION AT EACH PULSE
* After an overload the held peak stays at the clamp for several periods while the pulses have
* already come down, and the integrator keeps cutting the gain. So each pulse first pulls the hold
* down, and the charge path then takes it back up to the pulse's own peak. The sink opens once
* POP - PON passes about 0.45 VREF and closes when a fixed 40 nA has run the timer node tm down, about
* 10 us later. Both the sink and the timer currents come from the bleed reference, so the charge
* taken (about 40 mV) is set by matched long devices and not by the pulse. Copies of the gate
* current in 0.13 um devices ran the timer for 45 us in one slow_cold sample and took only 17 mV a
* pulse in another.
* A sink left on for the whole pulse follows its drooping top and lifts the regulated peak by 0.4 to
* 1.3 dB over corners.
xg1 gq1 POP tf tf sg13_lv_pmos w=8u l=4u as=2.4p ad=2.4p ps=16.6u pd=16.6u             ; eight times wider, so the gate opens 70 mV above zero
xg2 gq2 PON tf tf sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xgd1 gq1 gq1 VSS VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xgm gq2 gq1 VSS VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u              ; gq2 swings from rail to rail, a logic level for the switches
xgc tm gq2 gs VSS sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u           ; timer switch
xgs gs nref VSS VSS sg13_lv_nmos w=32u l=16u ng=32 as=9.6p ad=9.6p ps=66u pd=66u     ; 32 units of the bleed reference, 40 nA runs the timer down
xtu tm IBK VDD VDD sg13_lv_pmos w=1u l=80u as=0.3p ad=0.3p ps=2.6u pd=2.6u             ; 10 nA recharges the timer within 100 us
xct tm VSS cap_cmim w=18u l=18u                                                        ; 0.5 pF, about 10 us at 1.08 V
xfs1 VPK tm fs1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u      ; timed switch on the hold
xfs2 fs1 gq2 fs2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u     ; two gate switches in series, so the idle stack leaks like the reset
xfs3 fs2 gq2 fs3 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xfsr fs3 nref VSS VSS sg13_lv_nmos w=32u l=16u ng=32 as=9.6p ad=9.6p ps=66u pd=66u   ; 32 units of the bleed reference, 40 nA off the hold

* WIRE LOADS
xw1 VPK VSS cparasitic c=5f
xw4 rs VSS cparasitic c=2f
xw5 cs VSS cparasitic c=2f
xw15 cs3 VSS cparasitic c=2f
xw16 cs5 VSS cparasitic c=2f
xw17 cs7 VSS cparasitic c=2f
xw2 POP VSS cparasitic c=5f
xw3 PON VSS cparasitic c=5f
xw6 qa VSS cparasitic c=2f
xw7 gq1 VSS cparasitic c=3f
xw8 gq2 VSS cparasitic c=3f
xw9 tm VSS cparasitic c=5f
xw10 fs1 VSS cparasitic c=2f
xw11 fs2 VSS cparasitic c=2f
xw12 fs3 VSS cparasitic c=2f
xw14 gs VSS cparasitic c=2f
.ends

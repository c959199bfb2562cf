.subckt agc_integrator VDD VSS VPK VREF POR VAGC IBA IATK
* BIAS FROM IBA
xref IBA IBA VDD VDD sg13_lv_pmos w=10u l=8u ng=10 as=3.0p ad=3.0p ps=26.0u pd=26.0u    ; ten units of 10 nA from IBA
xtop_feed top IBA VDD VDD sg13_lv_pmos w=8u l=8u ng=8 as=2.4p ad=2.4p ps=20.8u pd=20.8u    ; 80 nA, most of it into the top stack
xbottom_feed bottom_sense IBA VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u    ; 10 nA into the bottom replica
xsink_feed sink_high IBA VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u    ; 10 nA for the NMOS sinks
xsink_diode2 sink_high sink_high sink_low VSS sg13_lv_nmos w=5u l=32u ng=10 as=1.5p ad=1.5p ps=16.0u pd=16.0u    ; 1 nA a unit, cascoded stack
xsink_diode1 sink_low sink_low VSS VSS sg13_lv_nmos w=5u l=32u ng=10 as=1.5p ad=1.5p ps=16.0u pd=16.0u
xtail1 tail1 IBA VDD VDD sg13_lv_pmos w=1u l=70u as=0.3p ad=0.3p ps=2.6u pd=2.6u    ; about 1.1 nA a pair sets 19 nS
xtail2 tail2 IBA VDD VDD sg13_lv_pmos w=1u l=70u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcmp_tail cmp_tail IBA VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u    ; 10 nA, so attack_on swings within a few us
xab_source ab_high IBA VDD VDD sg13_lv_pmos w=1u l=80u as=0.3p ad=0.3p ps=2.6u pd=2.6u    ; about 1 nA sets the class AB rest current

* REPLICA OF IN
* IBA follows rppd while M1's bias follows rhigh, so in_replica sits 35 mV below IN at fast_hot
* and 2 mV above at slow_cold. The top stack carries margin for that.
xinr1 in_replica in_replica inr1 VSS sg13_lv_nmos w=3u l=4u as=0.9p ad=0.9p ps=6.6u pd=6.6u    ; M1 fingers in series near M1's current density
xinr2 inr1 in_replica inr2 VSS sg13_lv_nmos w=3u l=4u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xinr3 inr2 in_replica inr3 VSS sg13_lv_nmos w=3u l=4u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xinr4 inr3 in_replica inr4 VSS sg13_lv_nmos w=3u l=4u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xinr5 inr4 in_replica inr5 VSS sg13_lv_nmos w=3u l=4u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xinr6 inr5 in_replica inr6 VSS sg13_lv_nmos w=3u l=4u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xinr7 inr6 in_replica VSS VSS sg13_lv_nmos w=3u l=4u as=0.9p ad=0.9p ps=6.6u pd=6.6u

* BOTTOM REPLICA
xbottom_rep bottom_sense bottom in_replica VSS sg13_lv_nmos w=12u l=8u ng=6 as=3.6p ad=3.6p ps=27.6u pd=27.6u    ; six MT units at about 1.7 nA each, about 30 MOhm for MT
xbottom_follow VDD bottom_sense bottom VSS sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u    ; buffers the bottom rail
xbottom_sink2 bottom sink_high bottom_sink VSS sg13_lv_nmos w=10u l=32u ng=20 as=3.0p ad=3.0p ps=32.0u pd=32.0u    ; 20 nA, keeps the follower on while the down path returns current
xbottom_sink1 bottom_sink sink_low VSS VSS sg13_lv_nmos w=10u l=32u ng=20 as=3.0p ad=3.0p ps=32.0u pd=32.0u
xcx bottom_sense VSS cap_cmim w=26u l=26u    ; 1 pF, compensates the replica loop

* TOP REPLICA
xtop1 top top top1 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u    ; 22 MT units in series, MT near 60 kOhm at the rail
xtop2 top1 top top2 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop3 top2 top top3 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop4 top3 top top4 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop5 top4 top top5 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop6 top5 top top6 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop7 top6 top top7 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop8 top7 top top8 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop9 top8 top top9 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop10 top9 top top10 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop11 top10 top top11 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop12 top11 top top12 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop13 top12 top top13 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop14 top13 top top14 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop15 top14 top top15 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop16 top15 top top16 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop17 top16 top top17 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop18 top17 top top18 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop19 top18 top top19 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop20 top19 top top20 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop21 top20 top top21 VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtop22 top21 top in_replica VSS sg13_lv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* TRANSCONDUCTOR
* Every NMOS mirror at these currents is 0.5 um by 32 um and cascoded. A wider or shorter
* device sits near zero Vgs at ff 70 C and loses half its ratio to drain-induced barrier lowering.
xpk1 side_pk VPK tail1 tail1 sg13_lv_pmos w=5u l=16u ng=5 as=1.5p ad=1.5p ps=13.0u pd=13.0u    ; doublet, 5:1 offsets widen the linear range
xref1 side_ref VREF tail1 tail1 sg13_lv_pmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpk2 side_pk VPK tail2 tail2 sg13_lv_pmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xref2 side_ref VREF tail2 tail2 sg13_lv_pmos w=5u l=16u ng=5 as=1.5p ad=1.5p ps=13.0u pd=13.0u
xpk_diode side_pk side_pk VSS VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u    ; long and narrow so Vgs stays well above zero at ff 70 C
xref_diode side_ref side_ref VSS VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xref_pull2 ref_flip sink_high ref_mid VSS sg13_lv_nmos w=2u l=32u as=0.6p ad=0.6p ps=4.6u pd=4.6u    ; wide cascode holds ref_mid at or above the diode voltage
xref_pull1 ref_mid side_ref VSS VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xref_flip ref_flip ref_flip VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xref_push sum ref_flip VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpk_pull2 sum sink_high pk_mid VSS sg13_lv_nmos w=2u l=32u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpk_pull1 pk_mid side_pk VSS VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* CLASS AB SPLIT
* The net current I(VREF side) - I(VPK side) lands on sum and leaves through one split device only,
* so the rail that stops the active path is not fought by a standing current from the other path.
xab_n ab_high ab_high ab_mid VSS sg13_lv_nmos w=10u l=8u ng=10 as=3.0p ad=3.0p ps=26.0u pd=26.0u    ; ten times the split devices, rest current near 0.1 nA
xab_p ab_low ab_low ab_mid ab_mid sg13_lv_pmos w=10u l=8u ng=10 as=3.0p ad=3.0p ps=26.0u pd=26.0u
xab_foot2 ab_low ab_low ab_foot VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xab_foot1 ab_foot ab_foot VSS VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsplit_n down_src ab_high sum VSS sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u    ; conducts only while VPK is below VREF
xsplit_p up_src ab_low sum sum sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u    ; conducts only while VPK is above VREF

* UP PATH
xup_diode2 up_src up_src up_low VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xup_diode1 up_low up_low VSS VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xup_pull2 up_gate up_src up_mid VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xup_pull1 up_mid up_low VSS VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xup_diode up_gate up_gate top top sg13_lv_pmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xup_out VAGC up_gate top top sg13_lv_pmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u    ; source on the top rail, so the current stops as VAGC reaches it

* DOWN PATH
xdown_diode_p down_src down_src VDD VDD sg13_lv_pmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u    ; wide for headroom at slow_cold
xdown_push down_gate down_src VDD VDD sg13_lv_pmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xdown_diode2 down_gate down_gate down_low VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xdown_diode1 down_low down_low bottom VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xdown_out2 VAGC down_gate down_mid VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u    ; source stack on the bottom rail, so the current stops there
xdown_out1 down_mid down_low bottom VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ATTACK PATH
* IATK draws a copy of the peak detector's charge current, and the attack passes it on while the
* hold is above the trip near 1.25 VREF, just under the clamp. During an overload the clamp holds the
* hold near 1.3 VREF while the charge path runs, so the attack flows through each overload pulse and
* stops with it. Near the regulated level the copy is small, so the attack fades as the pulses come
* down. Tripping on the held value alone kept the attack on for several periods after an overload.
xcmp_pk cmp_diode VPK cmp_tail cmp_tail sg13_lv_pmos w=3u l=4u ng=3 as=0.9p ad=0.9p ps=7.8u pd=7.8u    ; 3:1, n Ut ln 3 or about 37 mV above VREF, under the clamp
xcmp_ref attack_on VREF cmp_tail cmp_tail sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcmp_diode cmp_diode cmp_diode VSS VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xcmp_out attack_on cmp_diode VSS VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xattack_steer attack_gate attack_on IATK VSS sg13_lv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u    ; steers the copy into VAGC above the trip
xattack_dump VDD VREF IATK VSS sg13_lv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u    ; VREF sits mid-swing of attack_on
* The attack has its own mirror from VDD. Through the up path it drew twice its current from the top
* rail, which has only 80 nA, so the rail fell to VAGC and the attack stopped a few us after it began.
* Above the top rail xup_out conducts backwards and holds VAGC there.
xattack_diode attack_gate attack_gate VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xattack_out VAGC attack_gate VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u    ; 1:1, narrow so its leakage into VAGC stays near 30 pA at ff 70 C

* INTEGRATOR AND PRESET
xcint VAGC VSS cap_cmim w=219u l=219u    ; 72 pF, tau 3.8 ms with 19 nS, for the loop gain from pulse to pulse at ff, 0 C
xpor_inv_p por_b POR VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpor_inv_n por_b POR VSS VSS sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpreset_switch preset por_b VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u    ; on while POR is high
xpreset_follow preset down_low VAGC VSS sg13_lv_nmos w=0.5u l=32u as=0.15p ad=0.15p ps=1.6u pd=1.6u    ; matches the lower down diode, so POR leaves VAGC within 10 mV of the bottom rail

* WIRE LOADS
xw1 VAGC VSS cparasitic c=30f
xw2 VPK VSS cparasitic c=10f
xw3 attack_gate VSS cparasitic c=5f
.ends

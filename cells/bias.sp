.subckt bias VDD VSS POR IBT IBC IBP IBK IBA IBB

* RHIGH MULTIPLIER
xna1 gate_a gate_a VSS VSS sg13_lv_nmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u                  ; unit, weak inversion at 100 nA
xna2 drain_a gate_a res_a VSS sg13_lv_nmos w=32u l=8u ng=8 as=9.6p ad=9.6p ps=68u pd=68u          ; eight units, n Ut ln 8 across the resistor
xnac pgate_a casc_a drain_a VSS sg13_lv_nmos w=16u l=4u ng=4 as=4.8p ad=4.8p ps=34u pd=34u        ; cascode keeps xna2 off the supply
xra res_a VSS VSS rhigh w=0.5u l=202u b=0                                                          ; 600 kOhm, 100 nA at tt
xpa1 pgate_a pgate_a VDD VDD sg13_lv_pmos w=8u l=8u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xpa2 gate_a pgate_a VDD VDD sg13_lv_pmos w=8u l=8u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* CASCODE BIAS A
xpa3 casc_a pgate_a VDD VDD sg13_lv_pmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u                ; 25 nA
xnab casc_a casc_a stack_a VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnas stack_a stack_a VSS VSS sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u               ; quarter unit at quarter current, so the sinks see xna1's Vds

* START-UP A
* start_a rises with VDD through the capacitor and is cleared once the loop runs, so nothing flows afterwards.
xcsa VDD start_a cap_cmim w=10u l=10u                                                              ; 150 fF
xnsa pgate_a start_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u          ; short channel, so it leaks little once off
xnda start_a casc_a VSS VSS sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u                ; gate on the cascode bias, well above threshold, so start_a is held firmly

* RPPD MULTIPLIER
xnb1 gate_b gate_b VSS VSS sg13_lv_nmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnb2 drain_b gate_b res_b VSS sg13_lv_nmos w=32u l=8u ng=8 as=9.6p ad=9.6p ps=68u pd=68u
xnbc pgate_b casc_b drain_b VSS sg13_lv_nmos w=16u l=4u ng=4 as=4.8p ad=4.8p ps=34u pd=34u
xrb res_b VSS VSS rppd w=0.5u l=1280u b=0                                                          ; 620 kOhm in one bar, since joints between segments stalled the solver
xpb1 pgate_b pgate_b VDD VDD sg13_lv_pmos w=8u l=8u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xpb2 gate_b pgate_b VDD VDD sg13_lv_pmos w=8u l=8u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* CASCODE BIAS B
xpb3 casc_b pgate_b VDD VDD sg13_lv_pmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnbb casc_b casc_b stack_b VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnbs stack_b stack_b VSS VSS sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* START-UP B
xcsb VDD start_b cap_cmim w=10u l=10u
xnsb pgate_b start_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xndb start_b casc_b VSS VSS sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* OUTPUT SINKS, CASCODED
xst ibt_s gate_a VSS VSS sg13_lv_nmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u                   ; copies xna1
xct IBT casc_a ibt_s VSS sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u                    ; holds within 0.5 % over supply and pin voltage
xsc ibc_s gate_a VSS VSS sg13_lv_nmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcc IBC casc_a ibc_s VSS sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsp ibp_s gate_a VSS VSS sg13_lv_nmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcp IBP casc_a ibp_s VSS sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsb ibb_s gate_a VSS VSS sg13_lv_nmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcb IBB casc_a ibb_s VSS sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsk ibk_s gate_b VSS VSS sg13_lv_nmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xck IBK casc_b ibk_s VSS sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsa iba_s gate_b VSS VSS sg13_lv_nmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xca IBA casc_b iba_s VSS sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* POWER-ON DELAY
* The delay's PMOS gates hang on their own diode, so their 2.5 pF stays off pgate_b.
xnr pgate_r gate_b VSS VSS sg13_lv_nmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u                  ; 10 nA
xpr0 pgate_r pgate_r VDD VDD sg13_lv_pmos w=0.8u l=8u as=0.24p ad=0.24p ps=2.2u pd=2.2u            ; core density, so pgate_r matches pgate_b
* While VDD rises faster than the charge current can follow, the clamp holds ramp about 0.27 V below VDD,
* so the delay starts only once the supply has settled. The trip lies nUt ln 20 above the clamp level.
xcr VSS ramp cap_cmim w=57.7u l=57.7u                                                              ; 5 pF, plates swapped so the model's series resistor sits on VSS
xpr1 ramp pgate_r q1 VDD sg13_lv_pmos w=0.5u l=97u as=0.15p ad=0.15p ps=1.6u pd=1.6u               ; six in series, about 0.15 nA
xpr2 q1 pgate_r q2 VDD sg13_lv_pmos w=0.5u l=97u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpr3 q2 pgate_r q3 VDD sg13_lv_pmos w=0.5u l=97u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpr4 q3 pgate_r q4 VDD sg13_lv_pmos w=0.5u l=97u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpr5 q4 pgate_r q5 VDD sg13_lv_pmos w=0.5u l=97u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpr6 q5 pgate_r VDD VDD sg13_lv_pmos w=0.5u l=97u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* SUPPLY-RISE CLAMP
xpc1 ramp ramp c1 VDD sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u                      ; ten in series, one fortieth of xpd
xpc2 c1 ramp c2 VDD sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpc3 c2 ramp c3 VDD sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpc4 c3 ramp c4 VDD sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpc5 c4 ramp c5 VDD sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpc6 c5 ramp c6 VDD sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpc7 c6 ramp c7 VDD sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpc8 c7 ramp c8 VDD sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpc9 c8 ramp c9 VDD sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpc10 c9 ramp VDD VDD sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* TRIP
xpd sense ramp VDD VDD sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpm mirror pgate_r VDD VDD sg13_lv_pmos w=0.5u l=50u as=0.15p ad=0.15p ps=1.6u pd=1.6u             ; about 1 nA
xnm mirror mirror VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xns sense mirror VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u                ; small gate, so the trip edge does not reach the references

* OUTPUT STAGES
xpi0 feed pgate_r VDD VDD sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u                  ; limits the first stage to about 12 nA
xpi1 hold sense feed VDD sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xni1 hold sense VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.1p ad=0.1p ps=1.3u pd=1.3u                  ; weak, so hold rises before sense reaches its slow tail
xpi2 POR hold VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.18p ad=0.18p ps=1.8u pd=1.8u                  ; drives about 60 fF in 1 us
xni2 POR hold VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* WIRE LOADS
xw1 POR VSS cparasitic c=20f
xw2 ramp VSS cparasitic c=5f
xw3 sense VSS cparasitic c=2f
xw4 hold VSS cparasitic c=2f
xw5 gate_a VSS cparasitic c=5f
xw6 gate_b VSS cparasitic c=5f
xw7 casc_a VSS cparasitic c=5f
xw8 casc_b VSS cparasitic c=5f
xw9 pgate_a VSS cparasitic c=3f
xw10 pgate_b VSS cparasitic c=3f
.ends

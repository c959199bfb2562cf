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
* xnka sits on res_a like xna2, so it outruns the slave xpka below about half the final current and
* loses above it. The kick is a ratio of like devices, so it holds at every corner and in DC.
xpka sense_a pgate_a VDD VDD sg13_lv_pmos w=0.5u l=8u as=0.15p ad=0.15p ps=1.6u pd=1.6u           ; one sixteenth of xpa1
xnka sense_a gate_a res_a VSS sg13_lv_nmos w=0.7u l=8u as=0.2p ad=0.2p ps=2u pd=2u                 ; 0.7/32 of xna2, crossover at 0.5 of the final current
xpia kick_a sense_a VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xnia kick_a sense_a VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xnsa pgate_a kick_a gate_a VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u           ; bridges pgate_a to gate_a, short channel, so it leaks little once off

* RPPD MULTIPLIER
xnb1 gate_b gate_b VSS VSS sg13_lv_nmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnb2 drain_b gate_b res_b VSS sg13_lv_nmos w=32u l=8u ng=8 as=9.6p ad=9.6p ps=68u pd=68u
xnbc pgate_b casc_b drain_b VSS sg13_lv_nmos w=16u l=4u ng=4 as=4.8p ad=4.8p ps=34u pd=34u
xrb1 res_b joint_b VSS rppd w=0.5u l=640u b=0                                                     ; 620 kOhm in two bars, since one 1280 um bar stalled the solver at the trip edge
xrb2 joint_b VSS VSS rppd w=0.5u l=640u b=0
xpb1 pgate_b pgate_b VDD VDD sg13_lv_pmos w=8u l=8u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xpb2 gate_b pgate_b VDD VDD sg13_lv_pmos w=8u l=8u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* CASCODE BIAS B
xpb3 casc_b pgate_b VDD VDD sg13_lv_pmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnbb casc_b casc_b stack_b VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnbs stack_b stack_b VSS VSS sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* START-UP B
xpkb sense_b pgate_b VDD VDD sg13_lv_pmos w=0.5u l=8u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnkb sense_b gate_b res_b VSS sg13_lv_nmos w=0.7u l=8u as=0.2p ad=0.2p ps=2u pd=2u
xpib kick_b sense_b VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xnib kick_b sense_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xnsb pgate_b kick_b gate_b VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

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
* ramp starts at VDD through the capacitor and is discharged by about 0.5 nA once the bias runs.
* Every node of the delay rests in DC where a gmin homotopy puts it, so an op never crosses the trip.
* The mirrors hang on their own diode, so their gate area and the trip edge stay off gate_b.
xpr gate_r pgate_b VDD VDD sg13_lv_pmos w=1u l=32u as=0.3p ad=0.3p ps=2.6u pd=2.6u               ; 3 nA
xnr gate_r gate_r VSS VSS sg13_lv_nmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u                   ; unit device of every delay mirror
xcr VDD ramp cap_cmim w=57.7u l=57.7u                                                              ; 5 pF, series resistor on VDD
xnd1 ramp gate_r tail1 VSS sg13_lv_nmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u                  ; six units in series, so ratios hold at every corner
xnd2 tail1 gate_r tail2 VSS sg13_lv_nmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnd3 tail2 gate_r tail3 VSS sg13_lv_nmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnd4 tail3 gate_r tail4 VSS sg13_lv_nmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnd5 tail4 gate_r tail5 VSS sg13_lv_nmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnd6 tail5 gate_r VSS VSS sg13_lv_nmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* TRIP
xpd tripped ramp VDD VDD sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u                     ; turns on 0.16 to 0.31 V below VDD
xns tripped gate_r VSS VSS sg13_lv_nmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* OUTPUT STAGES
xpi1 hold tripped VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xni1 hold tripped feed VSS sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xni0 feed gate_r VSS VSS sg13_lv_nmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u                   ; limits the first stage to 3 nA while tripped is slow
xpi2 drive hold VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xni2 drive hold VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xpi3 POR drive VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.18p ad=0.18p ps=1.8u pd=1.8u                 ; drives about 60 fF in 1 us
xni3 POR drive VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* WIRE LOADS
xw1 POR VSS cparasitic c=20f
xw2 ramp VSS cparasitic c=5f
xw3 tripped VSS cparasitic c=2f
xw4 hold VSS cparasitic c=2f
xw5 drive VSS cparasitic c=2f
xw6 gate_r VSS cparasitic c=2f
xw7 gate_a VSS cparasitic c=5f
xw8 gate_b VSS cparasitic c=5f
xw9 casc_a VSS cparasitic c=5f
xw10 casc_b VSS cparasitic c=5f
xw11 pgate_a VSS cparasitic c=3f
xw12 pgate_b VSS cparasitic c=3f
xw13 sense_a VSS cparasitic c=2f
xw14 sense_b VSS cparasitic c=2f
xw15 kick_a VSS cparasitic c=2f
xw16 kick_b VSS cparasitic c=2f
.ends

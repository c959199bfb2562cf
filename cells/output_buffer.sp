.subckt output_buffer VDD VSS POP PON OUTP OUTN IBB

* CURRENT SOURCES
xmd IBB IBB VDD VDD sg13_lv_pmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; one unit finger for the 100 nA reference
xmcp OUTP IBB VDD VDD sg13_lv_pmos w=8u l=8u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; four unit fingers for 0.4 uA, long for output resistance
xmcn OUTN IBB VDD VDD sg13_lv_pmos w=8u l=8u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* FOLLOWERS
* Each follower sits in its own n-well tied to its source, so there is no body effect on the gain.
xmfp VSS POP OUTP OUTP sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; Vsg near 0.4 V puts OUTP near 0.7 V
xmfn VSS PON OUTN OUTN sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends

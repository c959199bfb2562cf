* CHANNEL FIXTURE
* The including deck sets ipk1, count1, ipk2 and count2, and may move the supply dips. Pulse k starts at (k - 0.5) ms, 50 us wide
* with 1 us edges, count1 pulses of ipk1 and then count2 of ipk2. light_ac and supply_ac set the AC
* stimulus, light for the trim search and the supply for rejection.
.param light_ac=1 supply_ac=0

* SUPPLY
* Two dips of 100 us with 10 us edges, to dip1_level and dip2_level, start at dip1_time and dip2_time.
* They lie beyond every run unless a deck moves them.
.param dip1_time=1 dip1_level=0 dip2_time=2 dip2_level=0
vdd vdd 0 dc {vdd} ac {supply_ac} pwl(0 0 10u {vdd}
+ {dip1_time} {vdd} {dip1_time + 10u} {dip1_level} {dip1_time + 110u} {dip1_level} {dip1_time + 120u} {vdd}
+ {dip2_time} {vdd} {dip2_time + 10u} {dip2_level} {dip2_time + 110u} {dip2_level} {dip2_time + 120u} {vdd})

* PHOTODIODE
* Light draws current out of IN. ilight carries the AC stimulus of the trim search.
cpd in 0 10p
iambient in 0 dc 50n
ilight in 0 dc 0 ac {light_ac} pulse(0 {ipk1} 0.5m 1u 1u 49u 1m {count1})
ilight2 in 0 dc 0 pulse(0 {ipk2} {(count1 + 0.5) * 1m} 1u 1u 49u 1m {count2})

* REFERENCE AND TRIM
.param code3=0 code2=0 code1=0 code0=0
vvref vref_source 0 0.15
rvref vref_source vref 10k
vtrim3 trim3_source 0 dc {code3*vdd} pwl(0 0 10u {code3*vdd})
vtrim2 trim2_source 0 dc {code2*vdd} pwl(0 0 10u {code2*vdd})
vtrim1 trim1_source 0 dc {code1*vdd} pwl(0 0 10u {code1*vdd})
vtrim0 trim0_source 0 dc {code0*vdd} pwl(0 0 10u {code0*vdd})
* With trim_vdd = 1 a high input is tied to vdd through 1 kOhm, as a register output on the channel's
* supply drives it, and carries the supply's AC; a low input stays on its quiet source at VSS.
.param trim_vdd=0
rtrim3 trim3_source trim3 {code3 * trim_vdd > 0.5 ? 1e15 : 1k}
rtrim2 trim2_source trim2 {code2 * trim_vdd > 0.5 ? 1e15 : 1k}
rtrim1 trim1_source trim1 {code1 * trim_vdd > 0.5 ? 1e15 : 1k}
rtrim0 trim0_source trim0 {code0 * trim_vdd > 0.5 ? 1e15 : 1k}
rtrim3_vdd vdd trim3 {code3 * trim_vdd > 0.5 ? 1k : 1e15}
rtrim2_vdd vdd trim2 {code2 * trim_vdd > 0.5 ? 1k : 1e15}
rtrim1_vdd vdd trim1 {code1 * trim_vdd > 0.5 ? 1k : 1e15}
rtrim0_vdd vdd trim0 {code0 * trim_vdd > 0.5 ? 1k : 1e15}

* ADC SAMPLING CAPACITORS
cadcp outp 0 2p
cadcn outn 0 2p

xchan vdd 0 in outp outn vref trim3 trim2 trim1 trim0 channel

btemper temper_probe 0 v=temper

.control
set trim_node = "xchan.tia_out"
.endc
.include trim_search.inc

griplight-tia AGC release, 30 pulses at 40 nA, 30 at 400 nA and 30 at 40 nA on 50 nA ambient
.include cells/channel.sp
.param ipk1=40n count1=30 ipk2=400n count2=30 ipk3=40n count3=30
ilight3 in 0 dc 0 pulse(0 {ipk3} {(count1 + count2 + 0.5) * 1m} 1u 1u 49u 1m {count3})
.control
set pulse_stop = 91m
.endc
.include pulse_run.inc
.end

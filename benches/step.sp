griplight-tia AGC step, 5 pulses at 40 nA then 20 at 400 nA on 50 nA ambient
.include cells/channel.sp
.param ipk1=40n count1=5 ipk2=400n count2=20
.control
set pulse_stop = 26m
.endc
.include pulse_run.inc
.end

griplight-tia channel, 30 pulses at 40 nA then 30 at 400 nA on 50 nA ambient
.include cells/channel.sp
.param ipk1=40n count1=30 ipk2=400n count2=30
.control
set pulse_stop = 61m
.endc
.include pulse_run.inc
.end

griplight-tia AGC at mid range, 30 pulses at 90 nA then 30 at 130 nA on 50 nA ambient
.include cells/channel.sp
.param ipk1=90n count1=30 ipk2=130n count2=30
.control
set pulse_stop = 61m
.endc
.include pulse_run.inc
.end

review_agc_point: griplight-tia channel settling from power-up, 30 pulses of one current on 50 nA ambient
.include cells/channel.sp
.param ipk=1u
.param ipk1={ipk} count1=30 ipk2=0 count2=1
.control
set pulse_stop = 31m
.endc
.include pulse_run.inc
.end

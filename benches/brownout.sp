griplight-tia brown-out, 75 pulses at 400 nA with the supply dipped to 0.6 V and to 0 V
.include cells/channel.sp
.param ipk1=400n count1=25 ipk2=400n count2=50
.control
set pulse_stop = 76m
.endc
.include pulse_run.inc
* The fixture's dips lie beyond the run; a later .param wins.
.param dip1_time=25.2m dip1_level=0.6 dip2_time=50.2m dip2_level=0
.end

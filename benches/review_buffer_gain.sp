output buffer differential gain and headroom review
.param vcm=0.3
.include cells/output_buffer.sp
.include cells/bias.sp

* SUPPLIES
* The bias cell has its own supply, so i(vdd) is the cell alone.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vddb vddb 0 dc {vdd} pwl(0 0 10u {vdd})

* INPUTS
vcm cm 0 {vcm}
vdiff diff 0 0
bpop pop 0 v=v(cm)+v(diff)/2
bpon pon 0 v=v(cm)-v(diff)/2

* REFERENCE CURRENT
xbias vddb 0 por ibt ibc ibp ibk iba nd bias
xwpor por 0 cparasitic c=30f
vibt vddb ibt 0
vibc vddb ibc 0
vibp vddb ibp 0
vibk vddb ibk 0
viba vddb iba 0
vib ibb nd 0

* ADC SAMPLING CAPACITORS
cadcp outp 0 2p
cadcn outn 0 2p

xbuf vdd 0 pop pon outp outn ibb output_buffer

.control
set num_threads=1

* BIAS RUNNING
op
if v(vdd) - v(ibb) lt 0.2
  echo "error: no current in IBB, the bias is not running"
  quit 1
end

* SWEEP
dc vdiff -0.2 0.2 1m
let vout=v(outp)-v(outn)
let gain=deriv(vout)
meas dc buf_gain find gain at=0
meas dc supply_v find v(vdd) at=0
meas dc outp_v find v(outp) at=0
meas dc outn_v find v(outn) at=0
meas dc outp_peak find v(outp) at=0.15
let buf_headroom_v=supply_v-max(outp_v,outn_v)
let headroom_peak=supply_v-outp_peak
echo "buf_gain = $&buf_gain"
echo "buf_headroom_v = $&buf_headroom_v"
echo "buf_headroom_peak_v = $&headroom_peak"

* CURRENTS AND LEVELS
tran 1u 300u uic
meas tran iref avg i(vib) from=200u to=300u
meas tran itotal avg i(vdd) from=200u to=300u
meas tran outp_t avg v(outp) from=200u to=300u
meas tran outn_t avg v(outn) from=200u to=300u
let follower_ua=(-itotal-iref)/2*1e6
let iref_na=iref*1e9
echo "buf_iref_na = $&iref_na"
echo "buf_follower_ua = $&follower_ua"
echo "buf_outp_v = $&outp_t"
echo "buf_outn_v = $&outn_t"
.endc
.end

postamp dc transfer, gain and compression review
.param vref=0.42
.include cells/postamp.sp
.include cells/bias.sp

* SUPPLIES
* The bias cell has its own supply, so i(vdd) is the cell alone.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vddb vddb 0 dc {vdd} pwl(0 0 10u {vdd})

* INPUTS
* REF is forced directly and POR held low, so R_LP only carries the sweep over 32 MOhm.
vref ref 0 {vref}
vin tia_out ref dc 0 ac 1
vpor por 0 0

* REFERENCE CURRENT
xbias vddb 0 por_bias ibt ibc nd ibk iba ibb bias
xwpor por_bias 0 cparasitic c=30f
vibt vddb ibt 0
vibc vddb ibc 0
vibk vddb ibk 0
viba vddb iba 0
vibb vddb ibb 0
vib ibp nd 0

xpa vdd 0 tia_out ref pop pon por ibp postamp

.control
set num_threads=1

* BIAS RUNNING
op
if v(vdd) - v(ibp) lt 0.2
  echo "error: no current in IBP, the bias is not running"
  quit 1
end

* SWEEP
dc vin -0.06 0.06 0.5m
let vout=v(pop)-v(pon)
let gain=deriv(vout)
meas dc g0 find gain at=0
meas dc v0 find vout at=0
meas dc vplus find vout at=0.0375
meas dc vminus find vout at=-0.0375
let pa_gain_db=20*log10(g0)
let pa_compress_db=20*log10((vplus-v0)/(0.0375*g0))
let compress_neg_db=20*log10((v0-vminus)/(0.0375*g0))
echo "pa_gain_db = $&pa_gain_db"
echo "pa_compress_db = $&pa_compress_db"
echo "pa_compress_neg_db = $&compress_neg_db"

* INPUT CAPACITANCE
op
ac lin 1 10k 10k
let cin_pf=-imag(i(vin))/(2*pi*10k)*1e12
echo "pa_cin_pf = $&cin_pf"

* CURRENTS AND LEVELS
tran 1u 300u uic
meas tran iref avg i(vib) from=200u to=300u
meas tran itotal avg i(vdd) from=200u to=300u
meas tran pop_v avg v(pop) from=200u to=300u
meas tran pon_v avg v(pon) from=200u to=300u
meas tran tail_v avg v(xpa.tail) from=200u to=300u
meas tran supply_v avg v(vdd) from=200u to=300u
let tail_ua=(-itotal-iref)*1e6
let iref_na=iref*1e9
let headroom=supply_v-tail_v
echo "pa_iref_na = $&iref_na"
echo "pa_tail_ua = $&tail_ua"
echo "pa_pop_v = $&pop_v"
echo "pa_pon_v = $&pon_v"
echo "pa_tail_headroom_v = $&headroom"
.endc
.end

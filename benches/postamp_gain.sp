postamp differential gain from TIA_OUT with REF held at the input level
.param level=0.42

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE CURRENT
* The bias cell makes IBP from n Ut ln 8 across a 0.5 um by 202 um rhigh bar, and the gain holds only
* while the pair's gm follows the rhigh loads, so a fixed 100 nA would not do (9.7 to 13.4 dB over the
* corners). This reference keeps the bias cell's law with a PTAT voltage across a like bar, 100 nA at
* 27 C, mirrored out of IBP.
bptat ptat 0 v=0.0655*(temper+273.15)/300.15
xrref ptat ref_sense 0 rhigh w=0.5u l=202u b=0
vsense ref_sense 0 0
fibp ibp 0 vsense 1

* INPUT AND BASELINE
* REF is held at TIA_OUT's level apart from the 32 MOhm filter, as the channel's baseline settles there.
vin in_source 0 dc {level} ac 1
rin in_source tia_out 10k
vbase ref_source 0 {level}
rbase ref_source ref 10k
vpor por_source 0 0
rpor por_source por 1k

* NEXT STAGE
* Output buffer follower, peak detector pair and pulse gate on each side
cpop pop 0 50f
cpon pon 0 50f

xpa vdd 0 tia_out ref pop pon por ibp postamp

.control
set num_threads=1

* BIAS RUNNING
op
let mirror_v = v(vdd) - v(ibp)
let iref_na = i(vsense)*1e9
echo "iref_na = $&iref_na"
if mirror_v lt 0.2
  echo "error: no current in IBP, the tail mirror is not running"
  quit 1
end

* GAIN IN THE PULSE BAND
ac lin 1 10k 10k
let gain_db = db(v(pop) - v(pon))
echo "gain_db = $&gain_db"
.endc
.end

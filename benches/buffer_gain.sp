buffer_gain: differential gain of output_buffer alone into the ADC's sampling capacitors

.param vcm=0.3 vstep=20m

* SUPPLY AND REFERENCE CURRENT
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iibb ibb 0 100n

* INPUTS
* The post amplifier's 600 kOhm loads drive POP and PON in the channel. The difference steps to
* +vstep and then to -vstep with 1 us edges.
vcm cm 0 {vcm}
vdiff diff 0 pwl(0 0 200u 0 201u {vstep} 400u {vstep} 401u {-vstep})
bpop pop_source 0 v=v(cm)+v(diff)/2
bpon pon_source 0 v=v(cm)-v(diff)/2
rpop pop_source pop 600k
rpon pon_source pon 600k

* ADC SAMPLING CAPACITORS
cadcp outp 0 2p
cadcn outn 0 2p

xbuf vdd 0 pop pon outp outn ibb output_buffer

.control
set num_threads=1
save v(outp) v(outn) v(pop) v(pon) i(vdd)
tran 0.1u 600u

* LEVELS AT REST
meas tran outp_rest avg v(outp) from=150u to=200u
meas tran outn_rest avg v(outn) from=150u to=200u
meas tran supply_current avg i(vdd) from=150u to=200u
let follower_ua=(-supply_current-100n)/2*1e6
if follower_ua lt 0.2
  echo "error: the followers carry under 0.2 uA, so the IBB mirror is not working"
  quit 1
end

* GAIN FROM THE TWO STEPS
let vin=v(pop)-v(pon)
let vout=v(outp)-v(outn)
meas tran in_high avg vin from=350u to=400u
meas tran in_low avg vin from=550u to=600u
meas tran out_high avg vout from=350u to=400u
meas tran out_low avg vout from=550u to=600u
let gain=(out_high-out_low)/(in_high-in_low)
echo "buf_gain = $&gain"
echo "buf_outp_v = $&outp_rest"
echo "buf_outn_v = $&outn_rest"
echo "buf_follower_ua = $&follower_ua"
.endc
.end

griplight-tia supply rejection at maximum gain, differential output
.include cells/channel.sp
.param ipk1=0 count1=1 ipk2=0 count2=1
.include channel_fixture.inc

.control
* The operating point has no light pulse, so VAGC sits at the bottom of its range (maximum gain).
* TRIM QUIET
alterparam light_ac = 0
alterparam supply_ac = 1
reset
option temp=$corner_temp
op
let temp_error = abs(v(temper_probe) - $corner_temp)
if temp_error gt 0.01
  echo "error: the supply run is not at the corner's $corner_temp C"
  quit 1
end
let psrr_vagc_v = v(xchan.vagc)
echo "psrr_vagc_v = $&psrr_vagc_v"
ac dec 20 100 100k
let supply_db = db(v(outp) - v(outn))
meas ac supply_out find supply_db at=1k
let psrr_db = -supply_out
echo "psrr_db = $&psrr_db"

* TRIM FROM VDD
* The same code, each high TRIM input tied to vdd through 1 kOhm.
alterparam trim_vdd = 1
reset
option temp=$corner_temp
op
let temp_error = abs(v(temper_probe) - $corner_temp)
if temp_error gt 0.01
  echo "error: the supply run with TRIM from VDD is not at the corner's $corner_temp C"
  quit 1
end
ac dec 20 100 100k
let supply_vdd_db = db(v(outp) - v(outn))
meas ac supply_vdd_out find supply_vdd_db at=1k
let psrr_trim_vdd_db = -supply_vdd_out
echo "psrr_trim_vdd_db = $&psrr_trim_vdd_db"
.endc
.end

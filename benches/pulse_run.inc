* PULSED CHANNEL RUN
* The including deck also sets the shell variable pulse_stop.
.include channel_fixture.inc

* With the default trtol one to three of ten slow_cold mismatch samples stopped with "timestep too
* small" at the power-on release. The startup bench keeps the default, because trtol=1 stalls its
* slow start with the start-up device off.
.options trtol=1

.control
save outp outn vdd vdd#branch temper_probe xchan.tia_out xchan.ref xchan.vpk xchan.vagc xchan.por
tran 1u $pulse_stop 0 2u
meas tran run_temp_c avg v(temper_probe) from=1m to=$pulse_stop
let temp_error = abs(run_temp_c - $corner_temp)
if temp_error gt 0.01
  echo "error: the pulse run read $&run_temp_c C, not the corner's $corner_temp C"
  quit 1
end
set wr_singlescale
set numdgt=15
set wr_vecnames
wrdata pulses.txt v(outp) v(outn) v(vdd) i(vdd) v(xchan.tia_out) v(xchan.ref) v(xchan.vpk) v(xchan.vagc) v(xchan.por)
.endc

track_loop: step response of the peak detector's tracking loop while it charges the hold

.include peak_fixture.inc

.control
set failed = 0
save v(vpk) v(pop) v(pon) v(vdd) v(ibk) v(iba)

* The loop only has gain while it charges the hold, so isink draws a steady charge current from VPK
* and the loop answers a 0.5 mV step at TIA_OUT (about 2 mV at POP, PON) around that state. The two
* currents are an eighth and a half of the charge limit. At ff_wcs the 10 nA case still crept by 3.7 %
* of its step 100 us after it, so the response runs for 400 us.
alterparam out_step = 0.5m
foreach current 10n 40n
  alterparam sink = $current
  reset
  op
  if (v(vdd) - v(ibk) lt 0.2) | (v(vdd) - v(iba) lt 0.2)
    echo "error: no current in IBK or IBA, the bias is not running"
    set failed = 1
  end
  let tracking_error = v(pop) - v(pon) - v(vpk)
  if (v(vpk) lt 0.05) | (abs(tracking_error) gt 0.05)
    echo "error: VPK does not follow POP - PON"
    set failed = 1
  end
  tran 10n 500u 0 20n

* RESPONSE
  foreach name initial final early late peak
    let $name = -1e30
  end
  meas tran initial avg v(vpk) from=80u to=100u > /dev/null
  meas tran final avg v(vpk) from=400u to=500u > /dev/null
  meas tran early avg v(vpk) from=400u to=450u > /dev/null
  meas tran late avg v(vpk) from=450u to=500u > /dev/null
  meas tran peak max v(vpk) from=100u to=500u > /dev/null
  foreach name initial final early late peak
    let check = $name
    if check < -1e29
      echo "error: measure $name failed"
      set failed = 1
    end
  end

* A step under 0.5 mV or a response still moving by 2 % of it at the end is no reading of the loop.
  let rise = final - initial
  if rise lt 0.5m
    echo "error: VPK moved by less than 0.5 mV"
    set failed = 1
  end
  if abs(late - early) gt 0.02*abs(rise)
    echo "error: VPK has not settled"
    set failed = 1
  end
  if $failed = 0
    let overshoot_pct = 100*(peak - final)/rise
    let step_mv = 1e3*rise
    echo "overshoot_pct = $&overshoot_pct"
    echo "step_mv = $&step_mv"
  end
end
.endc

.end

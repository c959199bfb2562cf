* 27 C GAIN TRIM SEARCH
* Needs a B source temper_probe (v=temper), params code3 to code0, and trim_node set to the node whose
* AC voltage is the transimpedance for a unit AC current of light. A higher code bypasses more of Rf,
* so the transimpedance falls with the code. Successive approximation finds the highest code still at
* or above 120 dBOhm, the next code up is tried too, and the code nearest 120 dBOhm of all those tried
* is kept. Each pass does alterparam, reset, then option temp, because reset discards option temp.
* The chosen code is left applied and the corner's temperature restored.
.control
op
let corner_temp_v = v(temper_probe)
set corner_temp = "$&corner_temp_v"
set search_fault = 0
set code = 0
set best_error = 1e9

* Step 0 tries code 0, steps 8 to 1 are the successive approximation, and step -1 tries one code up.
foreach step 0 8 4 2 1 -1
  let trial = $code + $step
  if $step lt 0
    let trial = $code + 1
  end
  if trial gt 15
    let trial = 15
  end
  let bit3 = floor(trial / 8)
  let bit2 = floor(trial / 4) - 2 * floor(trial / 8)
  let bit1 = floor(trial / 2) - 2 * floor(trial / 4)
  let bit0 = trial - 2 * floor(trial / 2)
  set trial_code = "$&trial"
  alterparam code3 = $&bit3
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  reset
  option temp=27
  op
  let searched_v = v(temper_probe)
  let searched_off = abs(searched_v - 27)
  if searched_off gt 0.01
    set search_fault = 1
    set fault_temp = "$&searched_v"
  end
  set search_temp = "$&searched_v"
  ac lin 1 1k 1k
  let zt_db = db(v($trim_node))
  let zt_error = abs(zt_db - 120)
  if zt_error lt $best_error
    set best_error = "$&zt_error"
    set best_db = "$&zt_db"
    set best_code = $trial_code
  end
  if $step gt 0
    if zt_db ge 120
      set code = $trial_code
    end
  end
end

if $search_fault eq 1
  echo "error: the trim search ran at $fault_temp C, not 27 C"
  quit 1
end

* The codes step by about 0.35 dB, so a best code more than 1 dB off means a wrong operating point.
if $best_error gt 1
  echo "error: no trim code comes within 1 dB of 120 dBOhm (best $best_db dBOhm)"
  quit 1
end

let best = $best_code
let bit3 = floor(best / 8)
let bit2 = floor(best / 4) - 2 * floor(best / 8)
let bit1 = floor(best / 2) - 2 * floor(best / 4)
let bit0 = best - 2 * floor(best / 2)
alterparam code3 = $&bit3
alterparam code2 = $&bit2
alterparam code1 = $&bit1
alterparam code0 = $&bit0
reset
option temp=$corner_temp
op
let back_off = abs(v(temper_probe) - $corner_temp)
if back_off gt 0.01
  echo "error: the deck did not return to the corner's $corner_temp C after the trim search"
  quit 1
end
let trim_code = $best_code
let trim_zt27_dbohm = $best_db
let trim_temp_c = $search_temp
echo "trim_code = $&trim_code"
echo "trim_zt27_dbohm = $&trim_zt27_dbohm"
echo "trim_temp_c = $&trim_temp_c"
.endc

* 27 C GAIN TRIM SEARCH
* Needs a B source temper_probe (v=temper), params code3 to code0, and trim_node set to the node whose
* AC voltage is the transimpedance for a unit AC current of light. Leaves the chosen code applied and
* the corner's temperature restored. Each pass must do alterparam, reset, then option temp, because
* reset discards option temp.
.control
op
let corner_temp_v = v(temper_probe)
set corner_temp = "$&corner_temp_v"
set best_error = 1e9
set search_fault = 0
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        alterparam code3 = $b3
        alterparam code2 = $b2
        alterparam code1 = $b1
        alterparam code0 = $b0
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
          set best3 = $b3
          set best2 = $b2
          set best1 = $b1
          set best0 = $b0
        end
      end
    end
  end
end

if $search_fault eq 1
  echo "error: the trim search ran at $fault_temp C, not 27 C"
  quit 1
end

alterparam code3 = $best3
alterparam code2 = $best2
alterparam code1 = $best1
alterparam code0 = $best0
reset
option temp=$corner_temp
op
let back_off = abs(v(temper_probe) - $corner_temp)
if back_off gt 0.01
  echo "error: the deck did not return to the corner's $corner_temp C after the trim search"
  quit 1
end
let trim_code = 8 * $best3 + 4 * $best2 + 2 * $best1 + $best0
let trim_zt27_dbohm = $best_db
let trim_temp_c = $search_temp
echo "trim_code = $&trim_code"
echo "trim_zt27_dbohm = $&trim_zt27_dbohm"
echo "trim_temp_c = $&trim_temp_c"
.endc

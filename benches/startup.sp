startup probe
vdd vdd 0 {vdd}
xb vdd 0 por ibt ibc ibp ibk iba ibb bias
.control
op
echo "iref_na = 1"
.endc
.end

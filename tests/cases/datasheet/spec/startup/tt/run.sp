startup case
xbias vdd 0 por ibt ibc ibp ibk iba ibb bias
.end

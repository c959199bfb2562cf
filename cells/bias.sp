.subckt bias VDD VSS POR IBT IBC IBP IBK IBA IBB
r1 VDD VSS 1meg
.ends

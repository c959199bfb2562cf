import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing

d = Drawing("postamp")
comb, riser, mos = d.comb, d.riser, d.mos


def tie_gate(x, y, w, gate):
    # Dummy gate contact joined to the left source strip
    edge = y + w
    d.rect("Metal1", x + 0.07, edge + 0.2, gate[0] + 0.25, edge + 0.46)
    d.rect("Metal1", x + 0.07, edge, x + 0.23, edge + 0.46)


def row_of_units(device, pattern, x0, y, pitch, w, l, roles):
    # roles maps a letter to (left net, right net, gate net or None for a tied dummy)
    nets = {}
    for k, role in enumerate(pattern):
        x = x0 + pitch * k
        left, right, gate = mos(device, x, y, w, l)
        source, drain, gate_net = roles[role]
        nets.setdefault(source, []).append(left)
        nets.setdefault(drain, []).append(right)
        if gate_net is None:
            tie_gate(x, y, w, gate)
        else:
            nets.setdefault(gate_net, []).append(gate)
    return nets


# COLUMNS AND PORTS
X_PORT_LEFT, X_PORT_RIGHT = -6.0, 120.5
X_TIA, X_REF = -3.0, -4.0
X_POP, X_PON, X_SREF, X_SIN, X_TAIL, X_VSS = 113.0, 114.0, 115.0, 116.0, 117.0, 118.0

# BASELINE FILTER RESISTOR
# Each 4 MOhm segment is 13 bars of 0.5 um by 95 um; the 104 bars run from TIA_OUT at the top of
# the first bar to REF at the top of the last.
X_F, Y_F, F_PITCH, F_BARS, F_LENGTH = 2.0, 2.0, 0.8, 104, 95.0
Y_TIA_F, Y_REF_F = Y_F + F_LENGTH + 2.0, Y_F + F_LENGTH + 2.8
for k in range(F_BARS):
    x = X_F + k * F_PITCH
    d.place("rhigh", x, Y_F, w="0.5u", l=f"{F_LENGTH}u", b="0")
    if k + 1 < F_BARS:
        head_y = Y_F - 0.28 if k % 2 == 0 else Y_F + F_LENGTH + 0.28
        d.rect("Metal1", x + 0.02, head_y - 0.13, x + F_PITCH + 0.48, head_y + 0.13)
filter_in = (X_F + 0.25, Y_F + F_LENGTH + 0.28)
filter_out = (X_F + (F_BARS - 1) * F_PITCH + 0.25, Y_F + F_LENGTH + 0.28)

# BASELINE FILTER CAPACITOR
# Four 53.25 um MIMs over the bars, since one 106.5 um MIM would break MIM.g. The bottom plates
# (VSS) are bridged on Metal5 and the top plates (REF) on TopMetal1. Each bottom plate runs 0.6 um
# past its MIM, so the 55.1 um pitch leaves 0.65 um between plates, over the 0.6 um that M5.f
# asks beside a line wider than 10 um.
MIM_SIDE, MIM_PITCH, X_MIM, Y_MIM = 53.25, 55.1, -1.0, -4.0
for i in range(2):
    for j in range(2):
        d.place("cmim", X_MIM + i * MIM_PITCH, Y_MIM + j * MIM_PITCH, w=f"{MIM_SIDE}u", l=f"{MIM_SIDE}u")
gap_x = X_MIM + MIM_SIDE + (MIM_PITCH - MIM_SIDE) / 2
gap_y = Y_MIM + MIM_SIDE + (MIM_PITCH - MIM_SIDE) / 2
for along in (20.0, 75.0):
    d.rect("Metal5", gap_x - 0.7, along - 1.0, gap_x + 0.7, along + 1.0)
    d.rect("Metal5", along + 5.0, gap_y - 0.7, along + 7.0, gap_y + 0.7)
    d.rect("TopMetal1", gap_x - 1.6, along - 1.0, gap_x + 1.6, along + 1.0)
    d.rect("TopMetal1", along + 5.0, gap_y - 1.6, along + 7.0, gap_y + 1.6)
Y_REF_PLATE, Y_VSS_PLATE = 107.4, 25.0
d.rect("TopMetal1", 79.0, 103.5, 81.0, 108.2)
d.via(80.0, Y_REF_PLATE, "Metal3", "TopMetal1")
d.wire_h(Y_REF_PLATE, X_REF - 0.15, 80.15)
d.rect("Metal5", 107.5, Y_VSS_PLATE - 0.3, X_VSS + 0.3, Y_VSS_PLATE + 0.3)
d.via(X_VSS, Y_VSS_PLATE, "Metal4", "Metal5")

# FAST-SETTLE SWITCH
# xms sits beside the filter's REF end, with its own substrate tie
Y_POR = 91.8
switch_left, switch_right, switch_gate = mos("nmos", 90.0, 93.0, 1, 2, gate_up=False)
d.place("ptap1", 87.6, 92.5, w="1u", l="2u")
comb(Y_TIA_F, [filter_in, switch_left], ends=(X_PORT_LEFT, X_TIA))
comb(Y_REF_F, [filter_out, switch_right], ends=(X_PORT_LEFT, X_REF))
comb(Y_POR, [switch_gate], ends=(X_PORT_RIGHT,))
d.label("TIA_OUT", X_PORT_LEFT + 0.5, Y_TIA_F)
d.label("REF", X_PORT_LEFT + 0.5, Y_REF_F)
d.label("POR", X_PORT_RIGHT - 0.5, Y_POR)

# DEGENERATION AND LOAD RESISTORS
# One row of 1 um rhigh bars with a dummy at each end: xrsr and xrsi are one 46 um bar each, and
# xrlp and xrln are seven 58 um bars each, interleaved ABBA. Links between neighbours are on Metal1,
# links that jump over the other side's bars are on Metal2.
X_R, Y_R, R_PITCH = 86.5, 22.0, 1.3
LOADS = "PNNPPNNPPNNPPN"
ROW = ["D", "SR", "SI"] + list(LOADS) + ["D"]
Y_POP_R, Y_PON_R, Y_SREF_R, Y_SIN_R = Y_R - 1.1, Y_R - 1.8, Y_R - 2.5, Y_R - 3.2
Y_TAIL_R, Y_VSS_R = Y_R + 47.2, Y_R + 59.5
# The short degeneration bars stand 0.7 um further from their neighbours, whose SalBlock runs
# past their heads (Sal.d, Sal.e).
bottom, top = [], []
for k, role in enumerate(ROW):
    x = X_R + k * R_PITCH + 0.7 * (k >= 1) + 0.7 * (k >= 3)
    length = 46.0 if role in ("SR", "SI") else 58.0
    d.place("rhigh", x, Y_R, w="1u", l=f"{length}u", b="0")
    bottom.append((x + 0.5, Y_R - 0.28))
    top.append((x + 0.5, Y_R + length + 0.28))


def link(a, b, heads):
    if b == a + 1:
        y = heads[a][1]
        d.rect("Metal1", heads[a][0] - 0.48, y - 0.13, heads[b][0] + 0.48, y + 0.13)
    else:
        for x, y in (heads[a], heads[b]):
            d.via(x, y, "Metal1", "Metal2")
        d.wire_h(heads[a][1], heads[a][0] - 0.145, heads[b][0] + 0.145, "Metal2", 0.2)


first = 3
for a, b, end in [(0, 3, top), (3, 4, bottom), (4, 7, top), (7, 8, bottom), (8, 11, top), (11, 12, bottom),
                  (1, 2, top), (2, 5, bottom), (5, 6, top), (6, 9, bottom), (9, 10, top), (10, 13, bottom),
                  (12, 13, top), (13, 14, top)]:
    link(first + a, first + b, end)
link(1, 2, top)
for k in (0, len(ROW) - 1):
    for point in (bottom[k], top[k]):
        d.via(*point, "Metal1", "Metal2")
    d.wire_v(bottom[k][0], bottom[k][1], top[k][1])
d.place("ptap1", X_R - 0.2, Y_VSS_R - 0.5, w="24.9u", l="1u")
comb(Y_POP_R, [bottom[first]], ends=(X_POP,))
comb(Y_PON_R, [bottom[first + 1]], ends=(X_PON,))
comb(Y_SREF_R, [bottom[1]], ends=(X_SREF,))
comb(Y_SIN_R, [bottom[2]], ends=(X_SIN,))
comb(Y_TAIL_R, [top[1]], ends=(X_TAIL,))
comb(Y_VSS_R, [top[0], top[first + 13], top[-1], (97.3, Y_VSS_R), (103.0, Y_VSS_R), (88.1, 93.5)],
     ends=(X_VSS,))
d.label("VSS", X_VSS - 0.8, Y_VSS_R)

# TAIL MIRROR
# Eleven 4u/4u units in one n-well on VDD: the diode xmd in the middle of the ten tail units
X_M, Y_M, M_PITCH = 2.0, 112.0, 5.5
Y_VDD, Y_TAIL_M, Y_IBP = Y_M - 2.0, Y_M - 1.2, Y_M + 5.2
d.rect("NWell", 1.0, Y_M - 3.0, 74.0, Y_M + 4.6)
d.place("ntap1", 1.5, Y_VDD - 0.5, w="70u", l="1u")
mirror = row_of_units("pmos", "DTTTTTMTTTTTD", X_M, Y_M, M_PITCH, 4, 4,
                      {"D": ("VDD", "VDD", None), "T": ("VDD", "tail", "IBP"), "M": ("VDD", "IBP", "IBP")})
comb(Y_VDD, mirror["VDD"] + [(5.0, Y_VDD), (69.0, Y_VDD)], ends=(X_PORT_RIGHT,))
comb(Y_TAIL_M, mirror["tail"], ends=(X_TAIL,))
comb(Y_IBP, mirror["IBP"], ends=(X_PORT_RIGHT,))
d.label("VDD", X_PORT_RIGHT - 0.5, Y_VDD)
d.label("IBP", X_PORT_RIGHT - 0.5, Y_IBP)

# INPUT PAIR
# Four 10u/2u units a side, interleaved ABBA with a dummy at each end, in one n-well on the tail
X_P, Y_P, P_PITCH = 2.0, 125.0, 3.5
Y_TAIL_P, Y_SIN_P, Y_SREF_P, Y_PON_P, Y_POP_P = (Y_P - offset for offset in (4.0, 3.2, 2.5, 1.8, 1.1))
Y_REF_P, Y_TIA_P = Y_P + 11.3, Y_P + 12.0
d.rect("NWell", 1.0, Y_P - 5.0, 38.0, Y_P + 10.6)
d.place("ntap1", 1.5, Y_TAIL_P - 0.5, w="35u", l="1u")
pair = row_of_units("pmos", "DABBAABBAD", X_P, Y_P, P_PITCH, 10, 2,
                    {"D": ("tail", "tail", None), "A": ("sref", "POP", "REF"), "B": ("sin", "PON", "TIA_OUT")})
comb(Y_TAIL_P, pair["tail"] + [(3.3, Y_TAIL_P), (35.0, Y_TAIL_P)], ends=(X_TAIL,))
comb(Y_SIN_P, pair["sin"], ends=(X_SIN,))
comb(Y_SREF_P, pair["sref"], ends=(X_SREF,))
comb(Y_PON_P, pair["PON"], ends=(X_PON,))
comb(Y_POP_P, pair["POP"], ends=(X_POP,))
comb(Y_REF_P, pair["REF"], ends=(X_REF,))
comb(Y_TIA_P, pair["TIA_OUT"], ends=(X_TIA,))
d.label("POP", X_POP - 2.0, Y_POP_P)
d.label("PON", X_PON - 2.0, Y_PON_P)

# RISERS
riser(X_TIA, [Y_TIA_F, Y_TIA_P])
riser(X_REF, [Y_REF_F, Y_REF_PLATE, Y_REF_P])
riser(X_POP, [Y_POP_R, Y_POP_P])
riser(X_PON, [Y_PON_R, Y_PON_P])
riser(X_SREF, [Y_SREF_R, Y_SREF_P])
riser(X_SIN, [Y_SIN_R, Y_SIN_P])
riser(X_TAIL, [Y_TAIL_R, Y_TAIL_M, Y_TAIL_P])
d.via(X_VSS, Y_VSS_R, "Metal3", "Metal4")
d.wire_v(X_VSS, Y_VSS_PLATE, Y_VSS_R, "Metal4", 0.3)

d.write()

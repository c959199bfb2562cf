import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import Drawing

drawing = Drawing("tia_core")
comb, riser, mos = drawing.comb, drawing.riser, drawing.mos
rect, place, via, wire_v, wire_h, label = (drawing.rect, drawing.place, drawing.via, drawing.wire_v,
                                           drawing.wire_h, drawing.label)


def bars(x, y, count, length, enter_top=True, pitch=0.8):
    # Series rhigh bars joined by Metal1 at alternate ends; returns the entry head and the
    # head after each bar
    heads = []
    for k in range(count):
        place("rhigh", x + k * pitch, y, w="0.5u", l=f"{length}u", b="0")
        low = (k % 2 == 0) == enter_top
        head_y = y - 0.28 if low else y + length + 0.28
        if k + 1 < count:
            rect("Metal1", x + k * pitch + 0.02, head_y - 0.13, x + (k + 1) * pitch + 0.48, head_y + 0.13)
            heads.append((x + k * pitch + 0.65, head_y))
        else:
            heads.append((x + k * pitch + 0.25, head_y))
    return (x + 0.25, y + length + 0.28 if enter_top else y - 0.28), heads


def mim(x, y, side):
    place("cmim", x, y, w=f"{side}u", l=f"{side}u")


# RISERS BETWEEN BLOCKS
X_VDD, X_PGATE, X_IBT, X_OUT, X_VCAS, X_LD = 103.0, 104.0, 105.0, 106.0, 107.0, 108.0
X_PORT_LEFT, X_PORT_RIGHT = -6.0, 110.0

# LOAD-GATE WELL
# One n-well on VDD holds the filter and the PMOS load, so every wire of pgate lies over VDD. It
# reaches at least 3 um past every PMOS, to keep the mirror clear of well-edge shifts of |Vt|.
rect("NWell", -2.5, -13.5, 124.5, 79.0)

# LOAD-GATE FILTER
# xrfil is 150 bars of 40 um, so its body is VDD. xcfil is two 58 um MIMs over it, because one
# 82 um MIM would break MIM.g. pgate leaves the filter at its right end, next to its riser.
Y_IBT, Y_VDD_F, Y_PGATE_F = 50.5, 52.0, 54.0
place("ntap1", 3.0, 42.0, w="115u", l="1u")
ibt_head, heads = bars(1.0, 0.0, 150, 40)
comb(Y_IBT, [ibt_head], ends=(X_PORT_LEFT, X_IBT))
comb(Y_PGATE_F, [heads[-1]], ends=(X_PGATE,))
comb(Y_VDD_F, [(41.0, 42.5), (100.7, 42.5)], ends=(X_VDD,))
label("IBT", X_PORT_LEFT, Y_IBT)

# FILTER CAPACITOR SHIELD
# The two MIMs share one TopMetal1 top plate, which leaves through a gap in a TopMetal1 ring on
# VDD. The extraction gives a bare plate edge about 7 fF to the substrate, which divides the supply
# onto pgate, and the ring takes that edge field to VDD. Metal5 joins the bottom plates under it.
for x in (2.0, 61.7):
    mim(x, -9.0, 58)
rect("TopMetal1", 59.98, -8.98, 61.72, 48.98)
rect("TopMetal1", X_PGATE - 1.0, 48.5, X_PGATE + 1.0, 54.9)
via(X_PGATE, Y_PGATE_F, "Metal3", "TopMetal1")
RING = (0.32, -10.68, 121.38, 50.68)
rect("Metal5", RING[0] - 2.2, RING[1] - 2.2, RING[2] + 2.2, RING[3] + 2.2)
for x0, y0, x1, y1 in [(RING[0] - 1.7, RING[1] - 1.7, RING[2] + 1.7, RING[1]),
                       (RING[0] - 1.7, RING[1], RING[0], RING[3] + 1.7),
                       (RING[2], RING[1], RING[2] + 1.7, RING[3] + 1.7),
                       (RING[0], RING[3], X_PGATE - 2.7, RING[3] + 1.7),
                       (X_PGATE + 2.7, RING[3], RING[2], RING[3] + 1.7)]:
    rect("TopMetal1", x0, y0, x1, y1)
for x, y in [(RING[0] - 0.85, RING[1] - 0.85), (RING[2] + 0.85, RING[1] - 0.85),
             (RING[0] - 0.85, RING[3] + 0.85), (RING[2] + 0.85, RING[3] + 0.85)]:
    via(x, y, "Metal5", "TopMetal1")
for x in (42.0, 101.7):
    via(x, Y_VDD_F, "Metal3", "Metal5")

# PMOS LOAD MIRROR
# Three rows of 1u/4u units with a dummy at each end. The reference diode P and the cascode feed M
# sit either side of the centre unit of the middle row, and the outer rows are offset by a
# pitch and a half, so the rows share a centre and no two stubs share a column.
PITCH, X_ROW = 5.5, 4.0
Y_ROW_1, Y_ROW_2, Y_ROW_3, Y_ROW_C = 55.8, 60.8, 65.8, 70.8
Y_VDD_1, Y_LD_1, Y_IBT_1, Y_VCAS_1 = (Y_ROW_1 + d for d in (2.1, 2.9, 3.6, 4.3))
Y_GATE_2, Y_GATE_IBT = Y_ROW_2 + 2.3, Y_ROW_2 + 3.3
Y_VDD_3, Y_LD_3 = Y_ROW_3 + 2.1, Y_ROW_3 + 2.9
Y_IBC = Y_ROW_C - 1.0
Y_LD, Y_OUT_C, Y_VDD_C = (Y_ROW_C + d for d in (5.8, 6.6, 7.4))
ROWS = [("DLLLLLLLLD", X_ROW + 1.5 * PITCH, Y_ROW_1, False, Y_VDD_1, {"L": Y_LD_1}, {"L": Y_PGATE_F}),
        ("DLLLLPLMLLLLD", X_ROW, Y_ROW_2, True, Y_VDD_1, {"L": Y_LD_1, "P": Y_IBT_1, "M": Y_VCAS_1},
         {"L": Y_GATE_2, "M": Y_GATE_2, "P": Y_GATE_IBT}),
        ("DLLLLLLLLD", X_ROW + 1.5 * PITCH, Y_ROW_3, False, Y_VDD_3, {"L": Y_LD_3}, {"L": Y_GATE_2})]
nets = {}
for y_tap in (Y_VDD_1, Y_VDD_3):
    place("ntap1", X_ROW, y_tap - 0.5, w="71u", l="1u")
    nets[y_tap] = [(X_ROW + 1.45, y_tap), (X_ROW + 68.35, y_tap)]
for pattern, x0, y, gate_up, sources, drains, gates in ROWS:
    for k, role in enumerate(pattern):
        x = x0 + PITCH * k
        left, right, gate = mos("pmos", x, y, 1, 4, gate_up)
        nets[sources].append(left)
        nets.setdefault(drains.get(role, sources), []).append(right)
        if role == "D":
            sign = 1 if gate_up else -1
            edge = y + 1 if gate_up else y
            rect("Metal1", x + 0.07, edge + sign * 0.2, gate[0] + 0.25, edge + sign * 0.46)
            rect("Metal1", x + 0.07, edge, x + 0.23, edge + sign * 0.46)
        else:
            nets.setdefault(gates[role], []).append(gate)

# LOAD CASCODE AND ITS DIODE
for k in range(5):
    left, right, gate = mos("pmos", X_ROW + 2.5 * k, Y_ROW_C, 5, 1, gate_up=False)
    nets.setdefault(Y_LD, []).append(left)
    nets.setdefault(Y_OUT_C, []).append(right)
    nets.setdefault(Y_IBC, []).append(gate)
left, right, gate = mos("pmos", X_ROW + 14.0, Y_ROW_C, 0.5, 32, gate_up=False)
nets.setdefault(Y_VDD_C, []).append(left)
nets[Y_IBC] += [right, gate]

RISERS = {Y_VDD_1: X_VDD, Y_VDD_3: X_VDD, Y_VDD_C: X_VDD, Y_LD_1: X_LD, Y_LD_3: X_LD, Y_LD: X_LD,
          Y_IBT_1: X_IBT, Y_GATE_IBT: X_IBT, Y_VCAS_1: X_VCAS, Y_PGATE_F: X_PGATE, Y_GATE_2: X_PGATE,
          Y_OUT_C: X_OUT, Y_IBC: X_PORT_LEFT}
for track, points in nets.items():
    comb(track, points, ends=(RISERS[track],))
label("VDD", X_ROW + 0.5, Y_VDD_1)
label("IBC", X_PORT_LEFT, Y_IBC)

# NMOS CORE
Y_BASE = 82.0
Y_TRIM = [Y_BASE + 0.5, Y_BASE + 1.1, Y_BASE + 1.7, Y_BASE + 2.3]
Y_R = [Y_BASE + 8.3, Y_BASE + 8.9, Y_BASE + 9.5, Y_BASE + 10.1]
Y_IN = Y_BASE + 10.7
Y_VSS, Y_D1, Y_OUT, Y_VCAS, Y_NC = (Y_BASE + d for d in (14.8, 15.5, 16.2, 19.3, 20.0))
Y_FB, Y_IN_TOP, Y_VAGC = Y_BASE + 28.0, Y_BASE + 28.8, Y_BASE + 33.3

# GUARD RING
# Corner pieces overlap by whole contact pitches, so the ptap1 contacts coincide there
ring_low, ring_high = Y_BASE + 9.0, Y_BASE + 20.56
place("ptap1", -0.5, ring_low, w="26.5u", l="1u")
place("ptap1", -0.5, ring_high, w="26.5u", l="1u")
place("ptap1", -0.5, ring_low, w="1u", l="12.56u")
place("ptap1", 25.0, ring_low, w="1u", l="12.56u")

# INPUT DEVICE
X_M1, Y_M1 = 2.0, Y_BASE + 11.03
place("nmos", X_M1, Y_M1, w="12u", l="4u", ng="4")
rect("GatPoly", X_M1 + 0.34, Y_M1 - 0.48, X_M1 + 17.48, Y_M1 - 0.18)
for finger in range(4):
    center = X_M1 + 2.34 + 4.38 * finger
    rect("Cont", center - 0.08, Y_M1 - 0.41, center + 0.08, Y_M1 - 0.25)
rect("Metal1", X_M1 + 2.01, Y_M1 - 0.46, X_M1 + 15.81, Y_M1 - 0.2)
m1_gate = (X_M1 + 9.0, Y_M1 - 0.33)
strips = [(X_M1 + 0.15 + 4.38 * k, Y_M1 + 1.5) for k in range(5)]

# CASCODE AND ITS GATE STACK
Y_CAS = Y_BASE + 17.0
X_CAS = X_M1 + 0.6
cascode = [mos("nmos", X_CAS + 2.2 * k, Y_CAS, 1, 1) for k in range(10)]
for k in range(6, 9):
    rect("Metal1", X_CAS + 2.2 * k + 1.45, Y_CAS, X_CAS + 2.2 * (k + 1) + 0.23, Y_CAS + 1)
comb(Y_VSS, strips[0::2] + [(0.0, Y_VSS)])
comb(Y_D1, strips[1::2] + [unit[0] for unit in cascode[:6]])
comb(Y_OUT, [unit[1] for unit in cascode[:6]], ends=(X_OUT,))
comb(Y_VCAS, [unit[2] for unit in cascode] + [cascode[6][0]], ends=(-8.0, X_VCAS))
label("VSS", 0.0, Y_VSS)
label("TIA_OUT", X_OUT - 1.0, Y_OUT)

# CASCODE BIAS RESISTOR AND GATE CAPACITOR
rc_start, rc_heads = bars(-1.0, Y_BASE + 22.6, 34, 10, enter_top=False)
rect("Metal1", 25.42, ring_high + 0.9, 25.88, rc_heads[-1][1] + 0.13)
comb(Y_NC, [cascode[9][1], rc_start])
mim(-13.0, Y_BASE + 10.0, 10)
rect("Metal5", -2.6, Y_BASE + 12.2, 0.35, Y_BASE + 12.8)
via(0.0, Y_BASE + 12.5, "Metal1", "Metal5")
rect("TopMetal1", -9.0, Y_BASE + 19.0, -7.0, Y_BASE + 22.4)
via(-8.0, Y_BASE + 21.5, "Metal3", "TopMetal1")
wire_v(-8.0, Y_VCAS, Y_BASE + 21.5, "Metal3", 0.3)

# FEEDBACK RESISTOR
# Rf is 32 unit bars in series (xrb 17, xr3 8, xr2 4, xr1 2, xr0 1), entered from IN at the top of bar 0
# and from FB at the top of bar 31, so the trim switches sit at the FB end
X_RF, Y_RF = 30.0, Y_BASE + 12.0
in_head, rf_heads = bars(X_RF, Y_RF, 32, 14.8)
taps = [rf_heads[16], rf_heads[24], rf_heads[28], rf_heads[30]]
fb_head = rf_heads[31]

# TRIM SWITCHES
switches = [mos("nmos", X_RF + x, Y_BASE + 3.5, 4, 0.5, gate_up=False) for x in (14.0, 15.8, 17.6, 20.5)]
X_SPINE = X_RF + 26.1
nodes = [[taps[0], switches[0][0]], [taps[1], switches[0][1], switches[1][0]],
         [taps[2], switches[1][1], switches[2][0]], [taps[3], switches[2][1], switches[3][0]]]
for track, points in zip(Y_R, nodes):
    comb(track, points)
# Local substrate ties keep every switch within 20 um of a tie (LU.b)
for x in (X_RF + 12.5, X_RF + 22.4):
    place("ptap1", x, Y_BASE + 3.5, w="1u", l="4u")
comb(Y_BASE - 0.2, [(X_RF + 13.0, Y_BASE + 5.5), (X_RF + 22.9, Y_BASE + 5.5), (24.0, ring_low + 0.5)])
for k, (track, switch) in enumerate(zip(Y_TRIM, switches)):
    comb(track, [switch[2]], ends=(X_PORT_RIGHT,))
    label(f"TRIM{3 - k}", X_PORT_RIGHT, track)

# xs0 leaves to FB on its own track, beside the spine
X_FB_DROP, Y_S0 = X_RF + 27.0, Y_BASE + 7.4
comb(Y_S0, [switches[3][1]], ends=(X_FB_DROP,))
via(X_FB_DROP, Y_S0, "Metal2", "Metal3")
via(X_FB_DROP, Y_FB, "Metal2", "Metal3")
wire_v(X_FB_DROP, Y_S0, Y_FB)

# INPUT NODE
comb(Y_IN, [m1_gate], ends=(X_SPINE,))
via(X_SPINE, Y_IN, "Metal2", "Metal3")
via(X_SPINE, Y_IN_TOP, "Metal2", "Metal3")
wire_v(X_SPINE, Y_IN, Y_IN_TOP)
label("IN", X_M1 + 10.5, Y_IN)

# GAIN CONTROL DEVICE
mt_left, mt_right, mt_gate = mos("nmos", X_RF + 0.85, Y_BASE + 30.0, 2, 8)
comb(Y_IN_TOP, [mt_right, in_head], ends=(X_SPINE,))
comb(Y_FB, [mt_left, fb_head], ends=(X_RF + 27.5,))
label("FB", mt_left[0], Y_FB)
via(*mt_gate, "Metal1", "Metal2")
wire_v(mt_gate[0], mt_gate[1], Y_VAGC)
via(mt_gate[0], Y_VAGC, "Metal2", "Metal3")
wire_h(Y_VAGC, X_PORT_LEFT - 0.15, mt_gate[0] + 0.15)
label("VAGC", X_PORT_LEFT, Y_VAGC)

# FEEDBACK CAPACITOR
# Top plate (FB) leaves to the left on TopMetal1, bottom plate (IN) on Metal5 to the spine
cf_x, cf_y = X_RF + 29.0, Y_BASE + 6.0
mim(cf_x, cf_y, 40.8)
rect("TopMetal1", X_RF + 26.68, Y_BASE + 27.1, cf_x + 0.5, Y_BASE + 28.9)
via(X_RF + 27.5, Y_FB, "Metal3", "TopMetal1")
rect("Metal5", X_SPINE - 0.3, Y_BASE + 20.2, cf_x - 0.5, Y_BASE + 20.8)
via(X_SPINE, Y_BASE + 20.5, "Metal2", "Metal5")

# LINKS BETWEEN BLOCKS
riser(X_VDD, [Y_VDD_F, Y_VDD_1, Y_VDD_3, Y_VDD_C])
riser(X_PGATE, [Y_PGATE_F, Y_GATE_2])
riser(X_IBT, [Y_IBT, Y_IBT_1, Y_GATE_IBT])
riser(X_OUT, [Y_OUT_C, Y_OUT])
riser(X_VCAS, [Y_VCAS_1, Y_VCAS])
riser(X_LD, [Y_LD_1, Y_LD_3, Y_LD])

drawing.write()

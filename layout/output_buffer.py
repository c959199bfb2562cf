import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import Drawing

PITCH = 9.5
UNIT_W, UNIT_L = 2.0, 8.0
FOLLOWER_W, FOLLOWER_L = 4.0, 4.0
X_LEFT, X_RIGHT = -2.0, 68.0

d = Drawing("output_buffer")
comb, mos = d.comb, d.mos


# TRACKS
Y_ROW_B, Y_ROW_A = 0.0, 3.2
Y_NTAP, Y_VDD = 5.9, 6.4
Y_OUTP, Y_OUTN, Y_IBB = -1.2, -2.0, -2.8
Y_FOLLOWER = -8.5
Y_GATE = -9.8
Y_PTAP, Y_VSS = -12.5, -12.0

# CURRENT SOURCE ARRAY
# Two rows of 2u/8u units about one centroid (P for xmcp, N for xmcn, M for xmd, D for dummies).
# Row A sits half a pitch to the right, and the gates of both rows face one shared Metal1 bar on IBB.
ROWS = [("DNPMPND", 0.0, Y_ROW_B, True), ("DPNNPD", PITCH / 2, Y_ROW_A, False)]
d.rect("NWell", -0.6, -0.6, 66.3, Y_NTAP + 1.3)
d.place("ntap1", 0.0, Y_NTAP, w="66u", l="1u")
nets = {"VDD": [(1.0, Y_VDD), (31.0, Y_VDD), (65.0, Y_VDD)], "P": [], "N": [], "M": []}
gates = []
for pattern, x0, y, gate_up in ROWS:
    for k, role in enumerate(pattern):
        x = x0 + PITCH * k
        left, right, gate = mos("pmos", x, y, UNIT_W, UNIT_L, gate_up)
        nets["VDD"].append(left)
        if role == "D":
            nets["VDD"].append(right)
            sign = 1 if gate_up else -1
            edge = y + UNIT_W if gate_up else y
            d.rect("Metal1", x + 0.07, edge + sign * 0.2, gate[0] + 0.25, edge + sign * 0.46)
            d.rect("Metal1", x + 0.07, edge, x + 0.23, edge + sign * 0.46)
        else:
            nets[role].append(right)
            gates.append(gate)
        if role == "M":
            ibb_tap = (gate[0], 2.6)

xs = [x for x, _ in gates]
d.rect("Metal1", min(xs) - 0.25, Y_ROW_B + UNIT_W + 0.2, max(xs) + 0.25, Y_ROW_A - 0.2)
comb(Y_VDD, nets["VDD"], ends=(X_LEFT,))
comb(Y_OUTP, nets["P"], ends=(X_LEFT,))
comb(Y_OUTN, nets["N"], ends=(X_LEFT,))
comb(Y_IBB, nets["M"] + [ibb_tap], ends=(X_LEFT,))

# FOLLOWERS
# Each follower has its own n-well tied to its source, so there is no body effect on the gain. The
# wells lie either side of the array's centroid, 2.5 um apart (NW.b1 asks 1.8 um), with a substrate
# tie between them.
CENTER = ibb_tap[0]
followers = []
for x, net, gate_end in ((CENTER - 6.34, "P", X_LEFT), (CENTER + 3.25, "N", X_RIGHT)):
    d.rect("NWell", x - 2.0, Y_FOLLOWER - 0.7, x + 5.1, Y_FOLLOWER + FOLLOWER_W + 0.5)
    d.place("ntap1", x - 1.6, Y_FOLLOWER, w="1u", l=f"{FOLLOWER_W:g}u")
    d.rect("Metal1", x - 1.52, Y_FOLLOWER + 0.5, x + 0.23, Y_FOLLOWER + FOLLOWER_W - 0.5)
    source, drain, gate = mos("pmos", x, Y_FOLLOWER, FOLLOWER_W, FOLLOWER_L, gate_up=False)
    comb(Y_OUTP if net == "P" else Y_OUTN, [source])
    comb(Y_GATE, [gate], ends=(gate_end,))
    followers.append(drain)

# SUBSTRATE TIES
d.place("ptap1", CENTER - 0.5, Y_FOLLOWER, w="1u", l=f"{FOLLOWER_W:g}u")
d.place("ptap1", CENTER - 9.5, Y_PTAP, w="19u", l="1u")
comb(Y_VSS, followers + [(CENTER, Y_FOLLOWER + 2.0), (CENTER - 9.0, Y_VSS), (CENTER + 9.0, Y_VSS)],
     ends=(X_LEFT,))

# PORTS
for text, y in (("VDD", Y_VDD), ("OUTP", Y_OUTP), ("OUTN", Y_OUTN), ("IBB", Y_IBB), ("POP", Y_GATE),
                ("VSS", Y_VSS)):
    d.label(text, X_LEFT, y)
d.label("PON", X_RIGHT, Y_GATE)

d.write()

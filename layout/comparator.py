# StrongARM comparator: hold capacitors along the bottom, latch core above them, logic in the flanks
import os
import sys
from functools import partial

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import FINGER, GAP, Cell, Mos  # noqa: E402

# The two MIMs set the width. Their plates keep 0.3 um of Metal5 and 0.99 um of TopMetal1 from the
# outline, so that cells abut on every side, and the core sits on the mirror line x = CENTRE.
WIDTH, HEIGHT = 22.2, 22.5
CENTRE = WIDTH / 2
comparator = Cell("comparator")


def mirror(x):
    return WIDTH - x


def span(l, ng=1):
    return 2 * FINGER + ng * l + (ng - 1) * GAP


def nmos(x, y, w, l, ng=1):
    return Mos(comparator, "nmos", x, y, w, l, ng)


def pmos(x, y, w, l, ng=1):
    return Mos(comparator, "pmos", x, y, w, l, ng)


def pair(kind, inner, y, w, l, ng=1):
    """Two equal devices mirrored about the centre line, 'inner' from it."""
    return (Mos(comparator, kind, CENTRE - inner - span(l, ng), y, w, l, ng),
            Mos(comparator, kind, CENTRE + inner, y, w, l, ng))


m1, m2, m3, m4 = (partial(comparator.wire, f"Metal{n}") for n in (1, 2, 3, 4))


def via(x, y, bottom="Metal1", top="Metal2"):
    comparator.via(x, y, bottom, top)


def contact(x, y, square=False):
    """Poly contact on a Metal1 pad of M1.d's area. The kit's wide pad clears S/D columns above or below
    it; the square one is for the flank rows, where jogs pass 0.22 um beside it."""
    comparator.via(x, y, "GatPoly", "Metal1")
    if square:
        comparator.box("Metal1", x - 0.15, y - 0.165, x + 0.15, y + 0.145)
    else:
        comparator.box("Metal1", x - 0.3, y - 0.08, x + 0.3, y + 0.08)


def bar(x1, x2, y):
    """Poly bar 0.34 um high from y, over the fingers between x1 and x2."""
    comparator.box("GatPoly", min(x1, x2), y, max(x1, x2), y + 0.34)


# rails, taps and wells
comparator.port("vss", "Metal1", 0, 0, WIDTH, 1.2)
comparator.port("vdd", "Metal1", 0, HEIGHT - 1.4, WIDTH, HEIGHT)
comparator.place("ptap1", WIDTH - 0.3, 0.2, {"w": "1u", "l": f"{WIDTH - 0.6:g}u"}, rotation=1)
comparator.place("ntap1", WIDTH - 0.3, HEIGHT - 1.34, {"w": "1u", "l": f"{WIDTH - 0.6:g}u"}, rotation=1)
comparator.box("nBuLay", 0, HEIGHT - 1.58, WIDTH, HEIGHT)
# The PMOS of the flanks sit in wells along the side edges, so that those of an abutted neighbour merge
# with them, and the latch PMOS in a band under the vdd rail. The three join under the ntap row.
FLANK_WELL, BAND_WELL, WELL_FLOOR = 2.02, 3.45, 18.8
comparator.box("NWell", 0, 11.0, FLANK_WELL, HEIGHT)
comparator.box("NWell", mirror(FLANK_WELL), 11.0, WIDTH, HEIGHT)
comparator.box("NWell", BAND_WELL, WELL_FLOOR, mirror(BAND_WELL), HEIGHT)
comparator.box("NWell", 0, HEIGHT - 1.58, WIDTH, HEIGHT)

# hold capacitors, bottom plates on the floating gates, top plates joined over the centre and taken to vss
MIM_Y, MIM_LEFT = 0.9, 0.9
comparator.place("cmim", MIM_LEFT, MIM_Y, {"w": "9u", "l": "9u"})
comparator.place("cmim", mirror(MIM_LEFT) - 9.0, MIM_Y, {"w": "9u", "l": "9u"})
comparator.box("TopMetal1", MIM_LEFT + 8.91, MIM_Y + 0.09, mirror(MIM_LEFT + 8.91), MIM_Y + 1.89)
comparator.box("TopVia1", CENTRE - 0.21, 1.74, CENTRE + 0.21, 2.16)
comparator.box("Metal5", CENTRE - 0.31, 1.0, CENTRE + 0.31, 2.4)
via(CENTRE, 1.3, "Metal1", "Metal5")
# The bottom plates' Via4s keep 0.81 um from the MIM (MIM.i of the kit's Magic rules), on tabs above the plates.
GATE_P, GATE_N, TAB = 5.44, mirror(5.44), 10.85
for x in (GATE_P, GATE_N):
    comparator.box("Metal5", x - 0.3, 10.3, x + 0.3, 11.05)
    via(x, TAB, "Metal3", "Metal5")

# vss strap up the gap between the plates, and a line above them to the flanks
VSS_LEFT, VSS_RIGHT = 3.55, mirror(3.55)
comparator.box("Metal1", CENTRE - 0.25, 1.0, CENTRE + 0.25, 10.85)
comparator.box("Metal1", VSS_LEFT - 0.15, 10.6, VSS_RIGHT + 0.15, 10.85)

# input pair in common centroid: p1 and n1 below, n2 and p2 above, tail in the middle
LOWER, UPPER = 11.45, 14.05
p1, n1 = pair("nmos", 1.1, LOWER, 4, 1.5, ng=2)
n2, p2 = pair("nmos", 1.1, UPPER, 4, 1.5, ng=2)
tail = nmos(CENTRE - 0.84, LOWER, 0.5, 1)
DRAIN_P, FIRE, DRAIN_N = CENTRE - 0.55, CENTRE, CENTRE + 0.55

# tail net: outer columns joined between the rows, one Metal2 line through the lower row
TAIL_LINE = LOWER + 0.3
for device in (p1, n1):
    for index in (0, 2):
        x = device.column(index)
        m1((x, LOWER + 1.9), (x, UPPER + 0.1))
        via(x, TAIL_LINE)
via(tail.column(1), LOWER + 0.25)
m2((p1.column(0), TAIL_LINE), (n1.column(2), TAIL_LINE))
m1((tail.column(0), LOWER + 0.25), (tail.column(0), 10.7))

# tail gate and the fire trunk
bar(tail.finger(0) - 0.5, tail.finger(0) + 0.5, LOWER - 0.46)
contact(FIRE, LOWER - 0.29)
via(FIRE, LOWER - 0.29, "Metal1", "Metal3")

# drains to the trunks beside the centre line
for device, y, trunk in ((p1, LOWER + 1.0, DRAIN_P), (n1, LOWER + 1.0, DRAIN_N),
                         (n2, UPPER + 0.7, DRAIN_N), (p2, UPPER + 1.3, DRAIN_P)):
    via(device.column(1), y)
    m2((device.column(1), y), (trunk, y))
    via(trunk, y, "Metal2", "Metal3")

# gates: the lower row to the trunks from the plates, the upper row across the quad
GATE_LOW = LOWER - 0.29
for device, trunk in ((p1, GATE_P), (n1, GATE_N)):
    bar(device.x + FINGER, device.right - FINGER, LOWER - 0.46)
    x = device.finger(0) if device is p1 else device.finger(1)
    contact(x, GATE_LOW)
    via(x, GATE_LOW)
    m2((x, GATE_LOW), (trunk, GATE_LOW))
    via(trunk, GATE_LOW, "Metal2", "Metal3")


def crossing(left_start, right_start, own, far):
    """Two Metal4 lines across the centre line, each at 'own' on its starting half and at 'far' beyond
    it, so that either sees the mirror image of what the other sees. The right one passes the left one
    on a short Metal5 bridge. Returns the x where each line goes on at 'far'."""
    jog = 0.25
    m4((left_start, own), (CENTRE - jog, own), (CENTRE - jog, far))
    m4((right_start, own), (CENTRE + jog, own))
    via(CENTRE + jog, own, "Metal4", "Metal5")
    comparator.wire("Metal5", (CENTRE + jog, own), (CENTRE + jog, far), (CENTRE - jog - 0.5, far))
    via(CENTRE - jog - 0.5, far, "Metal4", "Metal5")
    return CENTRE - jog, CENTRE - jog - 0.5


GATE_HIGH, GATE_FAR = UPPER + 2.29, UPPER + 2.79
for device in (n2, p2):
    bar(device.x + FINGER, device.right - FINGER, UPPER + 2.12)
n2_gate, p2_gate = n2.finger(0), p2.finger(1)
for x in (n2_gate, p2_gate):
    contact(x, GATE_HIGH)
    via(x, GATE_HIGH, "Metal1", "Metal4")
gate_n_end, gate_p_end = crossing(n2_gate, p2_gate, GATE_HIGH, GATE_FAR)
m4((gate_n_end, GATE_FAR), (GATE_N, GATE_FAR))
m4((gate_p_end, GATE_FAR), (GATE_P, GATE_FAR))
for trunk in (GATE_P, GATE_N):
    via(trunk, GATE_FAR, "Metal3", "Metal4")
    m3((trunk, TAB), (trunk, GATE_FAR))
    comparator.box("Metal3", trunk - 0.145, TAB, trunk + 0.145, GATE_LOW)

# cross-coupled NMOS, sources on the drain trunks
LATCH = 17.4
latch1n, latch2n = pair("nmos", 1.1, LATCH, 2, 1, ng=2)
for device, trunk in ((latch1n, DRAIN_P), (latch2n, DRAIN_N)):
    y = LATCH + 0.5
    via(device.column(0), y)
    via(device.column(2), y)
    m2((device.column(0), y), (device.column(2), y), (trunk, y))
    via(trunk, y, "Metal2", "Metal3")

# latch PMOS over their NMOS, precharge devices towards the centre on one fire bar
BAND = 19.5
latch1p, latch2p = pair("pmos", CENTRE - 8.62, BAND, 1, 0.5)
pre3, pre4 = pair("pmos", CENTRE - 9.73, BAND, 0.5, 0.13)
pre1, pre2 = pair("pmos", CENTRE - 10.84, BAND, 0.5, 0.13)
comparator.box("pSD", latch1p.x - 0.18, BAND - 0.3, latch2p.right + 0.18, BAND + 1.3)
# The fire bar runs above the precharge devices, away from the Metal4 lines that cross the latch.
PRE_GATE = pre1.top + 0.29
bar(pre3.x + FINGER, pre4.right - FINGER, pre1.top + 0.12)
contact(FIRE, PRE_GATE, square=True)
via(FIRE, PRE_GATE, "Metal1", "Metal3")
# pre1 and pre2 have their drains outside, so that the vias keep clear of the fire trunk
for x in (latch1p.column(0), pre3.column(1), pre1.column(1)):
    m1((x, BAND + 0.5), (x, HEIGHT - 1.0))
    m1((mirror(x), BAND + 0.5), (mirror(x), HEIGHT - 1.0))
for device, trunk in ((pre1, DRAIN_P), (pre2, DRAIN_N)):
    x = device.column(0) if device is pre1 else device.column(1)
    via(x, BAND + 0.35, "Metal1", "Metal3")
    m3((trunk, LOWER + 1.0), (trunk, BAND + 0.35), (x, BAND + 0.35))

# latch outputs: drain to drain between the rows, gate bars joined by a Metal1 post
OUT_N, OUT_P = latch1n.column(1), latch2n.column(1)
GATE_POST = 7.5
for nmos_device, pmos_device, pre, post in ((latch1n, latch1p, pre3, GATE_POST),
                                           (latch2n, latch2p, pre4, mirror(GATE_POST))):
    drain = nmos_device.column(1)
    m1((drain, nmos_device.top), (drain, pmos_device.y))
    inner = pre.column(0) if pre is pre3 else pre.column(1)
    m1((drain, BAND + 0.15), (inner, BAND + 0.15))
    bar(nmos_device.x + FINGER, nmos_device.right - FINGER, LATCH + 1.12)
    contact(post, LATCH + 1.29)
    finger = pmos_device.finger(0)
    bar(min(post - 0.15, finger - 0.25), max(post + 0.15, finger + 0.25), BAND - 0.46)
    contact(post, BAND - 0.29)
    m1((post, LATCH + 1.29), (post, BAND - 0.29))


# flanks: each gate is one row, PMOS by the side edge, NMOS inside, on one poly bar
class Row:
    def __init__(self, side, y, wn, wp, shared=True):
        self.y = y
        self.x = (lambda x: x) if side == "left" else mirror
        self.pmos = pmos(0.9 if side == "left" else mirror(1.71), y, wp, 0.13)
        self.nmos = nmos(2.33 if side == "left" else mirror(3.14), y, wn, 0.13)
        self.p_rail, self.p_mid = self.x(1.05), self.x(1.56)
        self.n_mid, self.n_rail = self.x(2.48), self.x(2.99)
        self.gate_x = self.x(2.02)
        self.gate_y, self.out_y = y - 0.29, y + 0.15
        if shared:
            ends = (self.pmos.finger(0), self.nmos.finger(0))
            bar(min(ends) - 0.065, max(ends) + 0.065, y - 0.46)
            contact(self.gate_x, self.gate_y, square=True)

    def inverter(self):
        m1((self.p_mid, self.out_y), (self.n_mid, self.out_y))
        self.supplies()
        return self

    def supplies(self, pmos_rail=True, nmos_rail=True):
        if pmos_rail:
            m1((self.p_rail, self.out_y), (self.x(VDD_STRAP), self.out_y))
        if nmos_rail:
            m1((self.n_rail, self.out_y), (self.x(VSS_LEFT), self.out_y))


def stub(x, y, trunk):
    """Metal2 from Metal1 at (x, y) to a Metal3 trunk."""
    via(x, y)
    m2((x, y), (trunk, y))
    via(trunk, y, "Metal2", "Metal3")


def chain(rows):
    """Each row's output into the next row's gate, on Metal2 over the contact column."""
    for driving, driven in zip(rows, rows[1:]):
        via(driving.gate_x, driving.out_y)
        via(driven.gate_x, driven.gate_y)
        m2((driving.gate_x, driving.out_y), (driven.gate_x, driven.gate_y))


def rows(side, y, sizes):
    placed = []
    for wn, wp in sizes:
        placed.append(Row(side, y, wn, wp))
        y += max(wn, wp) + 0.82
    return placed


# Every trunk that switches while the gates are held has a twin at the mirrored place, a dummy where
# the other flank does not need it, so that both halves see the same coupling. Near its threshold the
# latch is still deciding when set, clear and the SR latch behind them move, so those nets keep away
# from the held gates and the latch: they run outside the output inverters' contacts and over the rail.
VDD_STRAP, SWITCH, OUTPUT_ROW = 0.4, 11.5, 19.18
TRACK, TRACK_B, FIRE_TRUNK = 4.4, 4.9, 1.9
TRACK_LINE, TRACK_B_LINE, INN_LINE = 12.0, 12.5, 11.5
CLEAR_B_LINE, FIRE_LINE, DEC_LINE = HEIGHT - 1.1, HEIGHT - 0.7, HEIGHT - 0.5
SET_B, DEC, CLEAR_B, STATE_B, STATE = 0.4, 0.9, 1.4, 3.4, 3.9
OUT_STACK, CROSS_OWN, CROSS_FAR = 3.4, 18.7, 19.15

# flank straps and implants
for strap in (VSS_LEFT, VSS_RIGHT):
    comparator.box("Metal1", strap - 0.15, 10.6, strap + 0.15, 20.6)
for strap in (VDD_STRAP, mirror(VDD_STRAP)):
    comparator.box("Metal1", strap - 0.15, 12.9, strap + 0.15, HEIGHT - 1.0)
comparator.box("pSD", 0.72, 11.2, 1.89, 20.9)
comparator.box("pSD", mirror(1.89), 11.2, mirror(0.72), 20.9)

# sampling switches, the input between the devices and the held gate on their outer columns
for side, gate_trunk in (("left", GATE_P), ("right", GATE_N)):
    switch = Row(side, SWITCH, 0.3, 0.3, shared=False)
    x = switch.x
    m1((switch.p_mid, switch.out_y), (switch.n_mid, switch.out_y))
    m1((switch.gate_x, switch.out_y), (switch.gate_x, TAB))
    for column in (switch.p_rail, switch.n_rail):
        comparator.box("Metal1", column - 0.15, SWITCH, column + 0.15, SWITCH + 0.3)
        via(column, switch.out_y)
    m2((switch.p_rail, switch.out_y), (gate_trunk, switch.out_y))
    via(gate_trunk, switch.out_y, "Metal2", "Metal3")
    bar(switch.nmos.finger(0) - 0.065, switch.nmos.finger(0) + 0.065, SWITCH - 0.46)
    contact(switch.nmos.finger(0), switch.gate_y)
    bar(switch.pmos.finger(0) - 0.065, switch.pmos.finger(0) + 0.065, SWITCH + 0.42)
    contact(switch.pmos.finger(0), SWITCH + 0.59)
    stub(switch.nmos.finger(0), switch.gate_y, x(TRACK))
    stub(switch.pmos.finger(0), SWITCH + 0.59, x(TRACK_B))
    if side == "left":
        via(switch.gate_x, TAB)
        m2((switch.gate_x, TAB), (0.1, TAB))
        comparator.port("inp", "Metal2", 0, TAB - 0.1, 1.0, TAB + 0.1)
    else:
        via(switch.gate_x, TAB, "Metal1", "Metal3")
        m3((switch.gate_x, TAB), (switch.gate_x, INN_LINE))
        via(switch.gate_x, INN_LINE, "Metal3", "Metal4")
        m4((mirror(0.6), INN_LINE), (0.1, INN_LINE))
        comparator.port("inn", "Metal4", 0, INN_LINE - 0.1, 1.0, INN_LINE + 0.1)
for trunk, line in ((TRACK, TRACK_LINE), (TRACK_B, TRACK_B_LINE)):
    via(trunk, line, "Metal3", "Metal4")
    via(mirror(trunk), line, "Metal3", "Metal4")
    m4((trunk, line), (mirror(trunk), line))

# strobe buffer, right flank
buffers = rows("right", 12.9, [(0.3, 0.6), (0.3, 0.6), (0.3, 0.6), (0.6, 1.2)])
for row in buffers:
    row.inverter()
chain(buffers)
strobe_row, track_row, _, fire_row = buffers
via(strobe_row.gate_x, strobe_row.gate_y)
m2((strobe_row.gate_x, strobe_row.gate_y), (WIDTH - 0.1, strobe_row.gate_y))
comparator.port("strobe", "Metal2", WIDTH - 1.0, strobe_row.gate_y - 0.1, WIDTH, strobe_row.gate_y + 0.1)
for row, trunk, bottom in ((strobe_row, TRACK, SWITCH - 0.29), (track_row, TRACK_B, SWITCH + 0.59)):
    m2((row.gate_x, row.out_y), (mirror(trunk), row.out_y))
    via(mirror(trunk), row.out_y, "Metal2", "Metal3")
    for x in (trunk, mirror(trunk)):
        m3((x, bottom), (x, row.out_y))
# Fire runs on Metal2 over the vdd rail. On Metal4 across the latch it coupled 0.3 fF into outp and
# 0.1 fF into outn, whose crossing line it faced, and the extracted offset was -7.3 mV.
stub(fire_row.gate_x, fire_row.out_y, mirror(FIRE_TRUNK))
comparator.box("Metal2", fire_row.gate_x - 0.18, fire_row.out_y - 0.1,
               mirror(FIRE_TRUNK) + 0.15, fire_row.out_y + 0.25)
for x in (FIRE_TRUNK, mirror(FIRE_TRUNK)):
    m3((x, fire_row.out_y), (x, FIRE_LINE))
    via(x, FIRE_LINE, "Metal2", "Metal3")
via(FIRE, FIRE_LINE, "Metal2", "Metal3")
m3((FIRE, LOWER - 0.29), (FIRE, FIRE_LINE))
m2((FIRE_TRUNK, FIRE_LINE), (mirror(FIRE_TRUNK), FIRE_LINE))

# output inverters on outn and outp, at the same height in both flanks
for side in ("left", "right"):
    first, second = rows(side, OUTPUT_ROW, [(0.3, 0.3), (0.3, 0.3)])
    first.inverter()
    second.inverter()
    chain([first, second])
    x = first.x
    stub(first.gate_x, first.gate_y, x(OUT_STACK))
    m3((x(OUT_STACK), first.gate_y), (x(OUT_STACK), CROSS_OWN))
    via(x(OUT_STACK), CROSS_OWN, "Metal3", "Metal4")
    comparator.box("Metal3", x(OUT_STACK) - 0.195, CROSS_OWN - 0.1, x(OUT_STACK) + 0.195, first.gate_y + 0.275)
    if side == "left":
        set_row = second
    else:
        clear_row = second
for x, y in ((OUT_N, CROSS_OWN), (OUT_P, CROSS_OWN), (GATE_POST, CROSS_FAR), (mirror(GATE_POST), CROSS_FAR)):
    via(x, y, "Metal1", "Metal4")
out_n_end, out_p_end = crossing(OUT_STACK, mirror(OUT_STACK), CROSS_OWN, CROSS_FAR)
m4((out_n_end, CROSS_FAR), (mirror(GATE_POST), CROSS_FAR))
m4((out_p_end, CROSS_FAR), (GATE_POST, CROSS_FAR))

# NAND SR latch and output driver, left flank
nand = rows("left", 12.9, [(0.3, 0.3)] * 4)
driver = Row("left", nand[-1].y + 1.12, 0.3, 0.6).inverter()
for first, second_input in ((nand[0], nand[1]), (nand[2], nand[3])):
    # output: both PMOS drains and the first NMOS drain
    m1((first.p_mid, first.out_y), (first.n_mid, first.out_y))
    m1((first.p_mid, first.y), (second_input.p_mid, second_input.y + 0.3))
    first.supplies(nmos_rail=False)
    second_input.supplies(nmos_rail=False)
    # series node between the NMOS, vss on the second one's inner column
    jog = first.y + 0.3 + 0.28
    m1((first.n_rail, first.y + 0.3), (first.n_rail, jog), (first.n_mid, jog), (first.n_mid, second_input.y))
    m1((second_input.n_rail, second_input.out_y), (VSS_LEFT, second_input.out_y))
# set_b into the first NAND, clear_b over the vdd rail into the second
stub(set_row.gate_x, set_row.out_y, SET_B)
stub(nand[0].gate_x, nand[0].gate_y, SET_B)
m3((SET_B, nand[0].gate_y), (SET_B, set_row.out_y))
stub(clear_row.gate_x, clear_row.out_y, mirror(0.7))
m3((mirror(0.7), clear_row.out_y), (mirror(0.7), CLEAR_B_LINE))
via(mirror(0.7), CLEAR_B_LINE, "Metal3", "Metal4")
m4((mirror(0.7), CLEAR_B_LINE), (CLEAR_B, CLEAR_B_LINE))
via(CLEAR_B, CLEAR_B_LINE, "Metal3", "Metal4")
stub(nand[2].gate_x, nand[2].gate_y, CLEAR_B)
m3((CLEAR_B, nand[2].gate_y), (CLEAR_B, CLEAR_B_LINE))
# state into the second NAND, state_b into the first and the driver
stub(nand[0].gate_x, nand[0].out_y, STATE)
stub(nand[3].gate_x, nand[3].gate_y, STATE)
m3((STATE, nand[0].out_y), (STATE, nand[3].gate_y))
stub(nand[2].gate_x, nand[2].out_y, STATE_B)
stub(nand[1].gate_x, nand[1].gate_y, STATE_B)
stub(driver.gate_x, driver.gate_y, STATE_B)
m3((STATE_B, nand[1].gate_y), (STATE_B, driver.gate_y))
# dec over the vdd rail to the right edge
stub(driver.gate_x, driver.out_y, DEC)
m3((DEC, driver.out_y), (DEC, DEC_LINE))
via(DEC, DEC_LINE, "Metal3", "Metal4")
m4((DEC, DEC_LINE), (WIDTH - 0.1, DEC_LINE))
comparator.port("dec", "Metal4", WIDTH - 1.0, DEC_LINE - 0.1, WIDTH, DEC_LINE + 0.1)

comparator.write(output, WIDTH, HEIGHT)  # noqa: F821 (given with -rd)

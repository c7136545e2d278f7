# CTIA: folded-cascode OTA under its 4 pF cap_cmim, reset switch and driver
import os
import sys
from functools import partial

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Cell, Mos, um  # noqa: E402

# The cap sets the outline. Its plates keep half their layer's spacing from every edge (0.3 um of
# Metal5, 0.82 um of TopMetal1) so that cells abut safely, and the left band holds the plates' contacts.
WIDTH, HEIGHT = 55.1, 53.4
MIM_X, MIM_Y = 2.6, 0.9
UPPER = HEIGHT - 16.5
ctia = Cell("ctia")


def nmos(x, y, w, l, ng=1):
    return Mos(ctia, "nmos", x, y, w, l, ng)


def pmos(x, y, w, l, ng=1):
    return Mos(ctia, "pmos", x, y, w, l, ng)


def stack(x, y, kind, sizes, gap=0.36):
    """Devices of one L placed bottom to top, close enough that their poly fingers join."""
    placed = []
    for w, l in sizes:
        placed.append(Mos(ctia, kind, x, placed[-1].top + gap if placed else y, w, l))
    return placed


m1, m2, m3, m4 = (partial(ctia.wire, f"Metal{n}") for n in (1, 2, 3, 4))


def via(x, y, bottom="Metal1", top="Metal2"):
    ctia.via(x, y, bottom, top)


def stub(x, y, trunk):
    """Metal2 from Metal1 at (x, y) to the Metal3 trunk at x = trunk."""
    via(x, y)
    m2((x, y), (trunk, y))
    via(trunk, y, "Metal2", "Metal3")


# rails, taps and well
ctia.port("vss", "Metal1", 0, 0, WIDTH, 1.2)
ctia.port("vdd", "Metal1", 0, HEIGHT - 1.4, WIDTH, HEIGHT)
# The ptap row starts 0.2 um inside the outline, so that it keeps Act.b and pSD.b to a flipped neighbour's.
ctia.place("ptap1", WIDTH - 0.3, 0.2, {"w": "1u", "l": um(WIDTH - 0.6)}, rotation=1)
ctia.place("ntap1", WIDTH - 0.3, HEIGHT - 1.34, {"w": "1u", "l": um(WIDTH - 0.6)}, rotation=1)
# The well and the tap's buried layer run to the outline, so that those of an abutted neighbour merge with them.
ctia.box("NWell", 0, UPPER, WIDTH, HEIGHT)
ctia.box("nBuLay", 0, HEIGHT - 1.58, WIDTH, HEIGHT)

# integration capacitor, top plate on in
IN_LINE, VMID_LINE, OUT_LINE = 25.0, 26.0, UPPER + 0.3
ctia.place("cmim", MIM_X, MIM_Y, {"w": "51.6u", "l": "51.6u"})
# The top plate comes down through a Metal5 island left of the bottom plate.
ctia.via(1.45, IN_LINE, "Metal4", "Metal5")
ctia.box("Metal5", 1.14, IN_LINE - 0.31, 1.76, IN_LINE + 0.31)
ctia.box("TopVia1", 1.24, IN_LINE - 0.21, 1.66, IN_LINE + 0.21)
ctia.box("TopMetal1", 0.82, IN_LINE - 0.82, MIM_X + 0.6, IN_LINE + 0.82)
# The bottom plate's Via4s keep 0.81 um from the MIM, as the kit's Magic rules ask (MIM.i, which the
# KLayout deck lacks), so they sit on a Metal5 tab that widens the plate.
ctia.box("Metal5", 1.5, OUT_LINE - 2.0, MIM_X - 0.6, OUT_LINE + 2.0)
for y in (OUT_LINE - 1.7, OUT_LINE - 0.85, OUT_LINE, OUT_LINE + 0.85, OUT_LINE + 1.7):
    ctia.via(1.69, y, "Metal4", "Metal5")
m4((1.69, OUT_LINE - 1.7), (1.69, OUT_LINE + 1.7))

# bias mirrors on ibias, one poly column: mb0, mb1, mb2, mb5, then the four units of the tail
PBIAS_LOW, PCASCODE, NFEED, NCASCODE, PBIAS = 6.0, 6.5, 7.0, 7.5, 8.0
mb0, mb1, mb2, mb5, *tail_units = stack(1.0, 2.0, "nmos", [(1, 4), (0.9, 4), (0.5, 4), (0.45, 4)] + [(1.1, 4)] * 4)
left, right = mb0.column(0), mb0.column(1)
m1((left, 1.0), (left, tail_units[-1].top))
m1((right, tail_units[0].y), (right, tail_units[-1].top))
ibias_gate = mb0.gate("bottom", at=3.34)
m1(ibias_gate, (right, ibias_gate[1]), (right, mb0.y))
via(4.5, ibias_gate[1])
m2((4.5, ibias_gate[1]), (0.1, ibias_gate[1]))
ctia.port("ibias", "Metal2", 0, ibias_gate[1] - 0.1, 1.0, ibias_gate[1] + 0.1)
for device, trunk in ((mb1, PBIAS_LOW), (mb2, PCASCODE), (mb5, NFEED)):
    stub(right, device.y + device.h / 2, trunk)

# NMOS cascode bias stack and mb1c, one poly column with its contact between them
mnc4, mnc3, mnc2, mnc1 = stack(1.0, tail_units[-1].top + 0.54, "nmos", [(0.5, 4)] * 4)
mb1c = nmos(1.0, mnc1.top + 0.8, 2, 4)
m1((left, tail_units[-1].top), (left, mnc4.y))
m1((right, mnc4.top), (right, mnc3.y))
m1((left, mnc3.top), (left, mnc2.y))
m1((right, mnc2.top), (right, mnc1.y))
ncascode_contact = (3.34, mnc1.top + 0.4)
ctia.box("GatPoly", 1.34, mnc1.top, 5.34, mb1c.y)
ctia.via(*ncascode_contact, "GatPoly", "Metal1")
m1((left, mnc1.top), (left, ncascode_contact[1]), ncascode_contact)
stub(*ncascode_contact, NCASCODE)
stub(right, mb1c.y + 0.5, PBIAS_LOW)
stub(left, mb1c.y + 1.5, PBIAS)

# tail cascode
NCASCODE_LINE = 9.59
mtc = nmos(6.3, 11.0, 8, 4, ng=2)
m1((right, tail_units[-1].top - 0.37), (mtc.column(0), tail_units[-1].top - 0.37))
m1((mtc.column(0), mtc.top), (mtc.column(0), mtc.top + 0.3), (mtc.column(2), mtc.top + 0.3), (mtc.column(2), mtc.top))
tail_gate = mtc.gate("bottom")
m1(tail_gate, (tail_gate[0], NCASCODE_LINE))
via(tail_gate[0], NCASCODE_LINE)

# output mirror and NMOS cascodes, mirrored about the middle
CENTRE_LEFT, CENTRE_RIGHT, SINK_LINE = 26.0, 29.0, 4.86
mn1, mn2 = nmos(CENTRE_LEFT - 8.68, 2.0, 2, 8), nmos(CENTRE_RIGHT, 2.0, 2, 8)
mc3, mc4 = nmos(CENTRE_LEFT - 9.06, 5.3, 8, 4, ng=2), nmos(CENTRE_RIGHT, 5.3, 8, 4, ng=2)
MIRROR, OUT = mc3.column(1), mc4.column(1)
m1((mn1.column(0), 1.0), (mn1.column(0), mn1.y))
m1((mn2.column(1), 1.0), (mn2.column(1), mn2.y))
for sink, cascode in ((mn1.column(1), mc3), (mn2.column(0), mc4)):
    m1((sink, mn1.top), (sink, cascode.y))
    m1((cascode.column(0), cascode.y), (cascode.column(0), SINK_LINE), (cascode.column(2), SINK_LINE),
       (cascode.column(2), cascode.y))
mirror_gate = mn1.gate("top", at=27.5, span=(mn1.x + 0.34, mn2.right - 0.34))
stub(*mirror_gate, MIRROR)
cascode_gate = mc3.gate("top", at=27.5, span=(mc3.x + 0.34, mc4.right - 0.34))
via(*cascode_gate)
m2((NCASCODE, NCASCODE_LINE), cascode_gate)
via(NCASCODE, NCASCODE_LINE, "Metal2", "Metal3")
via(MIRROR, 7.3, "Metal1", "Metal3")
via(OUT, 7.3, "Metal1", "Metal3")

# input pair in common centroid: m1a and m2a below, m2b and m1b above
FOLD_MIRROR, FOLD_OUT, TAIL = 27.0, 28.0, 16.6
INP_LEFT, INN_LEFT, INN_RIGHT, INP_RIGHT = 15.4, 15.9, 39.0, 39.5
m1a, m2a = nmos(CENTRE_LEFT - 9.06, 11.0, 4, 4, ng=2), nmos(CENTRE_RIGHT, 11.0, 4, 4, ng=2)
m2b, m1b = nmos(CENTRE_LEFT - 9.06, 14.2, 4, 4, ng=2), nmos(CENTRE_RIGHT, 14.2, 4, 4, ng=2)
for row, tail_line in (((m1a, m2a), 11.3), ((m2b, m1b), 15.9)):
    for device in row:
        via(device.column(0), tail_line)
        via(device.column(2), tail_line)
    m2((TAIL, tail_line), (row[1].column(2), tail_line))
    via(TAIL, tail_line, "Metal2", "Metal3")
m3((TAIL, 11.3), (TAIL, 15.9))
via(mtc.column(1), 11.3)
m2((mtc.column(1), 11.3), (TAIL, 11.3))
drains = [(m1a, 12.0, FOLD_OUT), (m2a, 12.7, FOLD_MIRROR), (m2b, 14.5, FOLD_MIRROR), (m1b, 15.2, FOLD_OUT)]
for device, y, trunk in drains:
    stub(device.column(1), y, trunk)
gates = [(m1a, "bottom", 0, INN_LEFT, IN_LINE), (m2b, "top", 0, INP_LEFT, VMID_LINE),
         (m2a, "bottom", 1, INP_RIGHT, VMID_LINE), (m1b, "top", 1, INN_RIGHT, IN_LINE)]
for device, side, finger, trunk, line in gates:
    gate = device.gate(side, at=device.finger(finger))
    stub(*gate, trunk)
    m3((trunk, gate[1]), (trunk, line))
    via(trunk, line, "Metal3", "Metal4")

# in and vmid lines
SWITCH = 46.5
m4((0.1, IN_LINE), (SWITCH + 0.15, IN_LINE))
ctia.port("in", "Metal4", 0, IN_LINE - 0.1, 1.0, IN_LINE + 0.1)
m4((0.1, VMID_LINE), (INP_RIGHT, VMID_LINE))
ctia.port("vmid", "Metal4", 0, VMID_LINE - 0.1, 1.0, VMID_LINE + 0.1)

# folding sources and PMOS cascodes
DRAIN_LINE = UPPER + 6.5
mp1, mp2 = pmos(CENTRE_LEFT - 17.82, UPPER + 10.4, 16, 4, ng=4), pmos(CENTRE_RIGHT, UPPER + 10.4, 16, 4, ng=4)
mc1, mc2 = pmos(mp1.column(3) - 1.53, UPPER + 4.1, 4, 1), pmos(mp2.column(1) - 0.15, UPPER + 4.1, 4, 1)
for device in (mp1, mp2):
    for index in (0, 2, 4):
        m1((device.column(index), device.top), (device.column(index), HEIGHT - 1.0))
for device, y, trunk in ((mp1, UPPER + 11.4, FOLD_MIRROR), (mp2, UPPER + 12.1, FOLD_OUT)):
    via(device.column(1), y)
    via(device.column(3), y)
    m2((device.column(1), y), (device.column(3), y), (trunk, y))
    via(trunk, y, "Metal2", "Metal3")
    m3((trunk, 12.0 if trunk == FOLD_OUT else 12.7), (trunk, y))
m1((mc1.column(1), mc1.top), (mc1.column(1), mp1.y))
m1((mc2.column(0), mc2.top), (mc2.column(0), mp2.y))
pbias_gate = mp1.gate("bottom", span=(mp1.x + 0.34, mp2.right - 0.34))
pcascode_gate = mc1.gate("bottom", span=(mc1.x + 0.34, mc2.right - 0.34))
stub(*pcascode_gate, PCASCODE)
stub(mc1.column(0), DRAIN_LINE, MIRROR)
stub(mc2.column(1), DRAIN_LINE, OUT)
m3((MIRROR, mirror_gate[1]), (MIRROR, DRAIN_LINE))
m3((OUT, 7.3), (OUT, DRAIN_LINE))

# PMOS bias column: the pcascode stack, mb3 on pbias, mb6 and mb4 on nfeed
mpc4, mpc3, mpc2, mpc1 = stack(1.0, UPPER + 1.5, "pmos", [(0.4, 1)] * 4)
mb3 = pmos(1.0, UPPER + 5.1, 4, 4)
mb6, mb4 = stack(1.0, UPPER + 10.04, "pmos", [(2, 4)] * 2)
short = mpc1.column(1)
m1((left, mpc1.y), (left, HEIGHT - 1.0))
m1((short, mpc2.top), (short, mpc1.y))
m1((left, mpc3.top), (left, mpc2.y))
m1((short, mpc4.top), (short, mpc3.y))
stack_gate = mpc4.gate("bottom")
m1((left, mpc4.y), (left, stack_gate[1]), stack_gate)
stub(*stack_gate, PCASCODE)
diode_gate = mb3.gate("bottom", at=3.34)
m1(diode_gate, (right, diode_gate[1]), (right, mb3.y))
m1((right, diode_gate[1]), (pbias_gate[0], diode_gate[1]), pbias_gate)
via(PBIAS, diode_gate[1], "Metal1", "Metal3")
nfeed_gate = mb6.gate("bottom", at=3.34)
m1(nfeed_gate, (right, nfeed_gate[1]), (right, mb6.y))
stub(4.5, nfeed_gate[1], NFEED)
stub(right, mb4.y + 1.0, NCASCODE)

# bias trunks
m3((PBIAS_LOW, mb1.y + mb1.h / 2), (PBIAS_LOW, mb1c.y + 0.5))
m3((PCASCODE, mb2.y + mb2.h / 2), (PCASCODE, pcascode_gate[1]))
m3((NFEED, mb5.y + mb5.h / 2), (NFEED, nfeed_gate[1]))
m3((NCASCODE, NCASCODE_LINE), (NCASCODE, mb4.y + 1.0))
m3((PBIAS, mb1c.y + 1.5), (PBIAS, diode_gate[1]))

# reset driver, each inverter on one poly line across the well edge, and the switch
GAP_LINE = UPPER - 0.2
md1n, md1p = nmos(51.0, UPPER - 1.2, 0.3, 0.13), pmos(51.0, UPPER + 0.5, 0.6, 0.13)
md2n, md2p = nmos(49.0, UPPER - 1.2, 0.3, 0.13), pmos(49.0, UPPER + 0.5, 0.6, 0.13)
msn, msp = nmos(SWITCH, UPPER - 1.4, 0.5, 0.5), pmos(SWITCH, UPPER + 0.5, 0.5, 0.5)
# The driver's NMOS are too far from the vss rail for LU.b (20 um), so they get a tap of their own.
ctia.place("ptap1", 52.4, UPPER - 3.2, {"w": "1u", "l": "6.6u"}, rotation=1)
ctia.wire("Metal1", (52.2, UPPER - 2.7), (WIDTH - 1.2, UPPER - 2.7), (WIDTH - 1.2, 1.0), width=0.3)
for lower, upper in ((md1n, md1p), (md2n, md2p)):
    x = lower.x
    ctia.box("GatPoly", x + 0.34, lower.top, x + 0.47, upper.y)
    ctia.box("GatPoly", x + 0.34, GAP_LINE - 0.15, x + 1.26, GAP_LINE + 0.15)
    ctia.via(x + 1.11, GAP_LINE, "GatPoly", "Metal1")
    m1((x + 0.15, lower.top), (x + 0.15, upper.y))
    m1((x + 0.66, lower.y), (x + 0.66, UPPER - 2.5))
    m1((x + 0.66, upper.top), (x + 0.66, HEIGHT - 1.0))
ctia.box("Metal1", 51.98, GAP_LINE - 0.08, 52.6, GAP_LINE + 0.08)
via(52.11, GAP_LINE)
m2((52.11, GAP_LINE), (WIDTH - 0.1, GAP_LINE))
ctia.port("reset", "Metal2", WIDTH - 1.0, GAP_LINE - 0.1, WIDTH, GAP_LINE + 0.1)
m1((51.15, GAP_LINE), (50.11, GAP_LINE))
buffer_gate = msn.gate("bottom")
m1((49.15, md2n.y), (49.15, buffer_gate[1]), buffer_gate)
inverse_gate = msp.gate("top")
via(51.15, GAP_LINE)
via(*inverse_gate)
m2((51.15, GAP_LINE), (51.15, UPPER + 1.9), (inverse_gate[0], UPPER + 1.9), inverse_gate)
for column in (msn.column(0), msn.column(1)):
    m1((column, msn.top), (column, msp.y))
via(msn.column(0), GAP_LINE, "Metal1", "Metal3")
m3((msn.column(0), GAP_LINE), (msn.column(0), IN_LINE))
via(msn.column(0), IN_LINE, "Metal3", "Metal4")

# out line, from the bottom plate's tab through the switch to the right edge
via(msn.column(1), OUT_LINE, "Metal1", "Metal4")
via(OUT, OUT_LINE, "Metal3", "Metal4")
m4((1.69, OUT_LINE), (WIDTH - 0.1, OUT_LINE))
ctia.port("out", "Metal4", WIDTH - 1.0, OUT_LINE - 0.1, WIDTH, OUT_LINE + 0.1)

ctia.write(output, WIDTH, HEIGHT)  # noqa: F821 (given with -rd)

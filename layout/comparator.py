# draws comparator: klayout -zz -rd output=GDS -r layout/comparator.py
import klayout.db as db

GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, NWELL = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0), (31, 0)
LABEL = 25

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("comparator")

# The block is drawn as its upper half and the mirror image of that half about the x axis. The mirror
# of every P-side net is its N-side partner (INP and INN, fn and fp, lp and ln, OUTP and OUTN), so both
# sides get the same devices, wires and crossings. Only the nets that pass the axis are drawn once.


def draw(layer, x1, y1, x2, y2, mirror=True):
    shapes = top.shapes(layout.layer(*layer))
    shapes.insert(db.DBox(x1, y1, x2, y2))
    if mirror:
        shapes.insert(db.DBox(x1, -y2, x2, -y1))


def label(layer, text, x, y):
    top.shapes(layout.layer(layer[0], LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def square(layer, x, y, size, mirror=True):
    draw(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, mirror)


def via1(x, y, mirror=True):
    square(VIA1, x, y, 0.19, mirror)
    draw(METAL1, x - 0.13, y - 0.155, x + 0.13, y + 0.155, mirror)
    draw(METAL2, x - 0.155, y - 0.12, x + 0.155, y + 0.12, mirror)


def via2(x, y, mirror=True):
    square(VIA2, x, y, 0.19, mirror)
    draw(METAL2, x - 0.155, y - 0.12, x + 0.155, y + 0.12, mirror)
    draw(METAL3, x - 0.12, y - 0.155, x + 0.12, y + 0.155, mirror)


def via34(x, y, mirror=True):
    square(VIA3, x, y, 0.19, mirror)
    square(VIA4, x, y, 0.19, mirror)
    square(METAL3, x, y, 0.4, mirror)
    square(METAL4, x, y, 0.4, mirror)
    square(METAL5, x, y, 0.4, mirror)


def place(cell, x, y, mirror=True):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    if mirror:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(x, -y))))


def mos(kind, w, l, x, edge, gate, mirror=True, fingers=1):
    """A device of one or two fingers with its gates contacted beyond the active edge at y = edge."""
    params = {"w": f"{w * fingers:g}u", "l": f"{l}u", "ng": str(fingers)}
    cell = layout.create_cell(kind, "SG13_dev", params)
    up = gate == "top"
    place(cell, x, edge - w if up else edge, mirror)
    pitch = l + 0.38
    first, last = x + 0.34, x + 0.34 + l + pitch * (fingers - 1)
    centre = (first + last) / 2
    left, right = min(first, centre - 0.15), max(last, centre + 0.15)
    sign = 1 if up else -1

    def span(near, far):
        return sorted((edge + sign * near, edge + sign * far))

    draw(GATPOLY, left, span(0.18, 0.48)[0], right, span(0.18, 0.48)[1], mirror)
    draw(CONT, centre - 0.08, span(0.25, 0.41)[0], centre + 0.08, span(0.25, 0.41)[1], mirror)
    draw(METAL1, centre - 0.13, span(0.2, 0.46)[0], centre + 0.13, span(0.2, 0.46)[1], mirror)
    strips = [x + 0.15 + pitch * k for k in range(fingers + 1)]
    return {"g": centre, "s": strips[0::2], "d": strips[1::2], "pad": edge + sign * 0.33, "far": edge - sign * w}


tracks = {}


def track(net, y, x, mirror=True):
    """Marks x on the Metal2 track of net at height y; the track spans every mark."""
    tracks.setdefault((net, y, mirror), []).append(x)


def gate_to(device, net, y, mirror=True):
    x = device["g"]
    draw(METAL1, x - 0.13, min(device["pad"], y), x + 0.13, max(device["pad"], y), mirror)
    via1(x, y, mirror)
    track(net, y, x, mirror)


def strip_to(device, side, net, y, mirror=True):
    for x in device[side]:
        draw(METAL1, x - 0.08, min(device["far"], y), x + 0.08, max(device["far"], y), mirror)
        via1(x, y, mirror)
        track(net, y, x, mirror)


def vertical(net, x, marks, mirror=True):
    """Metal3 at x joining the tracks (net, y) in marks."""
    ys = [y for _, y in marks]
    draw(METAL3, x - 0.12, min(ys) - 0.155, x + 0.12, max(ys) + 0.155, mirror)
    for name, y in marks:
        via2(x, y, mirror)
        track(name, y, x, mirror and y > 0)


# input quad: two rows of one-finger devices, each row the other's mirror
# row above the axis: dummy of INN, input of INP, input of INN, dummy of INP
T1, T2, T3, T4 = 6.4, 6.9, 7.4, 8.2
QUAD_LEFT, QUAD_RIGHT = -2.3, 7.2
QUAD_PITCH = 1.68
dummy_inn = mos("nmos", 2.5, 0.4, 0 * QUAD_PITCH, 5.5, "top")
input_inp = mos("nmos", 5.0, 0.4, 1 * QUAD_PITCH, 5.5, "top")
input_inn = mos("nmos", 5.0, 0.4, 2 * QUAD_PITCH, 5.5, "top")
dummy_inp = mos("nmos", 2.5, 0.4, 3 * QUAD_PITCH, 5.5, "top")

gate_to(dummy_inn, "INN", T2)
gate_to(input_inp, "INP", T1)
gate_to(input_inn, "INN", T2)
gate_to(dummy_inp, "INP", T1)
for side in "sd":
    strip_to(dummy_inn, side, "fn", T3)
    strip_to(dummy_inp, side, "fp", T4)
strip_to(input_inp, "d", "fn", T3)
strip_to(input_inn, "d", "fp", T4)
for net, y in (("INP", T1), ("INN", T2), ("fn", T3), ("fp", T4)):
    track(net, y, QUAD_LEFT)
    track(net, y, QUAD_RIGHT)

# The inputs and integrator nodes change tracks where they pass the axis. Each vertical crosses
# one track of its partner, so the crossings stay equal, and the order fn INP INN fp gives each
# net the partner's neighbours.
vertical("fn", -2.1, [("fn", T3), ("fp", -T4)], mirror=False)
vertical("INP", -1.6, [("INP", T1), ("INN", -T2)], mirror=False)
vertical("INN", -1.1, [("INN", T2), ("INP", -T1)], mirror=False)
vertical("fp", -0.6, [("fp", T4), ("fn", -T3)], mirror=False)
label(METAL3, "INP", -1.6, 0)
label(METAL3, "INN", -1.1, 0)

# tail: sources joined across the axis, then to the tail device on the axis
for one in (input_inp, input_inn):
    draw(METAL1, one["s"][0] - 0.08, 0, one["s"][0] + 0.08, 0.5)
TAIL_X = 7.4
tail_cell = layout.create_cell("nmos", "SG13_dev", {"w": "1u", "l": "0.5u", "ng": "1"})
place(tail_cell, TAIL_X, -0.5, mirror=False)
tail_gate = TAIL_X + 0.59
draw(GATPOLY, tail_gate - 0.25, 0.68, tail_gate + 0.25, 0.98)
draw(CONT, tail_gate - 0.08, 0.75, tail_gate + 0.08, 0.91)
draw(METAL1, tail_gate - 0.13, 0.7, tail_gate + 0.13, 2.5)
draw(METAL1, input_inp["s"][0] - 0.08, -0.15, TAIL_X + 0.23, 0.15, mirror=False)
via1(TAIL_X + 0.15, 0, mirror=False)
track("tail", 0, TAIL_X + 0.15, mirror=False)
via1(tail_gate, 2.5)
track("CLK", 2.5, tail_gate)

# substrate tie beside the tail device, and ground up to the plates of the integrating capacitors
ground = TAIL_X + 1.03
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
place(ptap, 8.9, -0.39, mirror=False)
draw(METAL1, ground - 0.08, 0, ground + 0.08, 1.45)
draw(METAL1, ground - 0.08, -0.15, 9.3, 0.15, mirror=False)
via1(ground, 1.3)
via2(ground, 1.3)
square(METAL2, ground, 1.3, 0.4)
draw(METAL3, ground - 0.12, 1.3, ground + 0.12, 9.4)
via34(ground, 9.4)
draw(METAL5, 4.5, 9.2, ground + 0.2, 9.6)
label(METAL1, "VSS", 9.3, 0)

# integrating capacitors, top plate on the integrator node through an island of Metal5
cmim = layout.create_cell("cmim", "SG13_dev", {"w": "3.6u", "l": "3.6u"})
place(cmim, 0.56, 9.0)
FN_X = 7.0
draw(TOPMETAL1, 2.0, 10.18, 7.63, 11.82)
square(TOPVIA1, FN_X, 11.0, 0.42)
square(METAL5, FN_X, 11.0, 0.62)
via34(FN_X, 11.0)

# latch, buffers and hold latch in one row, every gate towards the axis, so that the latch nodes
# cross the axis over a few micrometres only
G = {"ln": 0.5, "lp": 1.0, "clkb": 1.5, "fn": 2.0, "CLK": 2.5, "lpb": 3.0, "OUTN": 3.5}
S = {"VSS": 5.8, "lp": 6.3, "lpb": 6.8, "holdp": 7.3, "OUTP": 7.8, "sp": 8.3, "VDD": 8.8, "fn": 9.3, "clkb": 9.8, "tail": 10.3}
EDGE = 4.2


def device(kind, x, w, source, gate, drain, mirror=True, fingers=1):
    one = mos(kind, w, 0.13, x, EDGE, "bottom", mirror, fingers)
    gate_to(one, gate, G[gate], mirror)
    strip_to(one, "s", source, S[source], mirror)
    strip_to(one, "d", drain, S[drain], mirror)


def well(left, right, tap):
    draw(NWELL, left, -EDGE - 1.43, right, EDGE + 1.43, mirror=False)
    place(ntap, tap, -0.5, mirror=False)
    draw(METAL1, tap + 0.42, 0.4, tap + 0.58, S["VDD"])
    via1(tap + 0.5, S["VDD"])
    track("VDD", S["VDD"], tap + 0.5)


# pmos of the tail and integrator resets, the latch and the buffer, in a well across the axis
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
well(10.46, 18.92, 10.7)
label(METAL1, "VDD", 11.2, 3.0)
device("pmos", 12.5, 0.5, "VDD", "CLK", "tail", mirror=False)
# the tail reset is drawn above the axis only, so its vertical runs on below the axis to cross the
# tracks of fp as it crosses those of fn
vertical("tail", 12.2, [("tail", S["tail"]), ("tail", 0)], mirror=False)
draw(METAL3, 12.08, -S["tail"] - 0.155, 12.32, 0, mirror=False)
device("pmos", 13.55, 1.0, "VDD", "CLK", "fn")
device("pmos", 14.6, 1.0, "sp", "fn", "lp", fingers=2)
device("pmos", 16.2, 1.0, "VDD", "ln", "sp", fingers=2)
device("pmos", 17.8, 1.12, "VDD", "lp", "lpb")

# The latch nodes cross the axis in a gap of their own, clear of devices. A neighbour nearer to one
# of them than to the other loads them unequally and gives the latch an offset.
vertical("lp", 19.3, [("lp", G["lp"]), ("lp", S["lp"]), ("ln", -G["ln"])], mirror=False)
vertical("ln", 20.3, [("ln", G["ln"]), ("lp", -G["lp"]), ("lp", -S["lp"])], mirror=False)

# nmos of the latch, its reset, the buffer and the hold latch
device("nmos", 21.05, 1.0, "VSS", "ln", "lp")
device("nmos", 22.1, 0.3, "VSS", "clkb", "lp")
device("nmos", 23.15, 0.74, "VSS", "lp", "lpb")
device("nmos", 24.2, 0.74, "VSS", "lpb", "holdp")
device("nmos", 25.25, 0.74, "holdp", "OUTN", "OUTP")
device("nmos", 26.3, 0.5, "VSS", "CLK", "clkb", mirror=False)
vertical("lpb", 25.13, [("lpb", G["lpb"]), ("lpb", S["lpb"])])
vertical("clkb", 26.18, [("clkb", S["clkb"]), ("clkb", G["clkb"]), ("clkb", -G["clkb"])], mirror=False)

vertical("OUTP", 27.85, [("OUTP", S["OUTP"]), ("OUTN", -G["OUTN"])], mirror=False)
vertical("OUTN", 28.55, [("OUTN", G["OUTN"]), ("OUTP", -S["OUTP"])], mirror=False)
label(METAL3, "OUTP", 27.85, 0)
label(METAL3, "OUTN", 28.55, 0)

# pmos of the hold latch and the latch clock
well(29.0, 34.29, 33.05)
device("pmos", 29.35, 1.12, "VDD", "lpb", "OUTP")
device("pmos", 30.4, 1.12, "VDD", "OUTN", "OUTP")
device("pmos", 31.45, 1.0, "VDD", "CLK", "clkb", mirror=False)

# integrator nodes, ground and clock
vertical("fn", FN_X, [("fn", G["fn"]), ("fn", T3), ("fn", S["fn"])])
draw(METAL3, FN_X - 0.12, S["fn"], FN_X + 0.12, 11.0)
vertical("VSS", ground, [("VSS", S["VSS"])])
vertical("CLK", 9.6, [("CLK", G["CLK"]), ("CLK", -G["CLK"])], mirror=False)
label(METAL3, "CLK", 9.6, 0)

# Metal2 tracks: each spans its marks in both halves, so a track and its mirror image are alike
marks = {}
for (net, y, mirror), xs in tracks.items():
    marks.setdefault(y, set()).update(xs)
    if mirror:
        marks.setdefault(-y, set()).update(xs)
for y, xs in marks.items():
    xs = xs | marks.get(-y, set())
    draw(METAL2, min(xs) - 0.2, y - 0.12, max(xs) + 0.2, y + 0.12, mirror=False)

layout.write(output)

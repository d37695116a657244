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
# of every P-side net is its N-side partner (INP and INN, cn and cp, fn and fp, lp and ln, OUTP and
# OUTN), so both sides get the same devices, wires and crossings. Only the nets that pass the axis are
# drawn once.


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


# track heights of the latch row, gates below it and strips above
G = {"ln": 0.5, "lp": 1.0, "clkb": 1.5, "fn": 2.0, "CLK": 2.5, "lpb": 3.0, "OUTN": 3.5}
S = {"VSS": 5.8, "lp": 6.3, "lpb": 6.8, "holdp": 7.3, "OUTP": 7.8, "sp": 8.3, "VDD": 8.8, "fn": 9.3, "clkb": 9.8,
     "cp": 10.3}

# input quad: two rows of one-finger devices, each row the other's mirror
# row above the axis: dummy of INN, input of INP, input of INN, dummy of INP
# The gates leave the quad upwards to the input tracks and the drains downwards to the cascode
# nodes near the axis, so the input tracks have no drain wiring within 5 um.
CN, CP, T1, T2 = 0.5, 1.0, 7.4, 7.9
QUAD_EDGE, QUAD_PITCH, QUAD_L = 6.5, 1.68, 0.25
SHIELD_TIE = 5.1
dummy_inn = mos("nmos", 2.5, QUAD_L, 0 * QUAD_PITCH, QUAD_EDGE, "top")
input_inp = mos("nmos", 5.0, QUAD_L, 1 * QUAD_PITCH, QUAD_EDGE, "top")
input_inn = mos("nmos", 5.0, QUAD_L, 2 * QUAD_PITCH, QUAD_EDGE, "top")
dummy_inp = mos("nmos", 2.5, QUAD_L, 3 * QUAD_PITCH, QUAD_EDGE, "top")

gate_to(dummy_inn, "INN", T2)
gate_to(input_inp, "INP", T1)
gate_to(input_inn, "INN", T2)
gate_to(dummy_inp, "INP", T1)
for side in "sd":
    strip_to(dummy_inn, side, "cn", CN)
    strip_to(dummy_inp, side, "cp", CP)
strip_to(input_inp, "d", "cn", CN)
strip_to(input_inn, "d", "cp", CP)

# The inputs change tracks where they pass the axis, and so do the cascode nodes. Each vertical
# crosses one track of its partner, so the crossings stay equal. The ground verticals beside the
# inputs give both of them the same neighbours.
vertical("INP", -1.6, [("INP", T1), ("INN", -T2)], mirror=False)
vertical("INN", -1.1, [("INN", T2), ("INP", -T1)], mirror=False)
label(METAL3, "INP", -1.6, 0)
label(METAL3, "INN", -1.1, 0)
for x in (-2.2, -0.5):
    draw(METAL3, x - 0.12, -T2 - 0.155, x + 0.12, T2 + 0.155, mirror=False)
    via34(x, SHIELD_TIE)
draw(METAL5, -2.4, SHIELD_TIE - 0.2, 0, SHIELD_TIE + 0.2)
vertical("cn", 6.5, [("cn", CN), ("cp", -CP)], mirror=False)
vertical("cp", 7.0, [("cp", CP), ("cn", -CN)], mirror=False)

# tail: sources joined on the axis, gate contacted at its upper end to the pin EN
for one in (input_inp, input_inn):
    draw(METAL1, one["s"][0] - 0.08, 0, one["s"][0] + 0.08, one["far"])
TAIL_X = 7.5
TAIL_W = 1.5
tail_cell = layout.create_cell("nmos", "SG13_dev", {"w": f"{TAIL_W:g}u", "l": "0.5u", "ng": "1"})
place(tail_cell, TAIL_X, -TAIL_W / 2, mirror=False)
tail_gate, tail_drain, tail_source = TAIL_X + 0.59, TAIL_X + 0.15, TAIL_X + 1.03
draw(METAL1, input_inp["s"][0] - 0.08, -0.15, tail_drain + 0.08, 0.15, mirror=False)
TOP = TAIL_W / 2
draw(GATPOLY, tail_gate - 0.25, TOP + 0.18, tail_gate + 0.25, TOP + 0.48)
draw(CONT, tail_gate - 0.08, TOP + 0.25, tail_gate + 0.08, TOP + 0.41)
draw(METAL1, tail_gate - 0.13, TOP + 0.2, tail_gate + 0.13, TOP + 0.85)
label(METAL1, "EN", tail_gate, TOP + 0.65)

# substrate tie beside the tail device, and the tail source up to the ground track
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
place(ptap, 8.95, -0.39, mirror=False)
draw(METAL1, tail_source - 0.08, -0.15, 9.34, 0.15, mirror=False)
draw(METAL1, tail_source - 0.08, 0, tail_source + 0.08, S["VSS"])
via1(tail_source, S["VSS"])
track("VSS", S["VSS"], tail_source)
label(METAL1, "VSS", 9.34, 0)

# cascodes, gate on VDD, drain on the integrator node
cascode = mos("nmos", 2.5, 0.13, 9.9, 4.9, "top", fingers=2)
strip_to(cascode, "s", "cn", CN)
strip_to(cascode, "d", "fn", G["fn"])
gate_to(cascode, "VDD", S["VDD"])

# integrating capacitors over the quad, bottom plate on the ground track, top plate on the
# integrator node through a strap of TopMetal1 and an island of Metal5
cmim = layout.create_cell("cmim", "SG13_dev", {"w": "6u", "l": "7.2u"})
place(cmim, 0, 2.1)
PLATE_X, FN_X, FN_Y = 6.2, 11.5, 5.1
track("VSS", S["VSS"], PLATE_X)
via2(PLATE_X, S["VSS"])
via34(PLATE_X, S["VSS"])
draw(TOPMETAL1, 2.0, FN_Y - 0.82, FN_X + 0.63, FN_Y + 0.82)
square(TOPVIA1, FN_X, FN_Y, 0.42)
square(METAL5, FN_X, FN_Y, 0.62)
via34(FN_X, FN_Y)
vertical("fn", FN_X, [("fn", G["fn"]), ("fn", S["fn"])])

# latch, buffers and hold latch in one row, every gate towards the axis, so that the latch nodes
# cross the axis over a few micrometres only
EDGE = 4.2


def device(kind, x, w, source, gate, drain, mirror=True, fingers=1):
    one = mos(kind, w, 0.13, x, EDGE, "bottom", mirror, fingers)
    gate_to(one, gate, G[gate], mirror)
    strip_to(one, "s", source, S[source], mirror)
    strip_to(one, "d", drain, S[drain], mirror)


def well(left, right, tap, height=EDGE + 1.43):
    draw(NWELL, left, -height, right, height, mirror=False)
    place(ntap, tap, -0.5, mirror=False)
    draw(METAL1, tap + 0.42, 0.4, tap + 0.58, S["VDD"])
    via1(tap + 0.5, S["VDD"])
    track("VDD", S["VDD"], tap + 0.5)


vertical("CLK", 12.0, [("CLK", G["CLK"]), ("CLK", -G["CLK"])], mirror=False)
label(METAL3, "CLK", 12.0, 0)

# pmos of the integrator resets, the latch and the buffer, in a well across the axis
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
well(12.46, 23.02, 12.7, height=EDGE + 2.35)
label(METAL1, "VDD", 13.2, 3.0)
# The cascode clamp sits beside the integrator reset, so that fn and cp (in the mirror image fp and
# cn) reach it over a few micrometres and add little to the integrating capacitance.
device("pmos", 14.5, 1.5, "VDD", "fn", "cp", fingers=2)
vertical("cp", 10.9, [("cp", CP), ("cp", S["cp"])])
device("pmos", 16.6, 2.0, "VDD", "CLK", "fn", fingers=2)
device("pmos", 18.7, 2.0, "sp", "fn", "lp", fingers=2)
device("pmos", 20.3, 2.0, "VDD", "ln", "sp", fingers=2)
device("pmos", 21.9, 1.12, "VDD", "lp", "lpb")

# The latch nodes cross the axis in a gap of their own, clear of devices. A neighbour nearer to one
# of them than to the other loads them unequally and gives the latch an offset.
vertical("lp", 23.4, [("lp", G["lp"]), ("lp", S["lp"]), ("ln", -G["ln"])], mirror=False)
vertical("ln", 24.4, [("ln", G["ln"]), ("lp", -G["lp"]), ("lp", -S["lp"])], mirror=False)

# nmos of the latch, its reset, the buffer and the hold latch
device("nmos", 25.15, 1.0, "VSS", "ln", "lp")
device("nmos", 26.2, 0.3, "VSS", "clkb", "lp")
device("nmos", 27.25, 0.74, "VSS", "lp", "lpb")
device("nmos", 28.3, 0.74, "VSS", "lpb", "holdp")
device("nmos", 29.35, 0.74, "holdp", "OUTN", "OUTP")
device("nmos", 30.4, 0.5, "VSS", "CLK", "clkb", mirror=False)
vertical("lpb", 29.23, [("lpb", G["lpb"]), ("lpb", S["lpb"])])
vertical("clkb", 30.28, [("clkb", S["clkb"]), ("clkb", G["clkb"]), ("clkb", -G["clkb"])], mirror=False)

# substrate tie on the axis beside the nmos row, within the latch-up distance of all of it
place(ptap, 31.25, -0.39, mirror=False)
draw(METAL1, 31.56, -0.15, 31.72, S["VSS"], mirror=False)
via1(31.64, S["VSS"], mirror=False)
track("VSS", S["VSS"], 31.64, mirror=False)

vertical("OUTP", 31.95, [("OUTP", S["OUTP"]), ("OUTN", -G["OUTN"])], mirror=False)
vertical("OUTN", 32.65, [("OUTN", G["OUTN"]), ("OUTP", -S["OUTP"])], mirror=False)
label(METAL3, "OUTP", 31.95, 0)
label(METAL3, "OUTN", 32.65, 0)

# pmos of the hold latch and the latch clock
well(33.1, 38.39, 37.15)
device("pmos", 33.45, 1.12, "VDD", "lpb", "OUTP")
device("pmos", 34.5, 1.12, "VDD", "OUTN", "OUTP")
device("pmos", 35.55, 1.0, "VDD", "CLK", "clkb", mirror=False)

# Metal2 tracks: each net's track spans its marks in both halves, so a track and its mirror image
# are alike. Nets may share a height where their spans lie apart.
spans = {}
for (net, y, mirror), xs in tracks.items():
    xs_of, sides = spans.setdefault((net, abs(y)), (set(), set()))
    xs_of.update(xs)
    sides.update((1, -1) if mirror else (1 if y >= 0 else -1,))
for (net, y), (xs, sides) in spans.items():
    for side in sides:
        draw(METAL2, min(xs) - 0.2, side * y - 0.12, max(xs) + 0.2, side * y + 0.12, mirror=False)

layout.write(output)

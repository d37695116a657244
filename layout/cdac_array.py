# draws cdac_array: klayout -zz -rd output=GDS -r layout/cdac_array.py
import klayout.db as db

PITCH_X, PITCH_Y = 6.0, 6.4
COLUMNS, ROWS = 12, 11
GROUPS = {9: 32, 8: 16, 7: 8, 6: 4, 5: 2, 4: 1, 3: 1, 2: 1, 1: 1}
FRAME = 2.0

# top-plate trim: ring units of the top row whose top plates join TOPP (TOPN in the mirror image)
# instead of VSS, which brings the span from 1.10 to about 1.04 Vpp
TRIM_COLUMNS = (2, 3, 4, 5)

METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
LABEL = 25


# group of each unit of side P, top row first, outer column on the left; side N is its mirror image
PLACEMENT = """
979898
968979
859996
989897
879199
984389
992978
798989
699958
979869
898979
"""


def placement():
    """{(column, row): group} of side P in field columns 1..6 and rows 1..11."""
    rows = PLACEMENT.split()
    groups = {(a + 1, ROWS - b): int(group) for b, line in enumerate(rows) for a, group in enumerate(line)}
    assert len(rows) == ROWS and len(groups) == COLUMNS // 2 * ROWS

    # every group of two or more units is point-symmetric about the centre of the half
    for group, units in GROUPS.items():
        cells = [cell for cell, one in groups.items() if one == group]
        assert len(cells) == units, group
        assert units == 1 or all(groups[(COLUMNS // 2 + 1 - a, ROWS + 1 - b)] == group for a, b in cells), group
    return groups


layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cdac_array")

# unit: the kit's MIM and a Metal5 tab below it for the bottom-plate via
mim = layout.create_cell("cmim", "SG13_dev", {"w": "3.6u", "l": "3.6u"})
unit = layout.create_cell("cdac_unit")
unit.insert(db.DCellInstArray(mim.cell_index(), db.DTrans()))
unit.shapes(layout.layer(*METAL5)).insert(db.DBox(-0.6, -1.1, 4.2, -0.6))

last_column, last_row = COLUMNS + 1, ROWS + 1
axis = (last_column * PITCH_X + 3.6) / 2


def x_of(column):
    return column * PITCH_X


def y_of(row):
    return row * PITCH_Y


def mirrored(box):
    return db.DBox(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top)


def draw(layer, box, both=True):
    shapes = top.shapes(layout.layer(*layer))
    shapes.insert(box)
    if both:
        shapes.insert(mirrored(box))


def label(layer, text, x, y):
    top.shapes(layout.layer(layer[0], LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


for column in range(last_column + 1):
    for row in range(last_row + 1):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x_of(column), y_of(row)))))

groups = placement()

# bottom plates: a Metal3 track per group under each column, Metal4 buses below the frame
frame_bottom = y_of(0) - 1.1 - FRAME
frame_top = y_of(last_row) + 4.2 + FRAME


def track_x(column, group):
    # the groups of a column share the width under its plates at the widest spacing, since
    # neighbouring tracks couple one bottom plate to another
    present = sorted({one for (place, _), one in groups.items() if place == column}, reverse=True)
    pitch = 4.2 / max(len(present) - 1, 1)
    return round((x_of(column) - 0.3 + pitch * present.index(group)) / 0.005) * 0.005


def bus_y(group):
    return frame_bottom - 0.8 - 1.2 * (9 - group)


# via stack from each tab down to its track
for (column, row), group in groups.items():
    x, y = track_x(column, group), y_of(row)
    draw(VIA4, db.DBox(x - 0.095, y - 1.04, x + 0.095, y - 0.85))
    draw(METAL4, db.DBox(x - 0.15, y - 1.2, x + 0.15, y - 0.7))
    draw(VIA3, db.DBox(x - 0.095, y - 1.04, x + 0.095, y - 0.85))

for group in GROUPS:
    columns = sorted({column for (column, _), one in groups.items() if one == group})
    top_bus = bus_y(group)
    for column in columns:
        x = track_x(column, group)
        highest = max(y_of(row) for (place, row), one in groups.items() if one == group and place == column)
        draw(METAL3, db.DBox(x - 0.1, top_bus - 0.345, x + 0.1, highest - 0.8))
        draw(VIA3, db.DBox(x - 0.095, top_bus - 0.295, x + 0.095, top_bus - 0.105))
    left = x_of(0) - 0.6 - FRAME
    draw(METAL4, db.DBox(left, top_bus - 0.4, track_x(columns[-1], group) + 0.2, top_bus))
    label(METAL4, f"BP{group}", left + 0.3, top_bus - 0.2)
    label(METAL4, f"BN{group}", 2 * axis - left - 0.3, top_bus - 0.2)

# top plates: a TopMetal2 strap over each column with a TopVia2 on every unit
for (column, row) in groups:
    x, y = x_of(column), y_of(row)
    draw(TOPVIA2, db.DBox(x + 1.35, y + 1.35, x + 2.25, y + 2.25))

bus_bottom, bus_top = frame_top + 1.0, frame_top + 4.0
for column in range(1, COLUMNS // 2 + 1):
    x = x_of(column)
    draw(TOPMETAL2, db.DBox(x + 0.54, y_of(1) + 1.8 - PITCH_Y / 2, x + 3.06, bus_top))
draw(TOPMETAL2, db.DBox(x_of(1) + 0.54, bus_bottom, x_of(COLUMNS // 2) + 3.06, bus_top))
label(TOPMETAL2, "TOPP", x_of(1) + 1.8, (bus_bottom + bus_top) / 2)
label(TOPMETAL2, "TOPN", 2 * axis - x_of(1) - 1.8, (bus_bottom + bus_top) / 2)

# trim units: the column's strap passes over them, so each takes a TopVia2 as a field unit does
for column in TRIM_COLUMNS:
    x, y = x_of(column), y_of(last_row)
    draw(TOPVIA2, db.DBox(x + 1.35, y + 1.35, x + 2.25, y + 2.25))

# dummy ring: plates joined by a Metal5 frame, top plates tied to it outward
inner = db.DBox(x_of(0) - 0.6, y_of(0) - 1.1, x_of(last_column) + 4.2, y_of(last_row) + 4.2)
frame = db.Region(inner.enlarged(FRAME, FRAME).to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
top.shapes(layout.layer(*METAL5)).insert(frame)
label(METAL5, "VSS", inner.left - FRAME / 2, inner.bottom - FRAME / 2)

for column in range(last_column + 1):
    for row in range(last_row + 1):
        if 0 < column < last_column and 0 < row < last_row:
            continue
        if row == last_row and min(column, last_column - column) in TRIM_COLUMNS:
            continue
        x, y = x_of(column), y_of(row)
        if column == 0:
            via, plate = db.DBox(x - 1.3, y + 1.59, x - 0.88, y + 2.01), db.DBox(x - 1.72, y + 0.54, x + 3.06, y + 3.06)
        elif column == last_column:
            via, plate = db.DBox(x + 4.48, y + 1.59, x + 4.9, y + 2.01), db.DBox(x + 0.54, y + 0.54, x + 5.32, y + 3.06)
        elif row == 0:
            via, plate = db.DBox(x + 1.59, y - 1.8, x + 2.01, y - 1.38), db.DBox(x + 0.54, y - 2.22, x + 3.06, y + 3.06)
        else:
            via, plate = db.DBox(x + 1.59, y + 4.9, x + 2.01, y + 5.32), db.DBox(x + 0.54, y + 0.54, x + 3.06, y + 5.74)
        draw(TOPVIA1, via, both=False)
        draw(TOPMETAL1, plate, both=False)

layout.write(output)

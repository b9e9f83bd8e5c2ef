"""Small SG13G2 layouts, one top cell each, on both sides of LU.b and the wide-metal spacing limits."""

import math
import sys

import klayout.db as db

# GDS layer and datatype, from the kit's layer map
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
METAL1_LABEL = (8, 25)
UNREAD = (235, 4)


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, contact=True):
        self.box(ACTIV, left, bottom, left + 1, bottom + 1)
        self.box(PSD, left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)
        if contact:
            self.box(CONT, left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)

    def pair(self, layer, wide, gap, run, narrow, length, side=1):
        """A wide line from x = 0 and a line of width narrow at gap beside it, on the side given."""
        self.box(layer, 0, 0, wide, length)
        if side > 0:
            self.box(layer, wide + gap, 0, wide + gap + narrow, run)
        else:
            self.box(layer, -gap - narrow, 0, -gap, run)


def lu_b_cases(layout):
    # tie at (0, 0) to (1, 1), N+ reaching 19.9 or 20.1 um beyond its edge
    for name, far, side in [("lu_b_19p9", 19.9, 1), ("lu_b_20p1", 20.1, 1),
                            ("lu_b_19p9_left", 19.9, -1), ("lu_b_20p1_left", 20.1, -1)]:
        sheet = Sheet(layout, name)
        sheet.tie(0, 0)
        if side > 0:
            sheet.box(ACTIV, 10, 0, 1 + far, 1)
        else:
            sheet.box(ACTIV, -far, 0, -10, 1)

    # N+ whose far corner lies on the diagonal from the tie's corner
    for name, far in [("lu_b_diagonal_19p9", 19.9), ("lu_b_diagonal_20p1", 20.1)]:
        sheet = Sheet(layout, name)
        sheet.tie(0, 0)
        corner = 1 + round(far / math.sqrt(2), 3)
        sheet.box(ACTIV, corner - 2, corner - 2, corner, corner)

    sheet = Sheet(layout, "lu_b_strip_part_beyond")
    sheet.tie(0, 0)
    sheet.box(ACTIV, 2, 0, 26, 1)

    sheet = Sheet(layout, "lu_b_tie_without_contact")
    sheet.tie(0, 0, contact=False)
    sheet.box(ACTIV, 3, 0, 5, 1)

    sheet = Sheet(layout, "lu_b_tie_in_nwell")
    sheet.tie(0, 0)
    sheet.box(NWELL, -1, -1, 2, 2)
    sheet.box(ACTIV, 5, 0, 6, 1)

    sheet = Sheet(layout, "lu_b_ntap_in_nwell")
    sheet.box(NWELL, 0, 0, 10, 10)
    sheet.box(ACTIV, 2, 2, 3, 3)

    sheet = Sheet(layout, "lu_b_nsd_block")
    sheet.tie(0, 0)
    sheet.box(ACTIV, 22, 0, 26, 1)
    sheet.box(NSD_BLOCK, 21.5, -0.5, 26.5, 1.5)

    sheet = Sheet(layout, "lu_b_two_beyond")
    sheet.tie(0, 0)
    sheet.box(ACTIV, -25, 0, -21, 1)
    sheet.box(ACTIV, 22, 0, 26, 1)


def space_cases(layout):
    # name: layer, wide line's width, gap, run, other line's width, wide line's length, side
    pairs = {
        "m1_0p21": (METAL1, 0.31, 0.21, 1.1, 0.2, 10, 1),
        "m1_0p21_left": (METAL1, 0.31, 0.21, 1.1, 0.2, 10, -1),
        "m1_0p23": (METAL1, 0.31, 0.23, 1.1, 0.2, 10, 1),
        "m1_narrow_0p29": (METAL1, 0.29, 0.21, 1.1, 0.29, 10, 1),
        "m1_run_0p9": (METAL1, 0.31, 0.21, 0.9, 0.2, 10, 1),
        "m1_two_wide": (METAL1, 0.31, 0.21, 10, 0.31, 10, 1),
        "m1_at_0p23_beside_0p40": (METAL1, 0.40, 0.23, 1.1, 0.2, 10, 1),
        "mx_m2_0p23": (METAL2, 0.40, 0.23, 1.1, 0.2, 10, 1),
        "mx_m5_0p23_left": (METAL5, 0.40, 0.23, 1.1, 0.2, 10, -1),
        "mx_m3_0p25": (METAL3, 0.40, 0.25, 1.1, 0.2, 10, 1),
        "mx_m4_narrow_0p38": (METAL4, 0.38, 0.23, 1.1, 0.38, 10, 1),
        "mx_m3_run_0p9": (METAL3, 0.40, 0.23, 0.9, 0.2, 10, 1),
        "wide10_m2_0p59": (METAL2, 10.1, 0.59, 10.5, 0.3, 12, 1),
        "wide10_m2_0p59_left": (METAL2, 10.1, 0.59, 10.5, 0.3, 12, -1),
        "wide10_m2_0p61": (METAL2, 10.1, 0.61, 10.5, 0.3, 12, 1),
        "wide10_m2_run_9p9": (METAL2, 10.1, 0.59, 9.9, 0.3, 12, 1),
        "wide10_m2_width_9p9": (METAL2, 9.9, 0.59, 10.5, 0.3, 12, 1),
        "wide10_m1_0p59": (METAL1, 10.1, 0.59, 10.5, 0.3, 12, 1),
        "wide10_m4_0p23": (METAL4, 10.1, 0.23, 10.5, 0.3, 12, 1),
        "tm2_4p9": (TOPMETAL2, 5.1, 4.9, 55, 2, 60, 1),
        "tm2_4p9_left": (TOPMETAL2, 5.1, 4.9, 55, 2, 60, -1),
        "tm2_5p1": (TOPMETAL2, 5.1, 5.1, 55, 2, 60, 1),
        "tm2_width_4p9": (TOPMETAL2, 4.9, 4.9, 55, 2, 60, 1),
        "tm2_run_49p5": (TOPMETAL2, 5.1, 4.9, 49.5, 2, 60, 1),
    }
    for name, (layer, wide, gap, run, narrow, length, side) in pairs.items():
        Sheet(layout, name).pair(layer, wide, gap, run, narrow, length, side)

    sheet = Sheet(layout, "m1_both_sides")
    sheet.pair(METAL1, 0.31, 0.21, 1.1, 0.2, 10, 1)
    sheet.box(METAL1, -0.41, 5, -0.21, 6.1)

    # a line that steps closer after a legal run, and lines beside a wide line's narrow part
    sheet = Sheet(layout, "m1_step_closer")
    sheet.box(METAL1, 0, 0, 0.31, 10)
    sheet.box(METAL1, 0.52, 0, 0.72, 1.5)
    sheet.box(METAL1, 0.51, 1.5, 0.72, 2)

    sheet = Sheet(layout, "m1_beside_narrow_stub")
    sheet.box(METAL1, 0, 0, 0.31, 2)
    sheet.box(METAL1, 0, 2, 0.2, 6)
    sheet.box(METAL1, 0.41, 2.5, 0.61, 5.8)

    for name, start in [("m1_wide_part_0p5", 4.5), ("m1_wide_part_1p5", 3.5)]:
        sheet = Sheet(layout, name)
        sheet.box(METAL1, 0, 0, 0.31, 5)
        sheet.box(METAL1, 0.11, 5, 0.31, 10)
        sheet.box(METAL1, 0.52, start, 0.72, 9)

    sheet = Sheet(layout, "labelled_ports")
    sheet.box(METAL1, 0, 0, 0.2, 2)
    sheet.box(METAL1, 1, 0, 1.2, 2)
    sheet.cell.shapes(layout.layer(*METAL1_LABEL)).insert(db.DText("inp", 0.1, 1))
    sheet.cell.shapes(layout.layer(*METAL1_LABEL)).insert(db.DText("outp", 1.1, 1))

    sheet = Sheet(layout, "nothing_read")
    sheet.box(UNREAD, 0, 0, 1, 1)


def write(path):
    layout = db.Layout()
    layout.dbu = 0.001
    lu_b_cases(layout)
    space_cases(layout)
    layout.write(str(path))
    return [cell.name for cell in layout.top_cells()]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 tests/cases/make_rule_cases.py OUT.gds", file=sys.stderr)
        sys.exit(2)
    write(sys.argv[1])

# ---------------------------------------------------------------------------
# make_rule_cases.py  draws the planted layouts of the rule tests
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# ------------------------------------------------------------ SG13G2 layers
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
NSD_BLOCK = (7, 21)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
IND       = (27, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
PWELL_BLK = (46, 21)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

TOP = "top"


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def polygon(self, layer, points):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)

    def line_pair(self, layer, width, other_width, space, run, length=None, x=0.0, y=0.0):
        # second line above the first, shifted so they face over exactly run
        length = length or run + 2 * width + 3.0
        self.box(layer, x, y, x + length, y + width)
        start = x + length - run
        self.box(layer, start, y + width + space, start + length, y + width + space + other_width)


# ------------------------------------------------------------ latch-up cases
def lu_far(drawing):
    drawing.tie(0, 0, 2, 2)
    drawing.box(ACTIV, 27, 0, 29, 2)


def lu_near(drawing):
    drawing.tie(0, 0, 2, 2)
    drawing.box(ACTIV, 17, 0, 19, 2)


def lu_partial(drawing):
    drawing.tie(0, 0, 2, 2)
    drawing.box(ACTIV, 10, 0, 30, 2)


def lu_diagonal_far(drawing):
    # corner to corner 15 * sqrt(2) = 21.2 um, inside a 20 um square
    drawing.tie(0, 0, 2, 2)
    drawing.box(ACTIV, 17, 17, 19, 19)


def lu_diagonal_near(drawing):
    # far corner 14 * sqrt(2) = 19.8 um away
    drawing.tie(0, 0, 2, 2)
    drawing.box(ACTIV, 14, 14, 16, 16)


def lu_tie_in_nwell(drawing):
    drawing.box(NWELL, -1, -1, 3, 3)
    drawing.tie(0, 0, 2, 2)
    drawing.box(ACTIV, 6, 0, 8, 2)


def lu_nwell_tie_far(drawing):
    drawing.tie(0, 0, 2, 2)
    drawing.box(NWELL, 39, -1, 43, 3)
    drawing.box(ACTIV, 40, 0, 42, 2)


def lu_pwell_block(drawing):
    drawing.tie(0, 0, 2, 2)
    drawing.box(PWELL_BLK, 39, -1, 43, 3)
    drawing.box(ACTIV, 40, 0, 42, 2)


def lu_nsd_block(drawing):
    drawing.tie(0, 0, 2, 2)
    drawing.box(NSD_BLOCK, 39, -1, 43, 3)
    drawing.box(ACTIV, 40, 0, 42, 2)


# ------------------------------------------------------------ spacing cases
def m2_space_023(drawing):
    drawing.line_pair(METAL2, 0.5, 0.5, 0.23, 2.0, length=5.0)


def m2_space_025(drawing):
    drawing.line_pair(METAL2, 0.5, 0.5, 0.25, 2.0, length=5.0)


def m2_short_run(drawing):
    drawing.line_pair(METAL2, 0.5, 0.5, 0.23, 0.9, length=5.0)


def m2_wide_to_narrow(drawing):
    drawing.line_pair(METAL2, 0.5, 0.2, 0.23, 2.0, length=5.0)


def m2_not_wide(drawing):
    drawing.line_pair(METAL2, 0.39, 0.39, 0.22, 2.0, length=5.0)


def m1_space_021(drawing):
    drawing.line_pair(METAL1, 0.35, 0.35, 0.21, 2.0, length=5.0)


def m1_space_023(drawing):
    drawing.line_pair(METAL1, 0.35, 0.35, 0.23, 2.0, length=5.0)


def m1_not_wide(drawing):
    drawing.line_pair(METAL1, 0.3, 0.3, 0.2, 2.0, length=5.0)


def m1_huge_050(drawing):
    drawing.line_pair(METAL1, 11.0, 11.0, 0.5, 12.0, length=20.0)


def metals_2_to_5(drawing):
    for index, layer in enumerate((METAL2, METAL3, METAL4, METAL5)):
        drawing.line_pair(layer, 0.5, 0.5, 0.23, 2.0, length=5.0, y=10.0 * index)


def m3_huge_050(drawing):
    drawing.line_pair(METAL3, 11.0, 11.0, 0.5, 12.0, length=20.0)


def m3_huge_065(drawing):
    drawing.line_pair(METAL3, 11.0, 11.0, 0.65, 12.0, length=20.0)


def m3_huge_020(drawing):
    drawing.line_pair(METAL3, 11.0, 11.0, 0.2, 12.0, length=20.0)


def m3_huge_short(drawing):
    drawing.line_pair(METAL3, 11.0, 11.0, 0.5, 9.0, length=20.0)


def m3_not_huge(drawing):
    drawing.line_pair(METAL3, 9.0, 9.0, 0.5, 12.0, length=20.0)


def stepped(drawing, near_first):
    # one neighbour whose lower edge steps between 0.20 and 0.23 um, 0.8 um
    # each, so neither step alone is a run above 1 um
    drawing.box(METAL2, 0, 0, 6, 0.5)
    first, second = (0.7, 0.73) if near_first else (0.73, 0.7)
    drawing.polygon(METAL2, [(2.0, first), (2.0, 1.23), (3.6, 1.23), (3.6, second), (2.8, second), (2.8, first)])


def m2_stepped_near_first(drawing):
    stepped(drawing, True)


def m2_stepped_near_last(drawing):
    stepped(drawing, False)


def tm2_space_45(drawing):
    drawing.line_pair(TOPMETAL2, 6.0, 6.0, 4.5, 60.0, length=70.0)


def tm2_space_55(drawing):
    drawing.line_pair(TOPMETAL2, 6.0, 6.0, 5.5, 60.0, length=70.0)


def tm2_short_run(drawing):
    drawing.line_pair(TOPMETAL2, 6.0, 6.0, 4.5, 40.0, length=70.0)


def tm2_not_wide(drawing):
    drawing.line_pair(TOPMETAL2, 4.0, 4.0, 4.5, 60.0, length=70.0)


def tm2_in_inductor(drawing):
    drawing.line_pair(TOPMETAL2, 6.0, 6.0, 4.5, 60.0, length=70.0)
    drawing.box(IND, -5, -5, 85, 25)


# ------------------------------------------------------------ clean layout
def clean(drawing):
    # NMOS with its substrate tie, PMOS in a well with its well tie
    drawing.box(ACTIV, 0, 0, 4, 1)
    drawing.box(GATPOLY, 1.8, -0.2, 2.2, 1.2)
    drawing.tie(0, 3, 4, 3.5)
    drawing.box(NWELL, -1, 6, 5, 10)
    drawing.box(ACTIV, 0, 7, 4, 8)
    drawing.box(PSD, -0.2, 6.8, 4.2, 8.2)
    drawing.box(ACTIV, 0, 9, 4, 9.4)

    # a wide line beside each narrow and wide neighbour, every space legal
    drawing.line_pair(METAL1, 0.35, 0.35, 0.22, 2.0, length=5.0, y=20)
    drawing.line_pair(METAL2, 0.5, 0.5, 0.24, 2.0, length=5.0, y=30)
    drawing.line_pair(METAL3, 11.0, 11.0, 0.6, 12.0, length=20.0, y=40)
    drawing.line_pair(METAL4, 0.5, 0.2, 0.24, 2.0, length=5.0, y=70)
    drawing.line_pair(METAL5, 0.2, 0.2, 0.21, 2.0, length=5.0, y=80)
    drawing.line_pair(TOPMETAL2, 6.0, 6.0, 5.0, 60.0, length=70.0, y=100)


CASES = [
    clean,
    lu_far, lu_near, lu_partial, lu_diagonal_far, lu_diagonal_near,
    lu_tie_in_nwell, lu_nwell_tie_far, lu_pwell_block, lu_nsd_block,
    m2_space_023, m2_space_025, m2_short_run, m2_wide_to_narrow, m2_not_wide,
    m1_space_021, m1_space_023, m1_not_wide, m1_huge_050, metals_2_to_5,
    m3_huge_050, m3_huge_065, m3_huge_020, m3_huge_short, m3_not_huge,
    m2_stepped_near_first, m2_stepped_near_last,
    tm2_space_45, tm2_space_55, tm2_short_run, tm2_not_wide, tm2_in_inductor,
]


# ------------------------------------------------------------ broken inputs
def write_broken(folder):
    # a layout cut in half mid-record
    with open(os.path.join(folder, "clean.gds"), "rb") as source:
        whole = source.read()
    with open(os.path.join(folder, "garbled.gds"), "wb") as target:
        target.write(whole[:len(whole) // 2])

    with open(os.path.join(folder, "empty.gds"), "wb"):
        pass

    # a readable layout with nothing on the checked layers
    drawing = Drawing()
    drawing.box(GATPOLY, 0, 0, 1, 1)
    drawing.layout.write(os.path.join(folder, "no_shapes.gds"))


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for case in CASES:
        drawing = Drawing()
        case(drawing)
        drawing.layout.write(os.path.join(folder, f"{case.__name__}.gds"))
    write_broken(folder)


if __name__ == "__main__":
    main(sys.argv[1])

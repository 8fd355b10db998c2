# Case layouts for tests/guard_ring_rule.test, drawn into the folder given.

import os
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
MET3 = (70, 20)
CAPM = (89, 44)

IMPLANT_MARGIN = 0.125
WELL_MARGIN = 0.18
RING_WIDTH = 0.34


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def grown(self, layer, x0, y0, x1, y1, margin):
        self.rect(layer, x0 - margin, y0 - margin, x1 + margin, y1 + margin)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


# Transistor with its diffusion at x, y: 1.0 um long, 0.6 um wide, one gate
def transistor(case, kind, x, y, implant=True):
    case.rect(DIFF, x, y, x + 1.0, y + 0.6)
    case.rect(POLY, x + 0.35, y - 0.15, x + 0.65, y + 0.75)
    if implant:
        case.grown(NSDM if kind == "n" else PSDM, x, y, x + 1.0, y + 0.6, IMPLANT_MARGIN)
    if kind == "p":
        case.grown(NWELL, x, y, x + 1.0, y + 0.6, WELL_MARGIN)


# Tap ring with its inner edge 0.6 um from the diffusion at x, y, of the
# transistor's size unless given. A gap is cut out of the lower side from its
# middle to the right, so an odd gap in grid steps is not rounded when the
# halves snap to the 1 nm database unit. The n-well covers the ring and its
# inside (well="full"), the ring only (well="sides") or nothing (well="none"),
# by default full for an n+ ring.
def ring(case, kind, x, y, gap=0.0, well=None, width=1.0, height=0.6):
    if well is None:
        well = "full" if kind == "n" else "none"
    x0, y0 = x - 0.6, y - 0.6
    x1, y1 = x + width + 0.6, y + height + 0.6
    ox0, oy0 = x0 - RING_WIDTH, y0 - RING_WIDTH
    ox1, oy1 = x1 + RING_WIDTH, y1 + RING_WIDTH
    middle = (x0 + x1) / 2
    sides = [
        (ox0, y1, ox1, oy1),
        (ox0, y0, x0, y1),
        (x1, y0, ox1, y1),
    ]
    if gap:
        sides += [(ox0, oy0, middle, y0), (middle + gap, oy0, ox1, y0)]
    else:
        sides.append((ox0, oy0, ox1, y0))
    implant = PSDM if kind == "p" else NSDM
    for side in sides:
        case.rect(TAP, *side)
        case.grown(implant, *side, IMPLANT_MARGIN)
        if well == "sides":
            case.grown(NWELL, *side, WELL_MARGIN)
    if well == "full":
        case.grown(NWELL, ox0, oy0, ox1, oy1, WELL_MARGIN)


# Tap ring with outside corners x0, y0 and x1, y1 whose lower left corner is
# cut: the lower side starts "across" right of the corner and the left side
# "up" above it, so the gap is offset by across - width along x and by
# up - width along y.
def corner_ring(case, kind, x0, y0, x1, y1, across, up, width):
    sides = [
        (x0 + across, y0, x1, y0 + width),
        (x0, y0 + up, x0 + width, y1),
        (x0, y1 - width, x1, y1),
        (x1 - width, y0, x1, y1),
    ]
    implant = PSDM if kind == "p" else NSDM
    for side in sides:
        case.rect(TAP, *side)
        case.grown(implant, *side, IMPLANT_MARGIN)
    if kind == "n":
        case.grown(NWELL, x0, y0, x1, y1, WELL_MARGIN)


def cases():
    drawn = []

    def case(name):
        drawn.append(Case(name))
        return drawn[-1]

    # one device each: name, device, ring (None for none), gap, n-well of the ring
    single = (
        ("nmos_closed", "n", "p", 0.0, None),
        ("pmos_closed", "p", "n", 0.0, None),
        ("nmos_gap_grid", "n", "p", 0.005, None),
        ("nmos_gap_wide", "n", "p", 0.5, None),
        ("pmos_gap", "p", "n", 0.3, None),
        ("nmos_no_ring", "n", None, 0.0, None),
        ("nmos_in_n_ring", "n", "n", 0.0, "sides"),
        ("pmos_in_p_ring", "p", "p", 0.0, None),
        ("nmos_in_n_tap", "n", "n", 0.0, "none"),
        ("pmos_in_p_tap", "p", "p", 0.0, "full"),
        ("pmos_ring_outside_well", "p", "n", 0.0, "none"),
    )
    for name, device, kind, gap, well in single:
        drawn_case = case(name)
        transistor(drawn_case, device, 0, 0)
        if kind:
            ring(drawn_case, kind, 0, 0, gap=gap, well=well)

    # the substrate tied by the ring of another device
    elsewhere = case("nmos_ring_elsewhere")
    transistor(elsewhere, "n", 0, 0)
    ring(elsewhere, "p", 0, 0)
    transistor(elsewhere, "n", 4, 0)

    # two devices with unequal gaps, in both orders
    for name, gaps in (("two_gaps_wide_right", (0.3, 0.8)), ("two_gaps_wide_left", (0.8, 0.3))):
        pair = case(name)
        for x, gap in zip((0, 5), gaps):
            transistor(pair, "n", x, 0)
            ring(pair, "p", x, 0, gap=gap)

    # lone rings, no transistor: name, ring, gap, size of the inside
    lone = (
        ("lone_p_closed", "p", 0.0, None),
        ("lone_n_closed", "n", 0.0, None),
        ("lone_p_gap_grid", "p", 0.005, None),
        ("lone_n_gap_grid", "n", 0.005, None),
        ("lone_gap_under_max", "p", 4.995, (11.0, 7.0)),
        ("lone_gap_over_max", "p", 5.005, (11.0, 7.0)),
    )
    for name, kind, gap, size in lone:
        width, height = size or (1.0, 0.6)
        ring(case(name), kind, 0, 0, gap=gap, width=width, height=height)

    for name, gaps in (("lone_gaps_wide_right", (0.3, 0.8)), ("lone_gaps_wide_left", (0.8, 0.3))):
        pair = case(name)
        for x, gap in zip((0, 5), gaps):
            ring(pair, "p", x, 0, gap=gap)

    both = case("lone_p_and_n")
    ring(both, "p", 0, 0)
    ring(both, "n", 5, 0, gap=0.3)

    # a p+ ring cut by 0.005 um in its lower and upper sides, so in two pieces
    halves = case("lone_ring_halves")
    for side in ((-0.94, -0.94, -0.6, 1.54), (-0.6, -0.94, 0.5, -0.6), (-0.6, 1.2, 0.5, 1.54),
                 (1.6, -0.94, 1.94, 1.54), (0.505, -0.94, 1.6, -0.6), (0.505, 1.2, 1.6, 1.54)):
        halves.rect(TAP, *side)
        halves.grown(PSDM, *side, IMPLANT_MARGIN)

    # lone rings 10 by 8 um and 0.3 um wide with a gap across the lower left
    # corner: offsets of 0.15 um both ways, and 0.15 and 0.3 um in both orders
    for name, kind, across, up in (("lone_corner_gap", "p", 0.45, 0.45),
                                   ("lone_n_corner_gap", "n", 0.45, 0.45),
                                   ("lone_corner_wide_up", "p", 0.45, 0.6),
                                   ("lone_corner_wide_across", "p", 0.6, 0.45)):
        corner_ring(case(name), kind, 0, 0, 10, 8, across, up, 0.3)

    # an NMOS whose ring is cut across a corner, 0.2 um both ways
    cornered = case("nmos_corner_gap")
    transistor(cornered, "n", 0, 0)
    corner_ring(cornered, "p", -0.94, -0.94, 1.94, 1.54, 0.54, 0.54, RING_WIDTH)

    # an n+ ring with no n-well, a p+ tap strip, and a MIM plate without tap
    ring(case("lone_n_no_well"), "n", 0, 0, well="none")
    strip = case("tap_strip")
    strip.rect(TAP, 0, 0, 3, RING_WIDTH)
    strip.grown(PSDM, 0, 0, 3, RING_WIDTH, IMPLANT_MARGIN)
    plate = case("mim_plate")
    plate.rect(MET3, 0, 0, 5.5, 5.5)
    plate.rect(CAPM, 0.25, 0.25, 5.25, 5.25)

    # placed cells, one turned and one without a ring
    placed = case("hierarchy")
    unit = Case("unit")
    transistor(unit, "n", 0, 0)
    ring(unit, "p", 0, 0)
    bare = Case("bare")
    transistor(bare, "n", 0, 0)
    for child, transform in ((unit, db.DCplxTrans(1, 0, False, 0, 0)),
                             (unit, db.DCplxTrans(1, 90, False, 10, 0)),
                             (bare, db.DCplxTrans(1, 0, False, 0, 6))):
        target = placed.layout.cell(child.name)
        if target is None:
            target = placed.layout.create_cell(child.name)
            target.copy_shapes(child.cell)
        placed.cell.insert(db.DCellInstArray(target.cell_index(), transform))

    # unreadable or unclassified layouts
    case("no_top")
    drawn[-1].layout.delete_cell(drawn[-1].cell.cell_index())
    two = case("two_tops")
    transistor(two, "n", 0, 0)
    ring(two, "p", 0, 0)
    other = two.layout.create_cell("second_top")
    other.shapes(two.layout.layer(*DIFF)).insert(db.DBox(0, 0, 1, 1))
    bare = case("no_implant")
    transistor(bare, "n", 0, 0, implant=False)
    ring(bare, "p", 0, 0)
    return drawn


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for case in cases():
        case.write(folder)

    # junk bytes, and a stream cut short
    with open(os.path.join(folder, "garbled.gds"), "wb") as file:
        file.write(bytes((index * 37 + 11) % 256 for index in range(600)))
    with open(os.path.join(folder, "nmos_closed.gds"), "rb") as file:
        stream = file.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as file:
        file.write(stream[:len(stream) // 2])


if __name__ == "__main__":
    main()

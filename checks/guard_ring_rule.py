# Every transistor must sit in a closed tap ring of its own type: p+ in the
# substrate around an NMOS, n+ in the n-well around a PMOS. In a cell without
# transistors every tap ring must be closed on its own.

import argparse
import math
import os
import re
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# widest gap we still measure; anything wider counts as no ring
MAX_GAP = 5.0

RING_NAMES = {"nmos": "p+", "pmos": "n+"}

TRANSISTOR = re.compile(r"^sky130_fd_pr__(special_)?[np]fet", re.IGNORECASE)


class CheckError(Exception):
    pass


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def plural(count):
    return "" if count == 1 else "s"


def location(region, dbu):
    box = region.bbox()
    return f"{number(box.center().x * dbu)}, {number(box.center().y * dbu)} um"


def read_top(path):
    if not os.path.isfile(path):
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path} is not readable by KLayout: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path} must have exactly one top cell, has {names}")
    return layout, tops[0]


def shapes(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def count_transistors(path):
    if not os.path.isfile(path):
        raise CheckError(f"no schematic at {path}")
    with open(path) as file:
        lines = file.read().splitlines()

    # join continuation lines
    statements = []
    for line in lines:
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    count = 0
    for statement in statements:
        words = statement.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() in (".include", ".lib"):
            raise CheckError(f"cannot count the transistors of {path}: it reads another file ({statement.strip()})")
        if words[0][0] not in "XxMm":
            continue
        models = [word for word in words[1:] if word.lower().startswith("sky130_fd_pr__")]
        if not models:
            raise CheckError(f"cannot count the transistors of {path}: no sky130_fd_pr__ model in '{statement.strip()}'")
        if TRANSISTOR.match(models[0]):
            count += 1
    return count


class Ring:
    def __init__(self, region, dbu):
        self.region = region
        self.holes = region.holes()
        self.dbu = dbu
        self.closings = {}

    def gap(self, diffusion):
        """Gap in um around the diffusion, 0 when it lies in a hole, None past MAX_GAP"""
        if self.region.is_empty():
            return None
        if (diffusion - self.holes).is_empty():
            return 0.0

        high = int(math.ceil(MAX_GAP / 2 / self.dbu))
        if not self.closes(diffusion, high):
            return None
        low = 0
        while high - low > 1:
            middle = (low + high) // 2
            if self.closes(diffusion, middle):
                high = middle
            else:
                low = middle
        return 2 * high * self.dbu

    # We close the ring (size up, then back down) rather than only grow it, so
    # its inner edge stays put and cannot swallow the diffusion. The outline is
    # taken before sizing back down, because a gap cut across a corner is
    # bridged by the grown ring but opens onto the outside again when the
    # bridge shrinks. The outline of the closed ring only grows with the
    # sizing, which keeps the binary search sound.
    def closes(self, diffusion, size):
        if size not in self.closings:
            self.closings[size] = self.region.sized(size).hulls().sized(-size)
        return (diffusion - self.closings[size]).is_empty()

    # A lone ring is probed at the middle of its bounding box, which the
    # outline of the closed ring encloses once the gap is bridged. The closing
    # at that size must still leave the middle open, because a tap strip, or a
    # ring whose inside is narrower than its gap, is filled solid there.
    def own_gap(self):
        """Widest gap in um of the ring alone, 0 when closed, None when it forms no ring"""
        if not self.holes.is_empty():
            return 0.0
        middle = self.region.bbox().center()
        probe = db.Region(db.Box(middle.x - 1, middle.y - 1, middle.x + 1, middle.y + 1))
        gap = self.gap(probe)
        if gap is None:
            return None
        size = int(round(gap / 2 / self.dbu))
        if not (probe & self.region.sized(size).sized(-size)).is_empty():
            return None
        return gap


def unclassified_reason(gate, nwell, nsdm, psdm):
    if gate.outside(nwell).is_empty() and gate.inside(nwell).is_empty():
        return "partly in n-well"
    if gate.inside(nwell).is_empty():
        where, implant, wanted = "outside n-well", nsdm, "n+"
    else:
        where, implant, wanted = "in n-well", psdm, "p+"
    if gate.inside(implant).is_empty():
        return f"{where} without full {wanted} implant"
    return f"{where} under both implants"


def tally(results, lines, dbu):
    """Failing count and widest gap of (label, region, gap, text when no ring) results, with a line for each failing one in order of place"""
    failing = 0
    widest = 0.0
    for label, region, gap, missing in sorted(results, key=lambda item: (item[1].bbox().left, item[1].bbox().bottom)):
        if gap is None:
            lines.append(f"{label} at {location(region, dbu)}: {missing}")
            widest = math.inf
        elif gap > 0:
            lines.append(f"{label} at {location(region, dbu)}: ring gap {number(gap)} um")
            widest = max(widest, gap)
        failing += gap != 0
    return failing, widest


def stray_tap_reason(tap, nwell):
    if tap.outside(nwell).is_empty() and tap.inside(nwell).is_empty():
        return "partly in n-well"
    if tap.inside(nwell).is_empty():
        return "outside n-well without p+ implant"
    return "in n-well without n+ implant"


def lone_rings(rings, tap, nwell, dbu):
    """Lines, ring counts by type, failing count and widest gap of the tap rings of a cell without transistors"""
    lines = []
    problems = []
    stray = tap - rings["nmos"].region - rings["pmos"].region
    for polygon in sorted(stray.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        region = db.Region(polygon)
        lines.append(f"unclassified tap at {location(region, dbu)}: {stray_tap_reason(region, nwell)}")
    if lines:
        problems.append(f"{len(lines)} unclassified tap{plural(len(lines))}")

    # every merged tap polygon of a type is one ring
    counts = {}
    results = []
    for kind in ("nmos", "pmos"):
        pieces = list(rings[kind].region.each())
        counts[RING_NAMES[kind]] = len(pieces)
        for polygon in pieces:
            region = db.Region(polygon)
            results.append((f"{RING_NAMES[kind]} tap", region, Ring(region, dbu).own_gap(), "no ring"))
    failing, widest = tally(results, lines, dbu)
    return lines, problems, counts, failing, widest


def ringed_devices(gates, layers, rings, dbu):
    """Lines, problems, failing count and widest gap of the transistors of a cell"""
    nwell, nsdm, psdm = layers["nwell"], layers["nsdm"], layers["psdm"]
    nmos = gates.outside(nwell).inside(nsdm).not_overlapping(psdm)
    pmos = gates.inside(nwell).inside(psdm).not_overlapping(nsdm)

    lines = []
    problems = []
    for gate in sorted(gates.not_interacting(nmos).not_interacting(pmos).each(),
                       key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        region = db.Region(gate)
        reason = unclassified_reason(region, nwell, nsdm, psdm)
        lines.append(f"unclassified gate at {location(region, dbu)}: {reason}")
    unclassified = len(lines)
    if unclassified:
        problems.append(f"{unclassified} unclassified gate{plural(unclassified)}")

    # ring gap of every device, measured once per diffusion
    results = []
    for kind, devices in (("nmos", nmos), ("pmos", pmos)):
        for polygon in layers["diff"].each():
            diffusion = db.Region(polygon)
            held = devices.interacting(diffusion)
            if held.is_empty():
                continue
            gap = rings[kind].gap(diffusion)
            for gate in held.each():
                results.append((kind, db.Region(gate), gap, f"no {RING_NAMES[kind]} ring"))
    failing, widest = tally(results, lines, dbu)
    return lines, problems, failing, widest


def check(layout, top, schematic):
    dbu = layout.dbu
    layers = {name: shapes(layout, top, name) for name in LAYERS}
    nwell, nsdm, psdm = layers["nwell"], layers["nsdm"], layers["psdm"]
    tap = layers["tap"]

    gates = (layers["poly"] & layers["diff"]).merged()
    rings = {
        "nmos": Ring((tap & psdm) - nwell, dbu),
        "pmos": Ring(tap & nsdm & nwell, dbu),
    }
    counts = {}
    if gates.is_empty():
        lines, problems, counts, failing, widest = lone_rings(rings, tap, nwell, dbu)
    else:
        lines, problems, failing, widest = ringed_devices(gates, layers, rings, dbu)

    # gate count against the schematic
    devices = gates.count()
    if schematic is not None:
        transistors = count_transistors(schematic)
        if transistors != devices:
            lines.append(f"layout has {devices} gate{plural(devices)}, schematic {schematic} has {transistors} transistor{plural(transistors)}")
            problems.append("gate count differs from the schematic")

    if gates.is_empty() and not any(counts.values()):
        summary = "no transistor and no guard ring"
    else:
        widest_text = f"over {number(MAX_GAP)}" if widest == math.inf else number(widest)
        summary = f"{devices} device{plural(devices)}"
        for name, count in counts.items():
            if count:
                summary += f", {count} {name} ring{plural(count)}"
        if failing:
            summary += f", {failing} failing"
        summary += f", widest gap {widest_text} um"
    summary = ", ".join([summary] + problems)
    return lines, summary, not failing and not problems


def main():
    parser = argparse.ArgumentParser(description="guard-ring rule check on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--schematic")
    arguments = parser.parse_args()

    name = os.path.splitext(os.path.basename(arguments.gds))[0]
    try:
        layout, top = read_top(arguments.gds)
        name = top.name
        lines, summary, passed = check(layout, top, arguments.schematic)
    except CheckError as error:
        print(f"FAIL guard_ring_rule {name}: {error}")
        return 1
    except Exception as error:
        print(f"FAIL guard_ring_rule {name}: check failed to run: {error!r}")
        return 1

    for line in lines:
        print(line)
    print(f"{'PASS' if passed else 'FAIL'} guard_ring_rule {name}: {summary}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

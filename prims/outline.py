# Prints the outline of each GDS given, one line a file: top cell name and its
# bounding box over every layer, lower left then upper right, in um.

import os
import sys

import klayout.db as db


def outline(path):
    if not os.path.isfile(path):
        raise ValueError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path} is not readable by KLayout: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise ValueError(f"{path} must have exactly one top cell, has {names}")
    box = tops[0].dbbox()
    if box.empty():
        raise ValueError(f"{path} has nothing drawn in {tops[0].name}")
    corners = (box.left, box.bottom, box.right, box.top)
    return tops[0].name + "".join(f" {value:.3f}" for value in corners)


def main():
    if len(sys.argv) < 2:
        print("usage: outline.py GDS ...", file=sys.stderr)
        return 2
    lines = []
    for path in sys.argv[1:]:
        try:
            lines.append(outline(path))
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

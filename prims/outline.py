# Prints the outline of each GDS given, one line a file: top cell name and its
# bounding box over every layer, lower left then upper right, in um.

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "checks"))

from guard_ring_rule import CheckError, read_top


def outline(path):
    layout, top = read_top(path)
    box = top.dbbox()
    if box.empty():
        raise CheckError(f"{path} has nothing drawn in {top.name}")
    corners = (box.left, box.bottom, box.right, box.top)
    return top.name + "".join(f" {value:.3f}" for value in corners)


def main():
    if len(sys.argv) < 2:
        print("usage: outline.py GDS ...", file=sys.stderr)
        return 2
    lines = []
    for path in sys.argv[1:]:
        try:
            lines.append(outline(path))
        except CheckError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Checks that the met5 keep-out covers the whole CDAC array in its GDS and its LEF."""
import argparse
import os
import sys

import klayout.db as db

CELL = "cdac_array"
# met5 fill block of the kit, which magic writes for obsm5
KEEPOUT_LAYER = (117, 4)


class LayoutError(Exception):
    pass


def gds_problems(path):
    """Parts of the cell's extent that the GDS keep-out leaves open, as a list of messages."""
    if not os.path.isfile(path):
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None
    cell = layout.cell(CELL)
    if cell is None:
        raise LayoutError(f"{path}: no cell {CELL}")
    keepout = db.Region()
    extent = db.Box()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(cell.begin_shapes_rec(index))
        if (info.layer, info.datatype) == KEEPOUT_LAYER:
            keepout += shapes
        else:
            extent += shapes.bbox()
    if extent.empty():
        raise LayoutError(f"{path}: {CELL} is empty")
    if keepout.is_empty():
        return [f"{path}: no met5 keep-out ({KEEPOUT_LAYER[0]}/{KEEPOUT_LAYER[1]})"]
    open_area = db.Region(extent) - keepout
    if not open_area.is_empty():
        return [f"{path}: keep-out leaves {open_area.area() * layout.dbu ** 2:.1f} um2 of the cell open"]
    return []


def lef_macro(path):
    """ORIGIN, SIZE and the met5 OBS rectangles of the cell's LEF macro."""
    if not os.path.isfile(path):
        raise LayoutError(f"no LEF at {path}")
    origin = size = None
    rects = []
    in_macro = in_obs = False
    layer = None
    with open(path) as lef:
        for number, line in enumerate(lef, 1):
            words = line.replace(";", " ").split()
            if not words:
                continue
            if words[:2] == ["MACRO", CELL]:
                in_macro = True
            elif not in_macro:
                continue
            elif words[:2] == ["END", CELL]:
                break
            elif words[0] == "ORIGIN":
                origin = (float(words[1]), float(words[2]))
            elif words[0] == "SIZE":
                if len(words) < 4 or words[2] != "BY":
                    raise LayoutError(f"{path}:{number}: cannot read '{line.strip()}'")
                size = (float(words[1]), float(words[3]))
            elif words[0] == "OBS":
                in_obs = True
            elif in_obs and words[0] == "END":
                in_obs = False
            elif in_obs and words[0] == "LAYER":
                layer = words[1]
            elif in_obs and words[0] == "RECT" and layer == "met5":
                if len(words) != 5:
                    raise LayoutError(f"{path}:{number}: cannot read '{line.strip()}'")
                rects.append(tuple(float(word) for word in words[1:]))
    if not in_macro:
        raise LayoutError(f"{path}: no macro {CELL}")
    if size is None:
        raise LayoutError(f"{path}: {CELL} has no SIZE")
    return origin or (0.0, 0.0), size, rects


def lef_problems(path):
    """Parts of the macro's extent that the met5 obstruction leaves open."""
    origin, size, rects = lef_macro(path)
    if not rects:
        return [f"{path}: no met5 obstruction"]
    # macro geometry is in cell coordinates; the extent runs from -ORIGIN over SIZE
    nm = 1000
    left, bottom = -origin[0], -origin[1]
    extent = db.Region(db.Box(round(left * nm), round(bottom * nm),
                              round((left + size[0]) * nm), round((bottom + size[1]) * nm)))
    obstruction = db.Region()
    for x1, y1, x2, y2 in rects:
        obstruction.insert(db.Box(round(x1 * nm), round(y1 * nm), round(x2 * nm), round(y2 * nm)))
    open_area = extent - obstruction
    if not open_area.is_empty():
        return [f"{path}: met5 obstruction leaves {open_area.area() / nm ** 2:.1f} um2 of the macro open"]
    return []


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/cdac_array.gds")
    parser.add_argument("--lef", default="build/layout/cdac_array.lef")
    args = parser.parse_args()
    try:
        problems = gds_problems(args.gds) + lef_problems(args.lef)
    except LayoutError as error:
        problems = [str(error)]
    for problem in problems:
        print(f"cdac_keepout: {problem}", file=sys.stderr)
    if not problems:
        print("cdac_keepout: met5 keep-out covers the cell in GDS and LEF")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

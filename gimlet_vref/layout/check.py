import argparse
import sys
from pathlib import Path

import klayout.db as db

TAP = (65, 44)
DIFF = (65, 20)
POLY = (66, 20)
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")

    # KLayout guesses the format from the content, so we insist on the GDS
    # HEADER record first. Otherwise stray text could load as CIF or DXF.
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS stream (no HEADER record)")

    # Reader warnings go straight to stderr, so we mute them to keep the
    # failure reason on one line.
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({' '.join(str(error).split())})") from error
    return layout


def top_cell(layout, name=None):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"no cell named {name}")
        return cell

    tops = layout.top_cells()
    if not tops:
        raise CheckError("layout has no cells")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{len(tops)} top cells ({names}), pick one with --cell")
    return tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def check(path, name=None):
    layout = load(path)
    top = top_cell(layout, name)

    tap = shapes(layout, top, TAP).merged()
    if tap.is_empty():
        raise CheckError(f"no tap {TAP[0]}/{TAP[1]} shapes under {top.name}, no guard ring")

    core = (shapes(layout, top, DIFF) + shapes(layout, top, POLY)).bbox()
    if core.empty():
        raise CheckError(f"no diff or poly shapes under {top.name}, no core region")

    # The hole bounding box is not enough, because a notched ring can reach
    # into the core while its hole still spans it.
    holes = 0
    for polygon in tap.each():
        for index in range(polygon.holes()):
            holes += 1
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if (db.Region(core) - hole).is_empty():
                return top.name, polygon.bbox().to_dtype(layout.dbu), core.to_dtype(layout.dbu)

    if not holes:
        raise CheckError(f"tap under {top.name} forms no closed loop, ring is open")
    raise CheckError(f"no closed tap loop under {top.name} surrounds the core {core.to_dtype(layout.dbu)} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description="check that the guard ring is one closed loop around the core")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, when the GDS has more than one")
    args = parser.parse_args(argv)

    try:
        cell, ring, core = check(args.gds, args.cell)
    except CheckError as error:
        print(f"guard ring: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        reason = " ".join(str(error).split())
        print(f"guard ring: check failed, {type(error).__name__}: {reason}", file=sys.stderr)
        return 1

    print(f"guard ring: closed, tap loop {ring} um around core {core} um in {cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

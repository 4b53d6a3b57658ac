import gdstk

TAP = {"layer": 65, "datatype": 44}
DIFF = {"layer": 65, "datatype": 20}
POLY = {"layer": 66, "datatype": 20}
GRID = 0.005
WIDTH = 0.3
INNER = (0.0, 0.0, 4.0, 3.0)


def ring(inner=INNER, width=WIDTH, drop=None, gap=0.0):
    x0, y0, x1, y1 = inner
    sides = {
        "bottom": [((x0 - width, y0 - width), (x1 + width, y0))],
        "top": [((x0 - width, y1), (x1 + width, y1 + width))],
        "left": [((x0 - width, y0 - width), (x0, y1 + width))],
        "right": [((x1, y0 - width), (x1 + width, y1 + width))],
    }
    if drop:
        del sides[drop]

    # gap in the right side, starting on grid at mid height
    if gap:
        middle = round((y0 + y1) / 2 / GRID) * GRID
        sides["right"] = [((x1, y0 - width), (x1 + width, middle)),
                          ((x1, middle + gap), (x1 + width, y1 + width))]

    return [gdstk.rectangle(*corners, **TAP) for side in sides.values() for corners in side]


def core(offset=(0.0, 0.0)):
    dx, dy = offset
    return [gdstk.rectangle((1.0 + dx, 1.0 + dy), (3.0 + dx, 2.0 + dy), **DIFF),
            gdstk.rectangle((1.8 + dx, 0.6 + dy), (2.2 + dx, 2.4 + dy), **POLY)]


def write(path, name="vref_core", tap=True, diff=True, drop=None, gap=0.0,
          offset=(0.0, 0.0), nested=False, extra_top=False):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    if diff:
        top.add(*core(offset))

    if tap:
        shapes = ring(drop=drop, gap=gap)
        if nested:
            guard = library.new_cell("guard_ring")
            guard.add(*shapes)
            top.add(gdstk.Reference(guard))
        else:
            top.add(*shapes)

    if extra_top:
        library.new_cell("spare").add(*core())

    library.write_gds(str(path))
    return path

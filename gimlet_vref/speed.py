"""Wall-clock times of calls that the sizing repeats, printed for the record; no limit is held on them."""
import argparse
import statistics
import sys
import time

import gdstk

from gimlet_vref.layout import core as layout

# the largest candidate whose area the core sizing asks for (tests/test_layout_check.py bounds its rectangles)
LARGEST = dict(n=8, w=60.0, length=20.0, rt_units=8, r_units=30)
REPEATS = 5


def core_design(n, w, length, rt_units, r_units, l=4.0):
    return {"kit": "sky130", "core": {
        "n": n,
        "input": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": w, "l": l},
        "cascode": {"model": "sky130_fd_pr__nfet_03v3_nvt", "w": 10.0, "l": 0.8, "gate": "VREF"},
        "resistor": {"model": "sky130_fd_pr__res_xhigh_po_1p41", "w": 1.41, "l": length,
                     "rt_units": rt_units, "r_units": r_units}}}


def area_seconds(design, repeats=REPEATS):
    """Seconds of each layout.area_um2 call after a first one that is not counted."""
    layout.area_um2(design)
    times = []
    for _ in range(repeats):
        start = time.perf_counter()
        layout.area_um2(design)
        times.append(time.perf_counter() - start)
    return times


def rectangles(design):
    drawn = 0
    rectangle = gdstk.rectangle

    def counted(*args, **kwargs):
        nonlocal drawn
        drawn += 1
        return rectangle(*args, **kwargs)

    gdstk.rectangle = counted
    try:
        layout.area_um2(design)
    finally:
        gdstk.rectangle = rectangle
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the time of calls that the sizing repeats")
    parser.add_argument("--repeats", type=int, default=REPEATS)
    args = parser.parse_args(argv)
    if args.repeats < 1:
        parser.error("--repeats must be 1 or more")
    design = core_design(**LARGEST)
    times = area_seconds(design, args.repeats)
    print(f"layout.area_um2, N = {LARGEST['n']}, {LARGEST['w']:g}/4 um units, RT {LARGEST['rt_units']} and "
          f"R {LARGEST['r_units']} segments of {LARGEST['length']:g} um: least {min(times) * 1e3:.1f} ms, "
          f"median {statistics.median(times) * 1e3:.1f} ms over {args.repeats} calls, "
          f"{rectangles(design)} rectangles a call")
    return 0


if __name__ == "__main__":
    sys.exit(main())

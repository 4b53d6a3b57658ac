import random
import subprocess
import sys

import gdstk
import klayout.db as db
import pytest

from cases import guard_ring
from gimlet_vref.layout import check, devices, layers
from gimlet_vref.layout import core as layout
from gimlet_vref.speed import LARGEST


def run(capsys, *argv):
    code = check.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def fails(capsys, *argv):
    code, out, err = run(capsys, *argv)
    assert code != 0
    assert not out
    assert err.startswith("guard ring: ") and err.count("\n") == 1
    return err


# passing layouts

def test_intact_ring_passes(tmp_path, capsys):
    gds = guard_ring.write(tmp_path / "intact.gds")
    code, out, err = run(capsys, gds)
    assert code == 0, err
    assert out.startswith("guard ring: closed, ")
    assert "vref_core" in out


def test_ring_in_child_cell_passes(tmp_path, capsys):
    gds = guard_ring.write(tmp_path / "nested.gds", nested=True)
    assert run(capsys, gds)[0] == 0


def test_cell_option_picks_top(tmp_path, capsys):
    gds = guard_ring.write(tmp_path / "two_tops.gds", extra_top=True)
    assert run(capsys, gds, "--cell", "vref_core")[0] == 0


# broken rings

@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_missing_segment_fails(tmp_path, capsys, side):
    gds = guard_ring.write(tmp_path / "open.gds", drop=side)
    assert "open" in fails(capsys, gds)


def test_one_grid_gap_fails(tmp_path, capsys):
    gds = guard_ring.write(tmp_path / "gap.gds", gap=guard_ring.GRID)
    assert "open" in fails(capsys, gds)


def test_core_outside_ring_fails(tmp_path, capsys):
    gds = guard_ring.write(tmp_path / "outside.gds", offset=(10.0, 0.0))
    assert "surrounds the core" in fails(capsys, gds)


def test_core_overlapping_ring_fails(tmp_path, capsys):
    gds = guard_ring.write(tmp_path / "overlap.gds", offset=(2.0, 0.0))
    assert "surrounds the core" in fails(capsys, gds)


# missing layers and cells

def test_no_tap_layer_fails(tmp_path, capsys):
    gds = guard_ring.write(tmp_path / "no_tap.gds", tap=False)
    assert "no tap 65/44" in fails(capsys, gds)


def test_no_core_fails(tmp_path, capsys):
    gds = guard_ring.write(tmp_path / "no_core.gds", diff=False)
    assert "no core region" in fails(capsys, gds)


def test_two_top_cells_fail(tmp_path, capsys):
    gds = guard_ring.write(tmp_path / "two_tops.gds", extra_top=True)
    assert "--cell" in fails(capsys, gds)


def test_unknown_cell_fails(tmp_path, capsys):
    gds = guard_ring.write(tmp_path / "intact.gds")
    assert "no cell named" in fails(capsys, gds, "--cell", "vref_top")


# bad files

def test_missing_file_fails(tmp_path, capsys):
    assert "no such file" in fails(capsys, tmp_path / "absent.gds")


def test_random_bytes_fail(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(1).randbytes(4096))
    assert "not a GDS" in fails(capsys, gds)


def test_garbled_records_fail(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(check.GDS_HEADER + random.Random(2).randbytes(4096))
    assert "unreadable GDS" in fails(capsys, gds)


def test_truncated_gds_fails(tmp_path, capsys):
    gds = guard_ring.write(tmp_path / "truncated.gds")
    gds.write_bytes(gds.read_bytes()[:200])
    fails(capsys, gds)


# command line

def test_cli_exit_codes(tmp_path):
    intact = guard_ring.write(tmp_path / "intact.gds")
    broken = guard_ring.write(tmp_path / "open.gds", drop="left")
    command = [sys.executable, "-m", "gimlet_vref.layout.check"]

    good = subprocess.run(command + [str(intact)], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert good.stdout.startswith("guard ring: closed, ")

    bad = subprocess.run(command + [str(broken)], capture_output=True, text=True)
    assert bad.returncode != 0
    assert "ring is open" in bad.stderr


def test_cli_reason_is_one_line(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(check.GDS_HEADER + random.Random(2).randbytes(4096))
    result = subprocess.run([sys.executable, "-m", "gimlet_vref.layout.check", str(gds)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("guard ring: ") and result.stderr.count("\n") == 1


# the drawn core

def sized(n=8, w=40.0, l=4.0, resistor="1p41", length=40.0, rt_units=5, r_units=18):
    width = {"0p69": 0.69, "1p41": 1.41, "2p85": 2.85}[resistor]
    return {"kit": "sky130", "core": {
        "n": n,
        "input": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": w, "l": l},
        "cascode": {"model": "sky130_fd_pr__nfet_03v3_nvt", "w": 10.0, "l": 0.8, "gate": "VREF"},
        "resistor": {"model": f"sky130_fd_pr__res_xhigh_po_{resistor}", "w": width, "l": length,
                     "rt_units": rt_units, "r_units": r_units}}}


OLD = sized(n=4, w=10.0, l=1.0, resistor="0p69", length=12.3, rt_units=5, r_units=27)
SHORT = sized(length=20.0, rt_units=10, r_units=36)


def drawn(tmp_path, design, name="core.gds"):
    library, outline = layout.build_design(design)
    path = tmp_path / name
    library.write_gds(str(path))
    return path, check.load(path), outline


def region(gds, layer):
    return db.Region(gds.top_cell().begin_shapes_rec(gds.find_layer(*layer)))


@pytest.mark.parametrize("design", [OLD, sized(), SHORT], ids=["old", "provisional", "columns"])
def test_drawn_core_passes(tmp_path, capsys, design):
    path = drawn(tmp_path, design)[0]
    code, out, err = run(capsys, path)
    assert code == 0, err


@pytest.mark.parametrize("resistor, width, slots", [("0p69", 0.69, 1), ("1p41", 1.41, 2)])
def test_resistor_width_follows_design(tmp_path, resistor, width, slots):
    design = sized(resistor=resistor)
    gds = drawn(tmp_path, design)[1]
    bodies = [shape.bbox().to_dtype(0.001) for shape in region(gds, layers.POLYRES).each()]
    assert len(bodies) == 5 + 2 * 18
    assert {(round(box.width(), 3), round(box.height(), 3)) for box in bodies} == {(40.0, width)}
    heads = [box for box in (shape.bbox().to_dtype(0.001) for shape in region(gds, layers.LICON).each())
             if round(box.width(), 3) == 2.0 and round(box.height(), 3) == 0.19]
    assert len(heads) == 2 * slots * len(bodies)


@pytest.mark.parametrize("resistor, width, reason", [("2p85", 2.85, "not drawn"), ("1p41", 0.69, "1.41 um wide")])
def test_other_resistor_widths_fail(resistor, width, reason):
    design = sized(resistor=resistor)
    design["core"]["resistor"]["w"] = width
    with pytest.raises(layout.LayoutError, match=reason):
        layout.build_design(design)


@pytest.mark.parametrize("design", [OLD, sized(), SHORT], ids=["old", "provisional", "columns"])
def test_area_is_the_gds_box(tmp_path, design):
    gds, outline = drawn(tmp_path, design)[1:]
    box = gds.top_cell().dbbox()
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx(outline, abs=1e-6)
    assert layout.area_um2(design) == pytest.approx(box.width() * box.height(), abs=1e-6)
    assert region(gds, layers.PR_BOUNDARY).bbox() == gds.top_cell().bbox()


# The sizing asks for the area of every candidate it places. The largest candidate draws 4597
# rectangles; `make speed` prints the time of its call.
MOST_RECTANGLES = 5000


def test_area_draws_few_rectangles(monkeypatch):
    drawn_count = []
    rectangle = gdstk.rectangle

    def counted(*args, **kwargs):
        drawn_count.append(1)
        return rectangle(*args, **kwargs)

    monkeypatch.setattr(gdstk, "rectangle", counted)
    layout.area_um2(sized(**LARGEST))
    assert 0 < len(drawn_count) <= MOST_RECTANGLES


# resistor pitch and the cascode column

def test_segments_sit_at_poly_spacing(tmp_path):
    gds = drawn(tmp_path, sized(length=30.3, rt_units=6, r_units=25))[1]
    bodies = sorted({(round(box.left, 3), round(box.bottom, 3))
                     for box in (shape.bbox().to_dtype(0.001) for shape in region(gds, layers.POLYRES).each())})
    column = [bottom for left, bottom in bodies if left == bodies[0][0]]
    gaps = {round(upper - lower - 1.41, 3) for lower, upper in zip(column, column[1:])}
    assert gaps == {devices.RES_SPACE} and devices.RES_SPACE == 0.21

    # each implant stays one piece over the whole array
    bodies = region(gds, layers.POLYRES)
    for layer in (layers.PSDM, layers.NPC, layers.URPM):
        pieces = region(gds, layer).merged().interacting(bodies)
        assert pieces.count() == 1 and (bodies - pieces).is_empty()


def gates(gds, native):
    channels = region(gds, layers.POLY) & region(gds, layers.DIFF)
    thick = region(gds, layers.HVI)
    return [box.to_dtype(0.001) for box in
            ((channels & thick) if native else (channels - thick)).merged().each()]


@pytest.mark.parametrize("n", [2, 4, 8])
def test_cascodes_stand_beside_the_input_row(tmp_path, n):
    design = sized(n=n, w=45.0, length=30.3, rt_units=6, r_units=25)
    gds = drawn(tmp_path, design)[1]
    inputs = [polygon.bbox() for polygon in gates(gds, native=False)]
    cascodes = [polygon.bbox() for polygon in gates(gds, native=True)]
    assert len(inputs) == n + 3 and len(cascodes) == n + 1

    # input gates upright, W along y; cascode gates turned, W along x, all in one column
    assert {(round(box.width(), 3), round(box.height(), 3)) for box in inputs} == {(4.0, 45.0)}
    assert {(round(box.width(), 3), round(box.height(), 3)) for box in cascodes} == {(10.0, 0.8)}
    assert len({round(box.left, 3) for box in cascodes}) == 1
    assert min(box.left for box in cascodes) > max(box.right for box in inputs)

    # the column takes no height of its own, its top finger sits under the drain buses
    level = layout.levels(design["core"], 0.0)
    buses = max(box.top for box in inputs) + (level["top"] - level["y_input"] - 45.0)
    assert max(box.top for box in cascodes) < buses
    assert layout.rows_height(design["core"]) == pytest.approx(level["top"])


@pytest.mark.parametrize("w", [10.0, 12.0])
def test_tall_cascode_column_still_draws(tmp_path, capsys, w):
    design = sized(n=8, w=w, l=4.0, length=30.3, rt_units=6, r_units=25)
    core = design["core"]
    level = layout.levels(core, 0.0)
    assert layout.rows_height(core) > level["top"]
    path, gds = drawn(tmp_path, design)[:2]
    assert len(gates(gds, native=True)) == 9
    assert run(capsys, path)[0] == 0


@pytest.mark.parametrize("w, area", [(45.0, 7100), (66.0, 8600)])
def test_two_column_cell_fits_the_area_budget(w, area):
    design = sized(n=8, w=w, l=4.0, length=30.3, rt_units=6, r_units=25)
    assert layout.plan_columns(design["core"]) == 2
    assert layout.area_um2(design) < area


def test_narrow_cascode_fails():
    design = sized()
    design["core"]["cascode"]["w"] = 1.0
    with pytest.raises(layout.LayoutError, match="spines"):
        layout.build_design(design)


@pytest.mark.parametrize("w, columns", [(26.5, False), (27.0, True), (60.0, True)])
@pytest.mark.parametrize("l", [2.0, 4.0])
def test_input_diffusion_within_latch_up_reach(tmp_path, w, l, columns):
    design = sized(w=w, l=l)
    core = design["core"]
    offset, pitch = layout.row_plan(core)[:2]
    assert bool(layout.tap_gaps(core, core["n"] + 3, pitch)) == columns

    # LU.2 asks for a tap contact within 15 um of any n-diffusion, and we keep half a micron in hand
    gds = drawn(tmp_path, design)[1]
    contacts = region(gds, layers.LICON) & region(gds, layers.TAP)
    ndiff = region(gds, layers.DIFF) & region(gds, layers.NSDM)
    assert (ndiff - contacts.sized(14500)).is_empty()


def test_column_choices():
    assert list(layout.column_choices({"r_units": 4, "rt_units": 5})) == [1, 2]
    assert list(layout.column_choices({"r_units": 3, "rt_units": 5})) == [1]
    assert list(layout.column_choices({"r_units": 30, "rt_units": 1})) == [1]
    assert list(layout.column_choices({"r_units": 30, "rt_units": 8})) == list(range(1, layout.MAX_COLUMNS + 1))


def test_short_segments_share_the_width(monkeypatch):
    columns = layout.plan_columns(SHORT["core"])
    assert columns > 1
    area = layout.area_um2(SHORT)
    monkeypatch.setattr(layout, "plan_columns", lambda core: 1)
    assert area < layout.area_um2(SHORT)


@pytest.mark.parametrize("columns", [2, 3, 4])
def test_every_column_count_draws(tmp_path, capsys, monkeypatch, columns):
    monkeypatch.setattr(layout, "plan_columns", lambda core: columns)
    path, gds = drawn(tmp_path, SHORT)[:2]
    assert region(gds, layers.POLYRES).count() == 10 + 2 * 36
    assert run(capsys, path)[0] == 0


def test_cli_writes_the_kit_layout(tmp_path):
    gds = tmp_path / "gds" / "vref_core.gds"
    result = subprocess.run([sys.executable, "-m", "gimlet_vref.layout.core", "sky130", str(gds)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert gds.is_file() and "um2" in result.stdout

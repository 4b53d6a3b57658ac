import random
import subprocess
import sys

import pytest

from cases import guard_ring
from gimlet_vref.layout import check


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

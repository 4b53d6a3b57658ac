import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gimlet_vref import core, core_sizing

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "vds_term_dropped.patch"


def copy_project(target):
    for folder in ("gimlet_vref", "designs", "fits"):
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (target / "signoff").mkdir()
    for name in ("pending", "vref_sg13g2.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, target / "signoff" / name)


def agreement(project, folder):
    return subprocess.run([sys.executable, "-m", "gimlet_vref.study", "sg13g2", "--check", "--folder", str(folder)],
                          cwd=project, capture_output=True, text=True)


@pytest.fixture(scope="module")
def projects(tmp_path_factory):
    clean = tmp_path_factory.mktemp("clean")
    patched = tmp_path_factory.mktemp("patched")
    copy_project(clean)
    copy_project(patched)
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=patched, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return clean, patched


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_clean_solver_flags_the_sg13g2_plain_core_at_85c():
    model = core_sizing.Kit("sg13g2")
    plain = model.segmented("plain", core.quantize(*model.size("plain"), model.resistor))
    result = core.sweep(plain, -20, 85)
    hot = result.at(85.0)
    assert hot["vds2"] < core.SATURATION_UT * hot["ut"]
    # the figure that the patch header and signoff/vref_sg13g2.toml quote
    assert hot["vds2"] / hot["ut"] == pytest.approx(1.567, abs=0.005)
    assert 85.0 in result.flagged()


def test_clean_solver_agrees_with_ngspice(projects, tmp_path):
    clean, _ = projects
    result = agreement(clean, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


def test_dropped_vds_term_breaks_agreement_on_the_plain_core(projects, tmp_path):
    _, patched = projects
    result = agreement(patched, tmp_path)
    # a bench with no operating point is its own error, never a catch
    assert "no valid solution" not in result.stderr and "clamp" not in result.stderr
    assert result.returncode == 1, result.stdout + result.stderr
    assert "sg13g2 plain core: null_spec" in result.stderr

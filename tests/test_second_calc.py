import pytest

from gimlet_vref import second_calc
from gimlet_vref.second_calc import CompareError

CORE = {"vref_v": 0.624, "branch_current_ua": 0.228}
HEADER = "row,where,value,unit,netlist\n"


def write_values(tmp_path, vref, ibranch, corner="tt"):
    path = tmp_path / "values.csv"
    path.write_text(HEADER
                    + f"core_vref,{corner},{vref},V,layout\n"
                    + f"core_ibranch,{corner},{ibranch},uA,layout\n"
                    + "core_vref,ss_cold,0.9,V,layout\n")
    return path


def verdicts(tmp_path, vref, ibranch):
    values = second_calc.bench_values(write_values(tmp_path, vref, ibranch))
    return [row[-1] for row in second_calc.compare(CORE, values)]


def test_agreement_passes(tmp_path):
    assert verdicts(tmp_path, 0.628, 0.230) == [True, True]


@pytest.mark.parametrize("scale", [1.051, 0.949])
def test_just_past_five_percent_fails_either_side(tmp_path, scale):
    # design value just over 5 % from the bench, once above and once below
    bench_vref = 0.624 / scale
    bench_current = 0.228 / scale
    assert verdicts(tmp_path, bench_vref, 0.228) == [False, True]
    assert verdicts(tmp_path, 0.624, bench_current) == [True, False]


def test_just_inside_five_percent_passes(tmp_path):
    assert verdicts(tmp_path, 0.624 / 1.049, 0.228 / 0.951) == [True, True]


def test_other_corners_are_not_read(tmp_path):
    values = second_calc.bench_values(write_values(tmp_path, 0.628, 0.230))
    assert values["core_vref"][0] == 0.628


def test_missing_file_fails(tmp_path):
    with pytest.raises(CompareError, match="no bench values"):
        second_calc.bench_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "core_vref,tt,zero point six,V,layout\n")
    with pytest.raises(CompareError, match="not a number"):
        second_calc.bench_values(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\x00\x01garbage\n1,2\n")
    with pytest.raises(CompareError, match="header"):
        second_calc.bench_values(path)


def test_missing_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "core_vref,tt,0.62,V,layout\n")
    with pytest.raises(CompareError, match="core_ibranch"):
        second_calc.compare(CORE, second_calc.bench_values(path))


def test_row_at_other_corner_only_fails(tmp_path):
    values = second_calc.bench_values(write_values(tmp_path, 0.628, 0.230, corner="ff_hot"))
    with pytest.raises(CompareError, match="no row core_vref at tt"):
        second_calc.compare(CORE, values)


def test_duplicate_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "core_vref,tt,0.62,V,layout\ncore_vref,tt,0.63,V,layout\n")
    with pytest.raises(CompareError, match="twice"):
        second_calc.bench_values(path)


def test_cli_exit_codes(tmp_path):
    good = write_values(tmp_path, 0.628, 0.230)
    assert second_calc.main(["sky130", str(good)]) == 0
    bad = write_values(tmp_path, 0.70, 0.230)
    assert second_calc.main(["sky130", str(bad)]) == 1
    assert second_calc.main(["nokit", str(good)]) == 1


def test_schematic_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "core_vref,tt,0.628,V,schematic\ncore_ibranch,tt,0.230,uA,schematic\n")
    with pytest.raises(CompareError, match="extracted layout"):
        second_calc.compare(CORE, second_calc.bench_values(path))

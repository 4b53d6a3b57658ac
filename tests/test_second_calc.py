import pytest

from gimlet_vref import design as designs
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


def block_lines(supply, decay, psrr=50.0):
    return (f"supply_current,tt temp=27 vdd=1.2,{supply},uA,schematic\n"
            f"supply_current,ff_hot temp=27 vdd=1.2,9.9,uA,schematic\n"
            f"loop_decay,tt,{decay},periods,schematic\n"
            f"psrr_1k,tt,{psrr},dB,schematic\n")


def test_cli_exit_codes(tmp_path):
    block = designs.load("sky130")["integrator"]
    # the PSRR comparison is a listed miss, so the bench stands 9 dB from the estimate as it does
    supply, tau, psrr = block["supply_ua_tt"], block["loop_tau_periods"], block["psrr_db_tt"] + 9.0
    good = write_values(tmp_path, 0.628, 0.230)
    good.write_text(good.read_text() + block_lines(supply, tau, psrr))
    assert second_calc.main(["sky130", str(good)]) == 0
    bad = write_values(tmp_path, 0.70, 0.230)
    bad.write_text(bad.read_text() + block_lines(supply, tau, psrr))
    assert second_calc.main(["sky130", str(bad)]) == 1
    assert second_calc.main(["nokit", str(good)]) == 1


def test_cli_needs_the_block_rows(tmp_path):
    core_only = write_values(tmp_path, 0.628, 0.230)
    assert second_calc.main(["sky130", str(core_only)]) == 1


def test_schematic_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "core_vref,tt,0.628,V,schematic\ncore_ibranch,tt,0.230,uA,schematic\n")
    with pytest.raises(CompareError, match="extracted layout"):
        second_calc.compare(CORE, second_calc.bench_values(path))


# The block's predictions

INTEGRATOR = {"supply_ua_tt": 1.60, "loop_tau_periods": 2.0, "psrr_db_tt": 50.0}


def block_verdicts(tmp_path, supply, decay, psrr=50.0):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + block_lines(supply, decay, psrr))
    return [row[-1] for row in second_calc.compare_block(INTEGRATOR, second_calc.read_values(path))][:2]


def psrr_verdict(tmp_path, psrr):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + block_lines(1.60, 2.0, psrr))
    return second_calc.compare_block(INTEGRATOR, second_calc.read_values(path))[-1][-1]


def test_block_agreement_passes(tmp_path):
    assert block_verdicts(tmp_path, 1.57, 2.7) == [True, True]


# a factor of 2 in the 1 kHz amplitude is 6.02 dB, above or below the estimate
@pytest.mark.parametrize("psrr, ok", [(55.9, True), (56.1, False), (44.1, True), (43.9, False)])
def test_psrr_within_a_factor_of_two_either_way(tmp_path, psrr, ok):
    assert psrr_verdict(tmp_path, psrr) == ok


@pytest.mark.parametrize("scale", [1.101, 0.899])
def test_supply_just_past_ten_percent_fails_either_side(tmp_path, scale):
    assert block_verdicts(tmp_path, 1.60 / scale, 2.0) == [False, True]


@pytest.mark.parametrize("scale", [1.099, 0.901])
def test_supply_just_inside_ten_percent_passes(tmp_path, scale):
    assert block_verdicts(tmp_path, 1.60 / scale, 2.0) == [True, True]


@pytest.mark.parametrize("decay, ok", [(2.99, True), (3.01, False), (1.34, True), (1.33, False)])
def test_loop_time_constant_within_a_factor_of_one_and_a_half_either_way(tmp_path, decay, ok):
    assert block_verdicts(tmp_path, 1.60, decay) == [True, ok]


def test_block_row_at_another_corner_only_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "supply_current,ff_hot temp=27 vdd=1.2,1.6,uA,schematic\nloop_decay,tt,2.0,periods,schematic\n"
                    "psrr_1k,tt,50,dB,schematic\n")
    with pytest.raises(CompareError, match="supply_current at tt temp=27 vdd=1.2"):
        second_calc.compare_block(INTEGRATOR, second_calc.read_values(path))


def test_design_without_its_prediction_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + block_lines(1.6, 2.0))
    with pytest.raises(CompareError, match="integrator.loop_tau_periods"):
        second_calc.compare_block({"supply_ua_tt": 1.6}, second_calc.read_values(path))


def test_non_positive_bench_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + block_lines(1.6, 0.0))
    with pytest.raises(CompareError, match="not positive"):
        second_calc.compare_block(INTEGRATOR, second_calc.read_values(path))


def block_run(tmp_path, monkeypatch, psrr, listed):
    monkeypatch.setattr(second_calc, "LISTED", listed)
    block = designs.load("sky130")["integrator"]
    path = write_values(tmp_path, 0.628, 0.230)
    path.write_text(path.read_text() + block_lines(block["supply_ua_tt"], block["loop_tau_periods"], psrr))
    return second_calc.main(["sky130", str(path)])


def test_listed_miss_that_misses_does_not_fail(tmp_path, monkeypatch):
    far = designs.load("sky130")["integrator"]["psrr_db_tt"] + 9.0
    assert block_run(tmp_path, monkeypatch, far, {"psrr_db_tt": "reason"}) == 0
    assert block_run(tmp_path, monkeypatch, far, {}) == 1


def test_listed_miss_that_is_met_fails(tmp_path, monkeypatch):
    near = designs.load("sky130")["integrator"]["psrr_db_tt"] + 1.0
    assert block_run(tmp_path, monkeypatch, near, {"psrr_db_tt": "reason"}) == 1
    assert block_run(tmp_path, monkeypatch, near, {}) == 0

import numpy as np
import pytest

from gimlet_vref import core, spice, study
from gimlet_vref.study import StudyError

TEMPS = np.arange(-20.0, 86.0)


def spiced(vref_27c=0.6, null=27.0, beta=0.1, line=5e-4):
    vref = vref_27c - 1e-6 * (TEMPS - null) ** 2 + 1e-6 * (27.0 - null) ** 2
    return {"point": {"vref": vref_27c}, "temp_c": TEMPS, "vref": vref, "beta_ac": beta, "line_v_per_v": line}


def bench_box(bench, name):
    return core.box_tc_ppm(*study.window(bench["temp_c"], bench["vref"], *core.RANGES[name]))


def solved(vref_27c=0.6, null=27.0, beta=0.1, line=5e-4, box_paper=1.0, box_spec=1.0, bench_null=None):
    """The box TC of each range is given as a multiple of the bench's, whose null is the solver's unless given."""
    bench = spiced(null=null if bench_null is None else bench_null)
    return {"point": {"vref": vref_27c},
            "vds_paper": {"null_c": null, "tc_ppm": box_paper * bench_box(bench, "paper")},
            "vds_spec": {"null_c": null, "tc_ppm": box_spec * bench_box(bench, "spec")},
            "beta11": beta, "line_v_per_v": line}


def figure(rows, name):
    return next(row for row in rows if row["figure"] == name)


@pytest.mark.parametrize("ratio, met", [(1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False)])
def test_vref_agreement_at_three_percent(ratio, met):
    rows = study.compare("sky130", "modified", solved(vref_27c=0.6 * ratio), spiced())
    assert figure(rows, "vref_27c")["met"] is bool(met)


@pytest.mark.parametrize("shift, met", [(9.9, True), (10.1, False), (-9.9, True), (-10.1, False)])
def test_null_agreement_at_ten_degrees(shift, met):
    rows = study.compare("sky130", "modified", solved(null=20.0 + shift), spiced(null=20.0))
    assert figure(rows, "null_spec")["met"] is bool(met)
    assert figure(rows, "null_paper")["met"] is bool(met)


def test_null_of_ngspice_is_taken_inside_each_range():
    # a maximum at -10 C lies inside the specification's range only
    rows = study.compare("sky130", "plain", solved(null=-10.0), spiced(null=-10.0))
    assert figure(rows, "null_spec")["spice"] == pytest.approx(-10.0, abs=0.5)
    assert figure(rows, "null_paper")["spice"] == 0.0


def test_box_tc_of_ngspice_is_taken_over_each_range():
    # VREF = 0.6 V - 1 uV/C2 (T - 27 C)^2 falls by 53^2 uV to 80 C and by 58^2 uV to 85 C
    rows = study.compare("sky130", "modified", solved(), spiced())
    assert figure(rows, "box_paper")["spice"] == pytest.approx(53.0 ** 2 / (0.6 * 80), rel=1e-9)
    assert figure(rows, "box_spec")["spice"] == pytest.approx(58.0 ** 2 / (0.6 * 105), rel=1e-9)


# solver above and below the bench, in one range at a time while the other agrees exactly
@pytest.mark.parametrize("name, other", [("paper", "spec"), ("spec", "paper")])
@pytest.mark.parametrize("ratio, met", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_box_tc_agreement_at_twenty_percent(name, other, ratio, met):
    rows = study.compare("sg13g2", "plain", solved(**{f"box_{name}": ratio}), spiced())
    row = figure(rows, f"box_{name}")
    assert row["met"] is bool(met)
    assert row["difference"] == pytest.approx(ratio - 1)
    assert row["bound"] == 0.20
    assert figure(rows, f"box_{other}")["met"] is True


# nothing picks the worse range: one row met and the other missed, in both orders
@pytest.mark.parametrize("paper, spec", [(1.5, 1.1), (1.1, 1.5)])
def test_box_tc_rows_are_judged_each_on_its_own(paper, spec):
    rows = study.compare("sky130", "modified", solved(box_paper=paper, box_spec=spec), spiced())
    assert figure(rows, "box_paper")["met"] is (paper < 1.2)
    assert figure(rows, "box_spec")["met"] is (spec < 1.2)


def test_flat_bench_curve_gives_no_box_tc():
    bench = {**spiced(), "vref": 0.6 + 0 * TEMPS}
    with pytest.raises(StudyError, match="box TC over 0 to 80 C is 0 ppm/C"):
        study.compare("sky130", "modified", solved(), bench)


@pytest.mark.parametrize("ratio, met", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_beta_agreement_at_fifteen_percent(ratio, met):
    row = study.compare_beta("sg13g2", solved(beta=0.1 * ratio), spiced(beta=0.1))
    assert row["met"] is bool(met)


@pytest.mark.parametrize("ratio, met", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_line_agreement_within_a_factor_of_one_and_a_half(ratio, met):
    row = study.compare_line("sg13g2", solved(line=5e-4 * ratio), spiced(line=5e-4))
    assert row["met"] is bool(met)


def local_row(monkeypatch, line, spice_line=5e-4):
    monkeypatch.setattr(study.fit_check, "local_line", lambda *args: {"line_v_per_v": line})
    return study.compare_line_local("sky130", None, None, solved(), spiced(line=spice_line), (1.0, 1.8), "build/none")


@pytest.mark.parametrize("ratio, met", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_local_line_agreement_within_a_factor_of_one_and_a_half(monkeypatch, ratio, met):
    row = local_row(monkeypatch, 5e-4 * ratio)
    assert row["figure"] == "line_local"
    assert row["met"] is bool(met)
    assert row["difference"] == pytest.approx(ratio)


def test_local_line_miss_has_its_own_words(monkeypatch):
    row = local_row(monkeypatch, 1e-4)
    assert study.listing(row) == ("gimlet:solver:line_sensitivity", "SKY130 solver local line")
    assert study.verdict([row], {"gimlet:solver:line_sensitivity": "the SKY130 solver local line misses"}) == []
    assert study.verdict([row], {"gimlet:solver:line_sensitivity": "the SKY130 solver line misses"})


def test_local_line_met_and_still_listed_fails(monkeypatch):
    row = local_row(monkeypatch, 5e-4)
    failures = study.verdict([row], {"gimlet:solver:line_sensitivity": "the SKY130 solver local line misses"})
    assert len(failures) == 1 and "still names" in failures[0]


def test_local_line_of_a_failed_check_is_a_study_error(monkeypatch):
    def broken(*args):
        raise study.fit_check.CheckError("the run has no trace i(vm_m1_centre)")
    monkeypatch.setattr(study.fit_check, "local_line", broken)
    with pytest.raises(StudyError, match="sky130 local sigma: the run has no trace"):
        study.compare_line_local("sky130", None, None, solved(), spiced(), (1.0, 1.8), "build/none")


# Pending rows and the verdict

def test_unlisted_miss_fails_and_listed_miss_passes():
    rows = study.compare("sky130", "modified", solved(null=40.0, bench_null=20.0), spiced(null=20.0))
    assert any("null_spec" in failure for failure in study.verdict(rows, {}))
    pending = {"gimlet:solver:agreement_sky130": "misses the modified core's TC null over 0 to 80 C and "
                                                 "the modified core's TC null over -20 to 85 C: 40 against 20 C"}
    assert study.verdict(rows, pending) == []


def test_met_figure_still_listed_fails():
    rows = study.compare("sg13g2", "plain", solved(), spiced())
    pending = {"gimlet:solver:agreement_sg13g2": "the plain core's VREF at 27 C is off"}
    failures = study.verdict(rows, pending)
    assert len(failures) == 1 and "still names" in failures[0]


def test_line_miss_is_listed_per_kit():
    row = study.compare_line("sky130", solved(line=1e-4), spiced(line=5e-4))
    pending = {"gimlet:solver:line_sensitivity": "the SG13G2 solver line is fine, the SKY130 solver line misses"}
    assert study.verdict([row], pending) == []
    assert study.verdict([row], {"gimlet:solver:line_sensitivity": "the SG13G2 solver line misses"})


@pytest.mark.parametrize("name, words", [("paper", "modified core's box TC over 0 to 80 C"),
                                         ("spec", "modified core's box TC over -20 to 85 C")])
def test_box_tc_miss_is_listed_with_its_range(name, words):
    rows = study.compare("sky130", "modified", solved(**{f"box_{name}": 1.3}), spiced())
    row = figure(rows, f"box_{name}")
    assert study.listing(row) == ("gimlet:solver:agreement_sky130", words)
    assert study.verdict(rows, {"gimlet:solver:agreement_sky130": f"misses the {words}: 1.3 times the bench's"}) == []


def test_box_tc_miss_not_named_fails():
    rows = study.compare("sky130", "modified", solved(box_spec=0.7), spiced())
    failures = study.verdict(rows, {})
    assert len(failures) == 1 and "box_spec" in failures[0] and "box TC over -20 to 85 C" in failures[0]
    # the other range's words do not name it
    pending = {"gimlet:solver:agreement_sky130": "misses the modified core's box TC over 0 to 80 C"}
    failures = study.verdict(rows, pending)
    assert any("box_spec" in failure and "does not name" in failure for failure in failures)
    assert any("box_paper" in failure and "still names" in failure for failure in failures)
    # nor does another core's or kit's row
    assert study.verdict(rows, {"gimlet:solver:agreement_sky130": "the plain core's box TC over -20 to 85 C",
                                "gimlet:solver:agreement_sg13g2": "the modified core's box TC over -20 to 85 C"})


def test_met_box_tc_still_named_fails():
    rows = study.compare("sg13g2", "modified", solved(), spiced())
    pending = {"gimlet:solver:agreement_sg13g2": "misses the modified core's box TC over -20 to 85 C"}
    failures = study.verdict(rows, pending)
    assert len(failures) == 1 and "box_spec is met" in failures[0]


@pytest.mark.parametrize("name, bound", [("vref_27c", "within 3 %"), ("null_spec", "within 10 C"),
                                         ("box_paper", "within 20 %"), ("beta", "within 15 %"),
                                         ("line", "factor 1.5")])
def test_printed_line_shows_the_bound(monkeypatch, capsys, tmp_path, name, bound):
    rows = study.compare("sg13g2", "modified", solved(), spiced())
    rows += [study.compare_beta("sg13g2", solved(), spiced()), study.compare_line("sg13g2", solved(), spiced())]
    monkeypatch.setattr(study, "study_kit", lambda kit, folder, timed: {"rows": rows})
    (tmp_path / "pending").write_text("gimlet:solver:beta   unrelated\n")
    assert study.main(["sg13g2", "--check", "--pending", str(tmp_path / "pending")]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if f" {name} " in line)
    assert bound in line and line.endswith("met")


def test_pending_list_missing_fails(tmp_path):
    with pytest.raises(StudyError, match="no pending list"):
        study.pending_rows(tmp_path / "pending")


def test_pending_rows_read_key_and_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n\ngimlet:solver:beta   beta is not computed yet\n")
    assert study.pending_rows(path) == {"gimlet:solver:beta": "beta is not computed yet"}


# The ngspice bench

LAYOUT = {"units": 4, "gate_shift": 0.25,
          "input": {"model": "sg13_lv_nmos", "w": 10.0, "l": 4.0},
          "cascode": {"model": "sg13_lv_nmos", "w": 10.0, "l": 8.0},
          "resistor": {"model": "rppd", "w": 0.5, "l": 40.0, "rt_units": 2, "r_units": 9}}
POINT = {"vref": 0.37, "v1": 0.2, "v2": 0.2, "vs2": 0.24, "d1": 0.5, "d2": 0.49}


def test_bench_deck_has_clamped_stand_in_and_nodesets_on_every_node():
    deck = study.bench_deck("sg13g2", LAYOUT, "modified", POINT, 1.2, (1.0, 1.5))
    assert "max(0, min(v(VDD)," in deck
    assert "bcas VCAS 0 V = min(v(VDD), v(VREF) + 0.25)" in deck
    nodeset = next(line for line in deck.splitlines() if line.startswith(".nodeset"))
    for node in ("VREF", "V1", "V2", "S2", "D1", "D2", "VCAS", "R1_1", "R2_8", "RT_1"):
        assert f"v({node})=" in nodeset
    assert "XR1_0 V1 R1_1 0 rppd w=0.5u l=40u" in deck
    assert "XM2 D2 VREF S2 0 sg13_lv_nmos w=10u l=4u m=4" in deck


def test_plain_bench_feeds_back_the_other_way():
    deck = study.bench_deck("sky130", {**LAYOUT, "gate_shift": 0.0,
                                       "input": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 10.0, "l": 1.0},
                                       "resistor": {"model": "sky130_fd_pr__res_xhigh_po_0p69", "w": 0.69,
                                                    "l": 20.0, "rt_units": 2, "r_units": 9}},
                            "plain", POINT, 1.2, (1.0, 1.8))
    assert "(v(V1) - v(V2))" in deck
    assert "XM1 V1 V1 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1" in deck
    assert "XR1_0 VREF R1_1 0 sky130_fd_pr__res_xhigh_po_0p69 l=20" in deck
    assert "bcas" not in deck


def fake_run(traces):
    def run(deck, folder, name, kit=None, raws=None):
        return traces
    return run


CURVE = 0.37 - 1e-6 * (TEMPS - 27.0) ** 2


def traces(vref, temps=TEMPS):
    ones = np.ones(len(temps))
    temp = {"temp-sweep": temps, "v(vref)": vref, "v(v1)": 0.2 * ones, "v(v2)": 0.2 * ones,
            "v(d2)": 0.5 * ones, "v(d1)": 0.5 * ones, "v(s2)": 0.24 * ones}
    op = {key: np.array([0.3]) for key in ("v(vref)", "v(v1)", "v(v2)", "v(d2)", "v(d1)", "v(s2)")}
    supply = {"v(vref)": np.array([0.37, 0.3701])}
    ac = {"v(vref)": np.array([1.0 + 0j]), "v(v1)": np.array([0.11 + 0j]), "v(v2)": np.array([0.01 + 0j])}
    return [op, temp, supply, ac]


def test_bench_reads_its_figures(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run(traces(CURVE)))
    result = study.run_bench("sg13g2", LAYOUT, "modified", POINT, 1.2, tmp_path)
    assert result["beta_ac"] == pytest.approx(0.1)
    assert result["line_v_per_v"] == pytest.approx(1e-4 / 0.5)


# the clamp margin is 1 uV at each rail, tried at half and twice that
@pytest.mark.parametrize("value, clamped", [(0.5e-6, True), (2e-6, False), (1.2 - 0.5e-6, True), (1.2 - 2e-6, False)])
def test_bench_on_the_clamp_is_an_error(monkeypatch, tmp_path, value, clamped):
    vref = CURVE.copy()
    vref[30] = value
    monkeypatch.setattr(spice, "run", fake_run(traces(vref)))
    if clamped:
        with pytest.raises(StudyError, match="clamp at 10 C"):
            study.run_bench("sg13g2", LAYOUT, "modified", POINT, 1.2, tmp_path)
    else:
        assert study.run_bench("sg13g2", LAYOUT, "modified", POINT, 1.2, tmp_path)["vref"][30] == value


def test_bench_with_a_short_sweep_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run(traces(0.37 + 0 * TEMPS[:50], TEMPS[:50])))
    with pytest.raises(StudyError, match="106"):
        study.run_bench("sg13g2", LAYOUT, "modified", POINT, 1.2, tmp_path)


def test_bench_missing_a_trace_is_an_error(monkeypatch, tmp_path):
    broken = traces(CURVE)
    del broken[1]["v(s2)"]
    monkeypatch.setattr(spice, "run", fake_run(broken))
    with pytest.raises(StudyError, match="lacks"):
        study.run_bench("sg13g2", LAYOUT, "modified", POINT, 1.2, tmp_path)


def test_bench_missing_its_temperature_trace_is_an_error(monkeypatch, tmp_path):
    broken = traces(CURVE)
    del broken[1]["temp-sweep"]
    monkeypatch.setattr(spice, "run", fake_run(broken))
    with pytest.raises(StudyError, match="lacks its temperature trace"):
        study.run_bench("sg13g2", LAYOUT, "modified", POINT, 1.2, tmp_path)


def test_bench_reads_a_temperature_trace_named_temp(monkeypatch, tmp_path):
    renamed = traces(CURVE)
    renamed[1]["temp"] = renamed[1].pop("temp-sweep")
    monkeypatch.setattr(spice, "run", fake_run(renamed))
    assert study.run_bench("sg13g2", LAYOUT, "modified", POINT, 1.2, tmp_path)["temp_c"][0] == -20.0


@pytest.mark.parametrize("trace", ["v(vref)", "temp-sweep"])
def test_bench_with_a_nan_in_the_sweep_is_an_error(monkeypatch, tmp_path, trace):
    broken = traces(CURVE.copy(), TEMPS.copy())
    broken[1][trace][40] = np.nan
    monkeypatch.setattr(spice, "run", fake_run(broken))
    with pytest.raises(StudyError, match="non-finite"):
        study.run_bench("sg13g2", LAYOUT, "modified", POINT, 1.2, tmp_path)


# 106 points that miss the -20 to 85 C grid, and a VREF trace of other length than its temperatures
@pytest.mark.parametrize("temps, vref, message", [
    (TEMPS + 1.0, CURVE, "from -19 to 86 C"),
    (TEMPS[::-1], CURVE, "from 85 to -20 C"),
    (np.linspace(-20.0, 85.0, 106) + np.where(TEMPS == 30.0, 0.5, 0.0), CURVE, "1 C steps"),
    (np.arange(-20.0, 85.5, 0.5), 0.37 - 1e-6 * np.arange(-20.0, 85.5, 0.5) ** 2, "211 points"),
    (TEMPS, CURVE[:-1], "106 temperatures and 105 VREF points")])
def test_bench_sweep_off_the_grid_is_an_error(monkeypatch, tmp_path, temps, vref, message):
    monkeypatch.setattr(spice, "run", fake_run(traces(vref, temps)))
    with pytest.raises(StudyError, match=message):
        study.run_bench("sg13g2", LAYOUT, "modified", POINT, 1.2, tmp_path)


def test_flat_bench_is_stuck(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run(traces(0.37 + 0 * TEMPS)))
    with pytest.raises(StudyError, match="bench is stuck"):
        study.run_bench("sg13g2", LAYOUT, "modified", POINT, 1.2, tmp_path)


# a straight VREF whose span over 0 to 80 C is half and twice the 1 uV floor; over -20 to 85 C it is larger
@pytest.mark.parametrize("span, stuck", [(0.5e-6, True), (2e-6, False)])
def test_bench_span_floor(monkeypatch, tmp_path, span, stuck):
    vref = 0.37 + span / 80.0 * (TEMPS - 27.0)
    monkeypatch.setattr(spice, "run", fake_run(traces(vref)))
    if stuck:
        with pytest.raises(StudyError, match="over 0 to 80 C, under 1 uV, so the bench is stuck"):
            study.run_bench("sg13g2", LAYOUT, "modified", POINT, 1.2, tmp_path)
    else:
        assert study.run_bench("sg13g2", LAYOUT, "modified", POINT, 1.2, tmp_path)["vref"][0] == vref[0]


def test_bench_flat_over_one_range_only_is_stuck(monkeypatch, tmp_path):
    # VREF moves below 0 C and above 80 C only
    vref = 0.37 + 1e-6 * np.clip(-TEMPS, 0, None) + 1e-6 * np.clip(TEMPS - 80.0, 0, None)
    monkeypatch.setattr(spice, "run", fake_run(traces(vref)))
    with pytest.raises(StudyError, match="over 0 to 80 C"):
        study.run_bench("sg13g2", LAYOUT, "modified", POINT, 1.2, tmp_path)


def test_unknown_kit_is_an_error():
    with pytest.raises(Exception, match="nokit"):
        study.study_kit("nokit", "build/none")



# supply range from the locked limits files
def limits_root(tmp_path, tt="vdd_lo = 1.0, vdd_hi = 1.5", ss_cold="vdd_lo = 1.0, vdd_hi = 1.5", tail=""):
    text = "\n".join([
        "[[corner]]", 'name = "tt"', f"params = {{vdd_nom = 1.2, {tt}}}", "",
        "[[corner]]", 'name = "ss_cold"', f"params = {{vdd_nom = 1.2, {ss_cold}}}", tail])
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "vref_sg13g2.limits.toml").write_text(text)
    return tmp_path


@pytest.mark.parametrize("kit, supplies", [("sky130", (1.0, 1.8)), ("sg13g2", (1.0, 1.5))])
def test_supply_range_of_each_kit(kit, supplies):
    assert study.supply_range(kit) == supplies


def test_supply_range_of_agreeing_corners(tmp_path):
    assert study.supply_range("sg13g2", limits_root(tmp_path)) == (1.0, 1.5)


def test_supply_range_missing_file_is_an_error(tmp_path):
    with pytest.raises(StudyError, match="cannot read the supply range of kit 'sg13g2'"):
        study.supply_range("sg13g2", tmp_path)


def test_supply_range_garbled_file_is_an_error(tmp_path):
    with pytest.raises(StudyError, match="cannot read the supply range"):
        study.supply_range("sg13g2", limits_root(tmp_path, tail="[[corner]"))


@pytest.mark.parametrize("tt", ["vdd_lo = 1.0", "vdd_hi = 1.5"])
def test_supply_range_missing_key_is_an_error(tmp_path, tt):
    with pytest.raises(StudyError, match="corner 'tt' lacks params vdd_lo or vdd_hi"):
        study.supply_range("sg13g2", limits_root(tmp_path, tt=tt))


def test_supply_range_missing_tt_corner_is_an_error(tmp_path):
    root = limits_root(tmp_path)
    path = root / "signoff" / "vref_sg13g2.limits.toml"
    path.write_text(path.read_text().replace('name = "tt"', 'name = "typical"'))
    with pytest.raises(StudyError, match="no tt corner"):
        study.supply_range("sg13g2", root)


@pytest.mark.parametrize("tt", ['vdd_lo = "1.0", vdd_hi = 1.5', "vdd_lo = true, vdd_hi = 1.5",
                                "vdd_lo = 1.5, vdd_hi = 1.0", "vdd_lo = 0, vdd_hi = 1.5"])
def test_supply_range_garbled_value_is_an_error(tmp_path, tt):
    with pytest.raises(StudyError, match="corner 'tt' has vdd_lo"):
        study.supply_range("sg13g2", limits_root(tmp_path, tt=tt))


@pytest.mark.parametrize("ss_cold", ["vdd_lo = 1.0, vdd_hi = 1.6", "vdd_lo = 0.9, vdd_hi = 1.5"])
def test_supply_range_of_disagreeing_corners_is_an_error(tmp_path, ss_cold):
    with pytest.raises(StudyError, match="supply range of ss_cold differs from tt's"):
        study.supply_range("sg13g2", limits_root(tmp_path, ss_cold=ss_cold))


def test_study_page_names_both_line_rows_and_refuses_an_unknown_figure():
    from gimlet_vref import study_doc
    row = {"kit": "sky130", "core": "modified", "solver": 2e-4, "spice": 3e-4, "difference": 0.67,
           "bound": 1.5, "met": True}
    assert "fitted sigma" in study_doc.row_line({**row, "figure": "line"})
    assert "local sigma" in study_doc.row_line({**row, "figure": "line_local"})
    with pytest.raises(ValueError, match="no table line"):
        study_doc.row_line({**row, "figure": "nokit_figure"})

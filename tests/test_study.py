import math
import re

import pytest
import yaml

from blade import library, measure, netlist, sizes, spice, study
from blade.errors import BladeError
from conftest import ROOT

SPEC = library.spec("DOM_OR4")
SUBJECT = study.SUBJECTS["DOM_OR4"]
AND2 = library.spec("DOM_AND2")
AND2_SUBJECT = study.SUBJECTS["DOM_AND2"]
TYP = spice.CORNERS["typ"]


def row(delay=0.95, clk=1.0, typ=0.8, slow=0.9, kkeeper=0.1, form="general", **more):
    return {"delay_ratio_typ": delay, "clk_ratio_typ": clk, "leak_ratio_typ": typ, "leak_ratio_slow": slow,
            "kkeeper": kkeeper, "form": form, **more}


# PICKER

def test_pick_takes_the_lower_standby_in_either_order():
    low, high = row(slow=0.90, tag="low"), row(slow=0.91, tag="high")
    assert study.pick([low, high])["tag"] == "low"
    assert study.pick([high, low])["tag"] == "low"


def test_standby_is_the_worse_corner_in_either_order():
    typ_worse, slow_worse = row(typ=0.95, slow=0.5, tag="typ"), row(typ=0.5, slow=0.94, tag="slow")
    assert study.standby(typ_worse) == 0.95 and study.standby(slow_worse) == 0.94
    assert study.pick([typ_worse, slow_worse])["tag"] == "slow"
    assert study.pick([slow_worse, typ_worse])["tag"] == "slow"


def test_pick_breaks_a_tie_by_delay_in_either_order():
    fast, slow = row(delay=0.90, tag="fast"), row(delay=0.91, tag="slow")
    assert study.pick([fast, slow])["tag"] == "fast"
    assert study.pick([slow, fast])["tag"] == "fast"


@pytest.mark.parametrize("past", [dict(delay=1.0001), dict(clk=1.1001), dict(kkeeper=0.0899), dict(kkeeper=0.1101),
                                  dict(form="special")], ids=["delay", "clk", "kkeeper low", "kkeeper high", "form"])
def test_a_point_just_past_a_goal_is_not_picked(past):
    better = row(typ=0.1, slow=0.1, tag="past", **past)
    assert study.pick([better, row(tag="fit")])["tag"] == "fit"
    with pytest.raises(BladeError, match="no point of the study meets the goals"):
        study.pick([better])


def test_a_point_on_each_goal_is_picked():
    assert study.pick([row(delay=1.0, clk=1.1, kkeeper=0.09, tag="edge")])["tag"] == "edge"
    assert study.pick([row(kkeeper=0.11, tag="edge")])["tag"] == "edge"


@pytest.mark.parametrize("garbled", [dict(delay=float("nan")), dict(slow=-0.1), dict(typ="fast"), dict(kkeeper=True)])
def test_a_garbled_row_fails_the_pick(garbled):
    with pytest.raises(BladeError, match="not a positive number"):
        study.pick([row(), row(**garbled)])


def test_a_row_missing_a_figure_fails_the_pick():
    broken = row()
    del broken["leak_ratio_slow"]
    with pytest.raises(BladeError, match="lacks leak_ratio_slow"):
        study.pick([row(), broken])
    with pytest.raises(BladeError, match="no rows"):
        study.pick([])


def test_front_in_either_order():
    rows = [row(delay=0.9, slow=1.2, tag="fast"), row(delay=1.0, slow=1.0, tag="lean"), row(delay=1.0, slow=1.1, tag="beaten"),
            row(delay=0.8, slow=0.5, form="special", tag="other form")]
    for ordered in (rows, rows[::-1]):
        assert sorted(ordered[index]["tag"] for index in study.front(ordered)) == ["fast", "lean"]


# DECKS AND READING

@pytest.fixture(scope="module")
def chosen():
    cell_sizes = sizes.read(ROOT / "cells" / "DOM_OR4" / "sizes.yaml", SPEC)
    keeper = yaml.safe_load((ROOT / "cells" / "DOM_OR4" / "keeper.yaml").read_text())["keeper"]
    return cell_sizes, {name: keeper[name] for name in ("MKP1", "MKP2")}, {"MKP": keeper["standard"]["MKP"]}


def test_timing_deck_loads_fo4_with_the_kit_slew(chosen):
    cell_sizes, keeper, _ = chosen
    text = study.timing_deck(SPEC, SUBJECT, cell_sizes, keeper, TYP)
    assert len(re.findall(r"(?m)^xload_da\d load_da\d y_da vdd 0 sg13g2_inv_1$", text)) == 4
    assert len(re.findall(r"(?m)^xload_kd\d load_kd\d x_kd vdd 0 sg13g2_inv_1$", text)) == 4
    # 0 to 100% over 31 ps is 18.6 ps from 20% to 80%
    assert re.search(r"(?m)^vdata data 0 pwl\(0 0 1e-09 0 1\.031e-09 1\.2\)$", text)
    assert "meas tran c_to_y trig v(data) val=0.6 rise=1 targ v(y_dc) val=0.6 rise=1" in text
    assert "meas tran precharge_b trig v(clk_c) val=0.6 fall=1 targ v(y_cb) val=0.6 fall=1" in text
    assert re.search(r"(?m)^xdata_a data 0 0 0 clk_d y_da vdd 0 DOM_OR4$", text)
    assert re.search(r"(?m)^xdata_d 0 0 0 data clk_d y_dd vdd 0 DOM_OR4$", text)
    assert re.search(r"(?m)^xclk_c 0 0 vdd 0 clk_c y_cc vdd 0 DOM_OR4$", text)
    assert re.search(r"(?m)^xk_b x_kb 0 data 0 0 vdd 0 sg13g2_or4_1$", text)
    assert len(re.findall(r"(?m)^\.meas tran ", text)) == 16


def test_series_timing_holds_the_other_input_high_and_times_every_input():
    cell_sizes = sizes.read(ROOT / "cells" / "DOM_AND2" / "sizes.yaml", AND2)
    keeper = {"MKP1": {"w": 0.15, "l": 0.13}, "MKP2": {"w": 0.15, "l": 0.135}}
    text = study.timing_deck(AND2, AND2_SUBJECT, cell_sizes, keeper, TYP)
    assert re.search(r"(?m)^xclk_a vdd vdd clk_c y_ca vdd 0 DOM_AND2$", text)
    assert re.search(r"(?m)^xdata_a data vdd clk_d y_da vdd 0 DOM_AND2$", text)
    assert re.search(r"(?m)^xdata_b vdd data clk_d y_db vdd 0 DOM_AND2$", text)
    assert re.search(r"(?m)^xk_a x_ka data vdd vdd 0 sg13g2_and2_1$", text)
    assert re.search(r"(?m)^xk_b x_kb vdd data vdd 0 sg13g2_and2_1$", text)
    assert "meas tran b_to_y trig v(data) val=0.6 rise=1 targ v(y_db) val=0.6 rise=1" in text
    assert "meas tran kit_b_to_x trig v(data) val=0.6 rise=1 targ v(x_kb) val=0.6 rise=1" in text


def timing_output(spec, changes=None):
    """What a timing deck prints, 100 ps each but where changed."""
    pins = [pin.lower() for pin in spec.inputs]
    names = [f"{kind}_{pin}" for pin in pins for kind in ("clk_to_y", "precharge")] + [f"{pin}_to_y" for pin in pins] + \
            [f"kit_{pin}_to_x" for pin in pins]
    values = {name: 1.0e-10 for name in names} | (changes or {})
    return "".join(f"{name} = {value}\n" for name, value in values.items())


@pytest.mark.parametrize("first, second", [(1.0e-10, 1.1e-10), (1.1e-10, 1.0e-10)], ids=["b slower", "a slower"])
def test_the_slowest_inputs_set_the_goal_in_either_order(first, second):
    text = timing_output(AND2, {"a_to_y": second, "b_to_y": first, "kit_a_to_x": first, "kit_b_to_x": second,
                                "clk_to_y_a": first, "clk_to_y_b": second})
    figures = study.timing_figures(AND2, AND2_SUBJECT, text, TYP)
    assert figures["to_y_ps"] == figures["kit_to_x_ps"] == figures["clk_to_y_ps"] == pytest.approx(110)
    assert figures["slowest_input"] == ("A" if second > first else "B")
    assert figures["kit_slowest_input"] == ("B" if second > first else "A")
    assert figures["kit_a_to_x_ps"] == pytest.approx(first * 1e12)
    assert figures["b_to_y_ps"] == pytest.approx(first * 1e12)


def test_the_slowest_of_four_inputs_sets_the_goal():
    figures = study.timing_figures(SPEC, SUBJECT, timing_output(SPEC, {"c_to_y": 1.05e-10, "kit_d_to_x": 0.9e-10,
                                                                       "precharge_d": 1.2e-10}), TYP)
    assert (figures["to_y_ps"], figures["slowest_input"]) == (pytest.approx(105), "C")
    assert (figures["kit_to_x_ps"], figures["kit_slowest_input"]) == (pytest.approx(100), "A")
    assert figures["precharge_ps"] == pytest.approx(120)


def test_series_states_follow_the_and_function():
    kinds = {}
    for state in study.states(AND2):
        kinds.setdefault(state.kind, []).append(state.data)
    assert kinds["evaluated"] == [(1, 1)]
    assert kinds["eval_idle"] == kinds["discharged"] == [(0, 0), (0, 1), (1, 0)]
    assert len(kinds["precharge"]) == len(kinds["kit"]) == 4
    assert [state.y for state in study.states(AND2) if state.kind == "kit"] == [0, 0, 0, 1]


def test_unknown_subject_stops():
    with pytest.raises(BladeError, match="no set-up for DOM_OR8"):
        study.subject_of("DOM_OR8")


def test_kit_subckt_from_the_cdl():
    text = study.kit_loads()
    assert text.splitlines()[0] == ".SUBCKT sg13g2_inv_1 Y A VDD VSS"
    assert all(line.startswith("X") for line in text.splitlines()[1:-1])
    with pytest.raises(BladeError, match="no cell sg13g2_nokit_1"):
        study.kit_subckt(measure.kit_cdl().read_text(), "sg13g2_nokit_1")


def test_kit_gate_missing_or_with_other_ports_stops(tmp_path):
    with pytest.raises(BladeError, match="sg13g2_or4_1.spice is missing"):
        study.kit_gate(SUBJECT, tmp_path)
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    text = (ROOT / "build" / "extracted" / "sg13g2_or4_1.spice").read_text()
    (folder / "sg13g2_or4_1.spice").write_text(text)
    assert study.kit_gate(SUBJECT, tmp_path) == text
    (folder / "sg13g2_or4_1.spice").write_text(text.replace("X A B C D VDD VSS", "X B A C D VDD VSS", 1))
    with pytest.raises(BladeError, match="no subcircuit sg13g2_or4_1 with the ports X A B C D VDD VSS"):
        study.kit_gate(SUBJECT, tmp_path)


def leakage_output(changes=None):
    """What a leakage deck prints when every state settled, with some figures replaced."""
    vdd = TYP.vdd
    lines = []
    for state in study.states(SPEC):
        values = {"leak": 100e-12, "y": vdd * state.y, "x": None if state.x is None else vdd * state.x}
        for key, value in values.items():
            if value is not None:
                lines.append(f"{key}_{state.tag} = {value:.6e}")
    for kind in ("split", "twin"):
        for name, volts in study.keeper_biases(vdd):
            lines.append(f"keeper_{kind}_{name} = {20e-6 - 10e-6 * volts:.6e}")
    text = "\n".join(lines) + "\n"
    for name, value in (changes or {}).items():
        text = re.sub(rf"(?m)^{name} = .*$", f"{name} = {value}", text)
    return text


def test_leakage_figures_from_settled_states():
    figures = study.leakage_figures(SPEC, leakage_output({"leak_p5": "3.0e-10", "leak_k2": "2.0e-10"}), TYP)
    assert figures["precharge_pw"] == pytest.approx(300)
    assert figures["precharge_mean_pw"] == pytest.approx((15 * 100 + 300) / 16)
    assert figures["kit_mean_pw"] == pytest.approx((15 * 100 + 200) / 16)
    assert figures["split_half_gm_us"] == pytest.approx(10)


@pytest.mark.parametrize("tag, node, value", [("p3", "x", 0.5), ("i0", "x", 0.1), ("d0", "y", 0.2), ("e7", "x", 1.2),
                                              ("k0", "y", 1.2), ("k9", "y", 0.0)])
def test_a_state_that_settled_wrong_is_refused(tag, node, value):
    with pytest.raises(BladeError, match=f"instance {tag} did not settle"):
        study.leakage_figures(SPEC, leakage_output({f"{node}_{tag}": value}), TYP)


def test_a_garbled_leakage_figure_is_refused():
    with pytest.raises(BladeError, match="no value for leak_p0"):
        study.leakage_figures(SPEC, leakage_output({"leak_p0": "1.0e-1x0"}), TYP)
    with pytest.raises(BladeError, match="draws no power"):
        study.leakage_figures(SPEC, leakage_output({"leak_e3": "-1.0e-12"}), TYP)


def test_a_garbled_or_missing_delay_is_refused():
    good = timing_output(SPEC)
    assert study.timing_figures(SPEC, SUBJECT, good, TYP)["d_to_y_ps"] == pytest.approx(100)
    with pytest.raises(BladeError, match="no value for d_to_y"):
        study.timing_figures(SPEC, SUBJECT, timing_output(SPEC, {"d_to_y": "failed"}), TYP)
    with pytest.raises(BladeError, match="no value for kit_c_to_x"):
        study.timing_figures(SPEC, SUBJECT, good.replace("kit_c_to_x = 1e-10\n", ""), TYP)
    with pytest.raises(BladeError, match="out of range: precharge_b"):
        study.timing_figures(SPEC, SUBJECT, timing_output(SPEC, {"precharge_b": -1.8e-10}), TYP)
    with pytest.raises(BladeError, match="out of range: b_to_y"):
        study.timing_figures(AND2, AND2_SUBJECT, timing_output(AND2, {"b_to_y": 0.0}), TYP)
    with pytest.raises(BladeError, match="no value for kit_b_to_x"):
        study.timing_figures(AND2, AND2_SUBJECT, timing_output(AND2).replace("kit_b_to_x = 1e-10\n", ""), TYP)


def test_a_failed_run_fails_the_study(monkeypatch, tmp_path):
    # one point whose leakage deck prints nothing: the study must stop, not drop the point
    sized = yaml.safe_load((ROOT / "cells" / "DOM_OR4" / "keeper.yaml").read_text())["keeper"]
    monkeypatch.setattr(study.sizing, "size_keeper", lambda *args: sized)
    real = spice.run

    def broken(deck, folder, name="run"):
        return "" if name == "leakage" else real(deck, folder, name)
    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(BladeError, match="no value for"):
        study.run(SUBJECT, [study.Point(1.0, 1.35, 0.13, 0.5, 0.13)], tmp_path, workers=1)


def test_table_round_trip(tmp_path):
    rows = [row(tag="a", pdn=1.0), row(delay=0.9, tag="b", pdn=1.05)]
    path = tmp_path / "table.csv"
    path.write_text(study.csv_text(rows, "test"))
    assert path.read_text().startswith("# Generated by test\n")
    assert study.read_csv(path) == rows


@pytest.mark.parametrize("first, second", [(90.0, 95.0), (95.0, 90.0)])
def test_a_table_without_the_kit_delay_takes_the_slower_input_in_either_order(tmp_path, first, second):
    path = tmp_path / "table.csv"
    path.write_text(study.csv_text([row(kit_a_to_x_ps_typ=first, kit_b_to_x_ps_typ=second)], "test"))
    assert study.read_csv(path)[0]["kit_to_x_ps_typ"] == 95.0


def test_a_table_that_timed_one_input_is_refused(tmp_path):
    timed = {f"{key}_{corner}": value for corner in study.CORNERS
             for key, value in (("to_y_ps", 93.9), ("slowest_input", "B"), ("kit_slowest_input", "B"))}
    path = tmp_path / "table.csv"
    path.write_text(study.csv_text([row(**timed), row(a_to_y_ps_typ=87.9, a_to_y_ps_slow=133.4)], "test"))
    with pytest.raises(BladeError, match="lacks kit_slowest_input_slow, .*to_y_ps_typ: it was made before every input was timed"):
        study.timed_every_input(study.read_csv(path), path)
    assert study.timed_every_input(study.read_csv(path)[:1], path)[0]["slowest_input_slow"] == "B"


# REPORT

def full_row(delay, slow, pdn=1.2, sites=8, **more):
    """A row with every figure that the report prints."""
    found = row(delay=delay, slow=slow, pdn=pdn, minvp_w=0.93, minvp_l=0.13, minvn_w=0.3, mpre_l=0.13, sites=sites, **more)
    for corner in study.CORNERS:
        found |= {f"{key}_{corner}": 100.0 for key in ("to_y_ps", "clk_to_y_ps", "precharge_ps", "kit_to_x_ps", "a_to_y_ps",
                                                         "b_to_y_ps", "kit_a_to_x_ps", "kit_b_to_x_ps", "precharge_pw",
                                                         "eval_idle_pw", "evaluated_pw", "discharged_pw", "kit_mean_pw")}
        found |= {f"slowest_input_{corner}": "B", f"kit_slowest_input_{corner}": "B"}
    for kind in ("split", "twin"):
        for where in ("half", "zero"):
            found |= {f"{kind}_{where}_ua_typ": 2.0, f"{kind}_{where}_gm_us_typ": 10.0}
    return found


def test_report_says_that_no_point_meets_the_goals_and_the_standby_limit_together():
    fast, lean = full_row(0.96, 1.11, pdn=1.55), full_row(1.038, 0.97)
    chosen = study.pick([fast, lean], study.extracted_goals(AND2_SUBJECT))
    assert chosen is fast
    text = study.report(AND2_SUBJECT, [fast, lean], [fast, lean], chosen, "test")
    assert "1 of the 2 extracted points meet the delay, Kkeeper and width goals, 1 have a standby ratio of at most 1 " \
           "at typ and slow, and 0 do both." in text
    assert "The least standby among the points that meet the goals is 1.110, and the best delay ratio among those " \
           "within the standby limit is 1.038 (PDN 1.2, MINVP 0.93/0.13, MINVN 0.3, MPRE L 0.13)." in text
    assert "The slowest input is B of DOM_AND2 and B of sg13g2_and2_1 at typ" in text
    assert "| B to Y rise (ps) | 100.0 | 100.0 |" in text and "| sg13g2_and2_1, A to X rise (ps) | 100.0 | 100.0 |" in text
    assert "| 100.0 (B) |" in text

    text = study.report(AND2_SUBJECT, [fast, lean], [fast, full_row(1.011, 1.011, pdn=1.3)], chosen, "test")
    assert "1 of the 2 extracted points meet the delay, Kkeeper and width goals, 0 have a standby ratio of at most 1 " \
           "at typ and slow, and 0 do both." in text
    assert "The least standby among the points that meet the goals is 1.110, and the least of all extracted points is " \
           "1.011, with a delay ratio of 1.011 (PDN 1.3, MINVP 0.93/0.13, MINVN 0.3, MPRE L 0.13)." in text

    both = full_row(0.99, 0.99)
    text = study.report(AND2_SUBJECT, [fast, both], [fast, both], both, "test")
    assert "2 of the 2 extracted points meet the delay, Kkeeper and width goals, 1 have a standby ratio of at most 1 " \
           "at typ and slow, and 1 do both." in text
    assert "The least standby among" not in text


# KEEPER TRANSCONDUCTANCE

def keeper_current(cell_sizes, keeper, y_volts, folder):
    """The current out of the split keeper into X at VDD/2, from a deck of its own at one gate voltage."""
    lines = [f"* split keeper at Y = {y_volts}", spice.header(TYP), study.keeper_cells(keeper, {"MKP": {"w": 0.15, "l": 0.245}}),
             f"vx x 0 {TYP.vdd / 2}", f"vy y 0 {y_volts}", f"vp p 0 {TYP.vdd}", "xk x y p 0 keeper_split",
             ".control", "op", "let kp = i(vx)", "print kp", ".endc", ".end", ""]
    return spice.values(spice.run("\n".join(lines), folder, "kp"), "kp")["kp"]


def test_keeper_gm_against_a_hand_difference(chosen, tmp_path):
    cell_sizes, keeper, twin = chosen
    figures = study.leakage_figures(SPEC, spice.run(study.leakage_deck(SPEC, SUBJECT, cell_sizes, keeper, twin, TYP), tmp_path, "leak"),
                                    TYP)

    # two DC points 20 mV apart, run apart from the study's deck
    half = TYP.vdd / 2
    low = keeper_current(cell_sizes, keeper, half - 0.01, tmp_path / "low")
    high = keeper_current(cell_sizes, keeper, half + 0.01, tmp_path / "high")
    by_hand = (low - high) / 0.02 * 1e6
    assert by_hand > 0
    assert figures["split_half_gm_us"] == pytest.approx(by_hand, rel=0.05)
    assert figures["split_half_ua"] * 1e-6 == pytest.approx((low + high) / 2, rel=0.05)
    assert math.isfinite(figures["twin_half_gm_us"]) and figures["twin_half_gm_us"] > 0


# EXTRACTED STAGE

def test_extracted_pick_holds_the_width():
    narrow, wide = row(sites=9, slow=0.95, tag="narrow"), row(sites=10, slow=0.9, tag="wide")
    assert study.pick([wide, narrow], study.EXTRACTED_GOALS)["tag"] == "narrow"
    assert study.pick([narrow, wide], study.EXTRACTED_GOALS)["tag"] == "narrow"
    with pytest.raises(BladeError, match="lacks sites"):
        study.pick([row()], study.EXTRACTED_GOALS)


def test_each_cell_is_picked_on_its_own_width():
    seven, eight, nine = (row(sites=sites, slow=1.0 - sites / 100, tag=str(sites)) for sites in (7, 8, 9))
    assert study.pick([seven, eight, nine], study.extracted_goals(AND2_SUBJECT))["tag"] == "8"
    assert study.pick([nine, eight, seven], study.extracted_goals(SUBJECT))["tag"] == "9"


def test_candidates_are_the_front_within_the_slack():
    rows = [row(delay=1.1, clk=1.0, typ=0.1, slow=0.5, tag="edge"), row(delay=1.1001, clk=1.0, typ=0.1, slow=0.4, tag="past delay"),
            row(delay=0.9, clk=1.2101, typ=0.1, slow=0.55, tag="past clk"), row(delay=0.8, typ=0.1, slow=2.0, tag="fast"),
            row(delay=1.0, typ=0.1, slow=0.6, tag="beaten")]
    assert [found["tag"] for found in study.candidates(rows)] == ["fast", "edge"]


def test_sites_from_the_lef():
    assert study.lef_sites("MACRO DOM_OR4\n  SIZE 4.32 BY 5.04 ;\n") == 9
    with pytest.raises(BladeError, match="no SIZE line"):
        study.lef_sites("MACRO DOM_OR4\n  SIZE 4.32 5.04 ;\n")

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

ROWS = crossings.load_rows("signoff/anosdm.limits.toml")


def captured(bench, corner, returncode=0, case=None):
    stem = case or f"{bench}_{corner}"
    run = crossings.Run(bench, corner, returncode, (CASES / f"{stem}.out").read_text())
    run.log = (CASES / f"{stem}.log").read_text()
    return crossings.parse_output(run)


def by_figure(results):
    return {result.figure: result for result in results}


def row(name):
    return next(entry for entry in ROWS if entry["name"] == name)


# CONFIGURATION

def test_crossings_carry_the_locked_rows_unchanged():
    rows = crossings.load_rows(crossings.CONFIG)
    assert all(locked in rows for locked in ROWS)
    assert row("bias_supply")["max"] == 2
    assert row("ota1_dc_gain")["min"] == 62


def test_crossings_are_the_files_own_corners():
    corners = {corner["name"]: corner for corner in crossings.crossings(crossings.CONFIG)}
    assert (corners["slow_hot"]["process"], corners["slow_hot"]["temp"], corners["slow_hot"]["vdd"]) == ("ss", 105, 1.62)
    assert (corners["fast_cold"]["process"], corners["fast_cold"]["temp"], corners["fast_cold"]["vdd"]) == ("ff", -40, 1.62)
    assert (corners["passives_high"]["res"], corners["passives_high"]["cap"]) == ("high", "high")
    assert (corners["passives_low"]["res"], corners["passives_low"]["cap"]) == ("low", "low")
    assert set(corners) == {"slow_hot", "fast_cold", "passives_high", "passives_low", *crossings.BIAS_ONLY}
    for name in crossings.BIAS_ONLY:
        process, passives = corners[name]["process"], corners[name]["res"]
        assert (process, passives) in {("ss", "low"), ("ff", "high")}
        assert corners[name]["cap"] == passives
    assert {corners[name]["temp"] for name in crossings.BIAS_ONLY if corners[name]["process"] == "ss"} == {-40, 105}
    assert {corners[name]["temp"] for name in crossings.BIAS_ONLY if corners[name]["process"] == "ff"} == {-40, 105}


def test_bias_only_crossings_run_the_bias_bench_alone():
    corners = crossings.crossings(crossings.CONFIG)
    planned = crossings.jobs(corners)
    assert len(planned) == 6 * 4 + 4
    for bench, corner in planned:
        if corner in crossings.BIAS_ONLY:
            assert bench == "bias_supply"
    assert ("bias_supply", "slow_hot_passives_low") in planned
    assert ("ota1_ac", "slow_hot_passives_low") not in planned
    assert ("ota1_ac", "slow_hot") in planned


def test_a_missing_bias_only_crossing_fails():
    corners = [corner for corner in crossings.crossings(crossings.CONFIG) if corner["name"] != "slow_hot_passives_low"]
    with pytest.raises(ValueError, match="slow_hot_passives_low"):
        crossings.jobs(corners)


# PARSING

def test_met_row_and_figures_without_row():
    run = captured("bias_supply", "slow_hot")
    assert not run.failure
    assert run.netlist == "Schematic of anosdm_bias"
    assert len(run.figures) == 12
    results = by_figure(crossings.judge(run, ROWS))
    assert results["change_pct"].status == "met"
    assert "at most 2 %" in results["change_pct"].limit
    assert results["ib1_ua"].status == "no row"
    assert not any(result.problem for result in results.values())


def test_missed_row():
    run = captured("bias_supply", "slow_hot", returncode=1, case="bias_supply_slow_hot_missed")
    assert not run.failure
    results = by_figure(crossings.judge(run, ROWS))
    assert results["change_pct"].printed == "2.3104"
    assert results["change_pct"].status == "missed on the schematic"
    assert results["change_pct"].problem
    assert results["ib1_change_pct"].status == "no row"


def test_shortened_figure_line_is_completed_from_the_log():
    run = captured("clockgen_phases", "slow_hot")
    assert not run.failure
    assert len(run.figures) == 31
    assert run.figures["idd_ua"][1] == pytest.approx(19.4088)
    assert run.figures["nonoverlap12_ns"][0] == "2.3569"


def test_repeated_measures_give_a_range():
    run = captured("comparator_decide", "fast_cold")
    assert not run.failure
    printed, low, high = run.figures["kickp"]
    assert printed == "0.0034131..0.016667"
    assert (low, high) == (pytest.approx(0.003413052), pytest.approx(0.01666681))


def test_failed_run_is_a_failure():
    run = captured("ota2_loop", "fast_cold", returncode=1)
    assert "found nothing" in run.failure
    assert crossings.judge(run, ROWS) == []
    report = crossings.render([], [run], [], "a test tree", 0, 0)
    assert "FAILED RUN: ota2_loop at fast_cold" in report
    assert "must not be edited by hand" in report


@pytest.mark.parametrize("returncode, output, words", [
    (2, "SIGNOFF ERROR: there is no corner slow_hot\n", "exited with 2"),
    (0, "Not a sign-off. Schematic of anosdm_bias; runs in x/spec\n", "no figure line"),
    (0, "bias_supply slow_hot: change_pct=0.5\nsegmentation fault\n", "unparsed output"),
    (1, "bias_supply slow_hot: change_pct=0.5\nrow bias_supply, met on the schematic: 0.5 %\n", "no missed row"),
    (0, "bias_supply slow_hot: change_pct=0.5 and 2 more\n", "differ"),
])
def test_garbled_output_fails(returncode, output, words):
    run = crossings.Run("bias_supply", "slow_hot", returncode, output, log="change_pct = 0.5\nidd_ua = 25.6\n")
    assert words in crossings.parse_output(run).failure


# JUDGING

def test_row_without_a_verdict_is_a_miss():
    run = crossings.Run("bias_supply", "slow_hot", figures={"change_pct": ("0.5", 0.5, 0.5)})
    result = crossings.judge(run, ROWS)[0]
    assert result.status == "missed, signoff gave no verdict"
    assert result.problem


def test_no_value_and_unprinted_row_figure_are_misses():
    run = crossings.Run("bias_supply", "slow_hot", figures={"ib1_ua": ("25.3", 25.3, 25.3)})
    results = by_figure(crossings.judge(run, ROWS))
    assert results["change_pct"].status == "missed, not printed"
    run.figures["change_pct"] = ("none", None, None)
    results = by_figure(crossings.judge(run, ROWS))
    assert results["change_pct"].status == "missed, no value"
    assert results["change_pct"].problem


def test_the_verdict_decides():
    run = crossings.Run("bias_supply", "slow_hot", figures={"change_pct": ("-0.5", -0.5, -0.5)},
                        verdicts={"bias_supply": "missed on the schematic: -0.5 % (at most 2) at slow_hot"})
    result = crossings.judge(run, ROWS)[0]
    assert result.status == "missed on the schematic"
    assert result.problem
    assert result.problem

import os
import shutil

import pytest

from olegd import flow

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def make_work(path):
    """A finished flow's folder, built from the report excerpts in tests/cases/flow."""
    timing = path / "timing"
    logs = path / "logs" / flow.DESIGN_PATH
    reports = path / "reports" / flow.DESIGN_PATH
    for folder in (timing, logs, reports):
        folder.mkdir(parents=True)
    for corner in flow.CORNERS:
        shutil.copy(os.path.join(CASES, f"{corner}.rpt"), timing)
    shutil.copy(os.path.join(CASES, "5_2_route.json"), logs)
    shutil.copy(os.path.join(CASES, "6_drc.lyrdb"), reports)
    return path


# Known answers

def test_corner_report_reads_its_figures():
    figures = flow.read_corner(os.path.join(CASES, "fast.rpt"), "fast")
    assert figures["setup_slack_ns"] == pytest.approx(99.5542, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(-0.1244, abs=1e-6)
    assert figures["max_fanout_violations"] == 2


def test_work_folder_gives_worst_slacks_and_counted_violations(tmp_path):
    figures = flow.read_work(str(make_work(tmp_path)))
    assert figures["setup_slack_ns"] == pytest.approx(98.9420, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(-0.1244, abs=1e-6)
    # 2 router DRC, 1 antenna pin, 1 block rule (M1.b), 1 + 2 electrical; the two density windows are not counted
    assert figures["violations"] == 7
    assert figures["block_rules"] == {"M1.b": 1}
    assert figures["chip_rules"] == {"M2.j/k": 1, "AFil.g2/g3": 1}


# Worst of two corners, in both orders

@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_is_the_least_of_either_corner(first, second):
    corners = {
        first: {"setup_slack_ns": 3.0, "hold_slack_ns": 0.5},
        second: {"setup_slack_ns": 5.0, "hold_slack_ns": 0.2},
    }
    assert flow.worst_slacks(corners) == (3.0, 0.2)


def test_worst_slack_keeps_a_negative_sign():
    corners = {"slow": {"setup_slack_ns": -1.5, "hold_slack_ns": 0.4},
               "fast": {"setup_slack_ns": 2.0, "hold_slack_ns": -0.3}}
    assert flow.worst_slacks(corners) == (-1.5, -0.3)


def test_one_corner_alone_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({"slow": {"setup_slack_ns": 3.0, "hold_slack_ns": 0.5}})


# Missing and garbled reports

@pytest.mark.parametrize("missing", ["timing/fast.rpt", f"logs/{flow.DESIGN_PATH}/5_2_route.json",
                                     f"reports/{flow.DESIGN_PATH}/6_drc.lyrdb"])
def test_a_missing_report_fails(tmp_path, missing):
    work = make_work(tmp_path)
    os.remove(work / missing)
    with pytest.raises(flow.FlowError):
        flow.read_work(str(work))


@pytest.mark.parametrize("text", [
    "corner slow\nsetup_slack_ns 1.0\n",
    "corner slow\nsetup_slack_ns abc\nhold_slack_ns 0.1\nmax_slew_violations 0\n"
    "max_capacitance_violations 0\nmax_fanout_violations 0\n",
    "corner slow\nsetup_slack_ns 1000000000000000019884624838656.0000\nhold_slack_ns 0.1\n"
    "max_slew_violations 0\nmax_capacitance_violations 0\nmax_fanout_violations 0\n",
    "corner slow\nsetup_slack_ns 1.0\nhold_slack_ns 0.1\nmax_slew_violations -1\n"
    "max_capacitance_violations 0\nmax_fanout_violations 0\n",
    "corner slow\nworst slack 1.0\n",
    "",
])
def test_a_garbled_corner_report_fails(tmp_path, text):
    path = tmp_path / "slow.rpt"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.read_corner(str(path), "slow")


def test_a_report_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.read_corner(os.path.join(CASES, "fast.rpt"), "slow")


@pytest.mark.parametrize("text", ["{", '{"detailedroute__route__drc_errors": 0}',
                                  '{"detailedroute__route__drc_errors": "n/a", '
                                  '"detailedroute__antenna__violating__pins": 0}', "[]"])
def test_garbled_route_metrics_fail(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.read_route_metrics(str(path))


def test_a_truncated_layout_report_fails(tmp_path):
    text = open(os.path.join(CASES, "6_drc.lyrdb")).read()
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(flow.FlowError):
        flow.read_layout_rules(str(path))


def test_an_item_of_an_unknown_rule_fails(tmp_path):
    text = open(os.path.join(CASES, "6_drc.lyrdb")).read().replace("<category>'M1.b'</category>",
                                                                   "<category>'M9.z'</category>")
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.read_layout_rules(str(path))


# Flow failures

def test_a_failing_flow_script_fails(tmp_path):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "run.sh").write_text("exit 3\n")
    with pytest.raises(flow.FlowError):
        flow.run_flow(str(tmp_path), str(tmp_path / "work"), str(tmp_path / "flow.log"))


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1

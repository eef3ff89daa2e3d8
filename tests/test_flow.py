from pathlib import Path

import pytest

from pirl import flow
from pirl.measure import MeasurementError

CASES = Path(__file__).parent / "cases" / "flow"


# known reports

def test_route_violations_after_the_last_iteration():
    assert flow.route_violations(CASES / "route.json") == 2


def test_flow_slacks_of_known_finish():
    assert flow.flow_slacks(CASES / "finish.json") == {"setup": 0.0743589, "hold": 0.200783}


def test_corner_slacks_of_known_logs():
    assert flow.corner_slacks(CASES / "corner_slow.log") == {"setup": 0.0744, "hold": 0.6835}
    assert flow.corner_slacks(CASES / "corner_fast.log") == {"setup": 0.4818, "hold": 0.2026}


# worst over the corners

def test_worst_takes_each_slack_from_its_own_corner():
    slow = flow.corner_slacks(CASES / "corner_slow.log")
    fast = flow.corner_slacks(CASES / "corner_fast.log")
    expected = {"setup": 0.0744, "hold": 0.2026}
    assert flow.worst({"ss_n40C_1v60": slow, "ff_n40C_1v95": fast}) == expected
    assert flow.worst({"ff_n40C_1v95": fast, "ss_n40C_1v60": slow}) == expected


def test_worst_keeps_a_negative_slack():
    corners = {"ss_n40C_1v60": {"setup": -0.012, "hold": 0.5}, "ff_n40C_1v95": {"setup": 0.3, "hold": 0.2}}
    assert flow.worst(corners) == {"setup": -0.012, "hold": 0.2}


def test_worst_of_no_corner_fails():
    with pytest.raises(MeasurementError):
        flow.worst({})


# missing or garbled reports

@pytest.mark.parametrize("name", ["route_no_count.json", "route_truncated.json", "route_missing.json"])
def test_route_report_without_a_count_fails(name):
    with pytest.raises(MeasurementError):
        flow.route_violations(CASES / name)


@pytest.mark.parametrize("name", ["finish_not_a_number.json", "finish_missing.json"])
def test_finish_report_without_a_slack_fails(name):
    with pytest.raises(MeasurementError):
        flow.flow_slacks(CASES / name)


@pytest.mark.parametrize("name", ["corner_no_hold.log", "corner_garbled.log", "corner_no_paths.log",
                                  "corner_unannotated.log", "corner_missing.log", "route.json"])
def test_corner_log_without_both_slacks_fails(name):
    with pytest.raises(MeasurementError):
        flow.corner_slacks(CASES / name)


def test_runner_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 1
    assert capsys.readouterr().out.startswith("error: SIGNOFF_DIR is not set")


def test_runner_without_the_kit_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("all:\n")
    assert flow.main([]) == 1
    assert "error:" in capsys.readouterr().out
    assert not (tmp_path / "orfs").exists()

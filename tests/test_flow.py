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


# the build's result

def final_results(work):
    results = work / "results" / flow.STAGE_FOLDER
    results.mkdir(parents=True)
    for name in flow.FINAL:
        (results / name).write_text("module div8 ();\nendmodule\n" if name.endswith(".v") else "")
    return results


def test_bench_without_the_builds_result_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main(["--work", str(tmp_path / "flow")]) == 1
    out = capsys.readouterr().out
    assert out.startswith("error: ") and "the flow runs in the build" in out


def test_bench_with_a_partial_result_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    results = final_results(tmp_path / "flow")
    (results / "6_final.spef").unlink()
    assert flow.main(["--work", str(tmp_path / "flow")]) == 1
    assert "6_final.spef: no such file" in capsys.readouterr().out


def test_bench_of_another_netlist_than_the_loops_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    final_results(tmp_path / "flow")
    netlist = tmp_path / "div8.v"
    netlist.write_text("module div8 (clk);\nendmodule\n")
    monkeypatch.setattr(flow, "NETLIST", netlist)
    assert flow.main(["--work", str(tmp_path / "flow")]) == 1
    assert "is not the netlist of" in capsys.readouterr().out


def test_build_without_the_flow_fails_before_touching_its_folder(monkeypatch, tmp_path, capsys):
    work = tmp_path / "flow"
    work.mkdir()
    (work / "kept").write_text("")
    monkeypatch.setattr(flow, "WORK", work)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["build"]) == 1
    assert capsys.readouterr().out.startswith("error: FLOW_HOME is not set")
    assert (work / "kept").exists()


def test_build_without_the_synthesis_fails_before_touching_its_folder(monkeypatch, tmp_path, capsys):
    work = tmp_path / "flow"
    work.mkdir()
    (work / "kept").write_text("")
    (tmp_path / "Makefile").write_text("all:\n")
    monkeypatch.setattr(flow, "WORK", work)
    monkeypatch.setattr(flow, "SYNTHESIS", tmp_path / "div8_synth.v")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert flow.main(["build"]) == 1
    assert "error:" in capsys.readouterr().out
    assert (work / "kept").exists()

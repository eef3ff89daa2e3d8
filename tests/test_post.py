import math
import re
from pathlib import Path

import pytest

from pirl import post

CASES = Path(__file__).parent / "cases"


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.fixture
def cases(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_tuning_reports_each_clock_and_a_bound(cases, capsys):
    assert post.main(["tuning", "--start", "10e-9", "--stop", "40e-9"]) == 0
    text = capsys.readouterr().out
    found = figures(text)
    assert found["f_0v3_mhz"] == pytest.approx(2 / 30e-9 / 1e6, rel=1e-5)
    assert found["f_1v5_mhz"] == pytest.approx(500, rel=1e-5)
    assert found["f_max_mhz"] == pytest.approx(600, rel=1e-5)
    assert "note: f_0v3_mhz is a bound" in text


def test_pump_mismatch_of_known_sweep(cases, capsys):
    assert post.main(["pump"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["mismatch_pct"] == pytest.approx(0.6 / 19.9 * 100, rel=1e-5)
    assert found["mismatch_narrow_pct"] == pytest.approx(0.4 / 10.1 * 100, rel=1e-5)


def test_pump_mismatch_below_the_supply(cases, capsys):
    assert post.main(["pump", "--headroom", "0.5"]) == 0
    top = 1.3 - 0.4
    up, down = 20 * (1 - 0.02 * top), 20 * (1 + 0.01 * top)
    assert figures(capsys.readouterr().out)["mismatch_pct"] == pytest.approx((down - up) / ((up + down) / 2) * 100, rel=1e-5)
    assert post.main(["pump", "--headroom", "0.37"]) == 1


def test_pump_sweep_must_cover_the_range(cases, capsys):
    assert post.main(["pump", "--high", "1.5"]) == 1
    assert "error:" in capsys.readouterr().out


def test_loop_figures_of_known_run(cases, capsys):
    assert post.main(["loop", "--stop", "1.2e-6"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["freq_error_pct"] < 1e-6
    assert found["lock_time_ns"] == pytest.approx(900)
    assert 3.6 < found["ripple_mv"] < 4.0
    assert found["power_mw"] == pytest.approx(0.9)
    assert found["phase_offset_ps"] == pytest.approx(30, abs=1e-6)
    assert found["phase_drift_ps"] == pytest.approx(0, abs=1e-6)
    assert found["duty_pct"] == pytest.approx(45, abs=1e-6)
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(math.pi * 0.5e-12 / 2.5e-9), abs=0.05)


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["loop"]) == 1
    assert "no such file" in capsys.readouterr().out


def test_truncated_waveform_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    lines = (CASES / "tuning.txt").read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    (tmp_path / "tuning.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["tuning", "--start", "10e-9", "--stop", "40e-9"]) == 1

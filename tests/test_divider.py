from pathlib import Path

import pytest

from pirl import divider
from pirl.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


# self-checking bench

def test_check_counts_of_clean_run():
    run = divider.parse_check(case("div8_check_clean.txt"))
    assert run.failures == 0
    assert run.checks == 46232
    assert run.mismatches == []
    assert "every forced state entered the count within 5 clocks, the slowest from 1001" in run.notes


def test_check_counts_of_run_without_correction():
    run = divider.parse_check(case("div8_check_no_correction.txt"))
    assert run.failures == 8
    assert len(run.mismatches) == 8
    assert run.mismatches[0].startswith("state 0010 is still outside the count")


def test_check_without_final_line_fails():
    lines = case("div8_check_clean.txt").splitlines()
    with pytest.raises(MeasurementError, match="not 'failures N'"):
        divider.parse_check("\n".join(lines[:-1]) + "\n")


def test_check_with_garbled_final_line_fails():
    for final in ["failures", "failures two", "failures = 0", "failures 0 1", "failure 0"]:
        with pytest.raises(MeasurementError):
            divider.parse_check(replaced(case("div8_check_clean.txt"), "failures 0", final))


def test_check_of_empty_output_fails():
    with pytest.raises(MeasurementError, match="printed nothing"):
        divider.parse_check("\n\n")


def test_check_count_must_agree_with_mismatch_lines():
    with pytest.raises(MeasurementError, match="8 mismatch lines"):
        divider.parse_check(replaced(case("div8_check_no_correction.txt"), "failures 8", "failures 7"))


def test_check_with_unknown_line_fails():
    text = replaced(case("div8_check_clean.txt"), "checks 46232", "checks 46232\nVCD warning: no dump file")
    with pytest.raises(MeasurementError, match="not understood"):
        divider.parse_check(text)


def test_check_without_comparisons_fails():
    with pytest.raises(MeasurementError, match="no comparison"):
        divider.parse_check(replaced(case("div8_check_clean.txt"), "checks 46232", "checks 0"))
    with pytest.raises(MeasurementError, match="0 'checks N' lines"):
        divider.parse_check(replaced(case("div8_check_clean.txt"), "checks 46232\n", ""))


def test_failures_sum_over_seeds_in_both_orders():
    clean = divider.parse_check(case("div8_check_clean.txt"))
    faulty = divider.parse_check(case("div8_check_no_correction.txt"))
    assert divider.total_failures({"seed1": clean, "seed2": faulty}) == 8
    assert divider.total_failures({"seed1": faulty, "seed2": clean}) == 8
    assert divider.total_failures({"seed1": faulty, "seed2": faulty}) == 16


# reset test

def test_reset_counts_of_clean_run():
    run = divider.parse_reset(case("div8_reset_clean.txt"))
    assert (run.unknown, run.samples, run.initial) == (0, 88132, "x")


def test_reset_counts_of_flops_without_reset():
    run = divider.parse_reset(case("div8_reset_no_reset.txt"))
    assert (run.unknown, run.samples) == (88132, 88132)
    assert run.shown[0] == "fb is x at 11250 ps"


def test_reset_without_final_line_fails():
    text = replaced(case("div8_reset_clean.txt"), "unknown_outputs 0\n", "")
    with pytest.raises(MeasurementError, match="not 'unknown_outputs N'"):
        divider.parse_reset(text)


def test_reset_with_garbled_final_line_fails():
    for final in ["unknown_outputs", "unknown_outputs -1", "unknown_outputs 0x", "unknown 0"]:
        with pytest.raises(MeasurementError):
            divider.parse_reset(replaced(case("div8_reset_clean.txt"), "unknown_outputs 0", final))


def test_reset_must_start_unknown():
    with pytest.raises(MeasurementError, match="did not start unknown"):
        divider.parse_reset(replaced(case("div8_reset_clean.txt"), "initial_fb x", "initial_fb 0"))


def test_reset_without_samples_fails():
    with pytest.raises(MeasurementError, match="no sample"):
        divider.parse_reset(replaced(case("div8_reset_clean.txt"), "samples 88132", "samples 0"))


def test_reset_count_beyond_samples_fails():
    text = replaced(case("div8_reset_no_reset.txt"), "unknown_outputs 88132", "unknown_outputs 88133")
    with pytest.raises(MeasurementError, match="88133 unknown samples of 88132"):
        divider.parse_reset(text)


def test_unknown_outputs_sum_rtl_and_gates_in_both_orders():
    clean = divider.parse_reset(case("div8_reset_clean.txt"))
    faulty = divider.parse_reset(case("div8_reset_no_reset.txt"))
    assert divider.total_unknown({"rtl": clean, "gates": faulty}) == 88132
    assert divider.total_unknown({"rtl": faulty, "gates": clean}) == 88132
    assert divider.total_unknown({"rtl": faulty, "gates": faulty}) == 2 * 88132


# runner

def test_runner_needs_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert divider.main([]) == 1
    assert "error: SIGNOFF_DIR is not set" in capsys.readouterr().out

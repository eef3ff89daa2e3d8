import pytest

from pirl import records
from pirl.measure import MeasurementError


def test_narrow_lock_read_from_the_post_log(tmp_path):
    (tmp_path / "post.log").write_text("note: mean output frequency 400.000 MHz\nfreq_error_pct = 1e-05\n"
                                       "lock_time_ns = 3540\nripple_mv = 0.12\n")
    assert records.narrow_lock(tmp_path) == pytest.approx(3.54e-6)


@pytest.mark.parametrize("text", ["freq_error_pct = 1e-05\n", "lock_time_ns = 3540\nlock_time_ns = 3560\n",
                                  "lock_time_ns = soon\n"])
def test_narrow_lock_needs_one_figure(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(MeasurementError):
        records.narrow_lock(tmp_path)


def test_narrow_lock_needs_the_run(tmp_path):
    with pytest.raises(MeasurementError):
        records.narrow_lock(tmp_path)

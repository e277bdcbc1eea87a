import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import plots  # noqa: E402


def write_run(folder, bench, name, text):
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


# threshold sweep

def test_threshold_points_keep_samples_and_skip_supply_points(tmp_path):
    write_run(tmp_path, "threshold", "tt_temp_-40.0_sample_2", "vth_untrimmed_mv = -1.5\nvth_trimmed_mv = 0.25\n")
    write_run(tmp_path, "threshold", "tt_temp_85.0_sample_1", "vth_untrimmed_mv = 2.0\nvth_trimmed_mv = 0.75\n")
    write_run(tmp_path, "threshold", "tt_temp_85.0_vdd_1.62", "vth_untrimmed_mv = 9\nvth_trimmed_mv = 9\n")
    points = sorted(plots.threshold_points(tmp_path))
    assert points == [(-40.0, 2, -1.5, 0.25), (85.0, 1, 2.0, 0.75)]


def test_threshold_points_keep_untrimmed_and_trimmed_apart(tmp_path):
    write_run(tmp_path, "threshold", "tt_temp_27.0_sample_1", "vth_trimmed_mv = 0.5\nvth_untrimmed_mv = -3.0\n")
    (point,) = plots.threshold_points(tmp_path)
    assert point[2:] == (-3.0, 0.5)


def test_threshold_run_without_log_fails(tmp_path):
    (tmp_path / "spec" / "threshold" / "tt_temp_27.0_sample_1").mkdir(parents=True)
    with pytest.raises(measure.MeasureError):
        plots.threshold_points(tmp_path)


def test_garbled_run_name_fails(tmp_path):
    write_run(tmp_path, "threshold", "tt_sample_1", "vth_untrimmed_mv = 1\nvth_trimmed_mv = 0.5\n")
    with pytest.raises(measure.MeasureError):
        plots.threshold_points(tmp_path)


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "threshold", "tt_temp_27.0_sample_1", "vth_trimmed_mv = 0.5\n")
    with pytest.raises(measure.MeasureError):
        plots.threshold_points(tmp_path)


def test_no_samples_fails(tmp_path):
    write_run(tmp_path, "threshold", "tt_temp_27.0_vdd_1.62", "vth_untrimmed_mv = 1\nvth_trimmed_mv = 0.5\n")
    with pytest.raises(measure.MeasureError):
        plots.threshold_points(tmp_path)


# slopes

def test_slope_points_pair_each_slope_with_its_delay(tmp_path):
    write_run(tmp_path, "slopes", "tt", "slope5_mv_per_us = 5.1\ndelay5_ns = 120\nslope50_mv_per_us = 49.0\ndelay50_ns = 30\n")
    curves = plots.slope_points(tmp_path, (5, 50))
    assert curves == {"tt": ([5.1, 49.0], [120.0, 30.0])}


def test_missing_slopes_folder_fails(tmp_path):
    with pytest.raises(OSError):
        plots.slope_points(tmp_path, (5,))

import numpy as np
import pytest

from scripts import datasheet_plots as plots


def test_running_mean_of_a_ramp_is_the_ramp_inside_and_of_a_constant_is_the_constant():
    time = np.linspace(0, 10, 101)
    mean = plots.running_mean(time, 2 * time, 1.05)
    assert np.allclose(mean[10:-10], 2 * time[10:-10])
    assert np.allclose(plots.running_mean(time, np.full(101, 3.0), 1.0), 3.0)


def test_running_mean_removes_a_point_to_point_ringing():
    time = np.arange(200) * 0.1
    ringing = np.where(np.arange(200) % 2, 1.0, -1.0)
    assert np.max(np.abs(plots.running_mean(time, ringing, 2.0)[20:-20])) < 0.1


def test_settled_error_is_in_millivolts_from_the_end_with_its_sign():
    time = np.linspace(0, 5e-3, 5001)
    step = 1e-3
    value = 0.4 + np.where(time >= step, -2e-3 * np.exp(-(time - step) / 1e-4), 0.0)
    after, error = plots.settled_error_mv(time, value, step)
    assert after[0] == pytest.approx(0.0)
    assert error[0] == pytest.approx(-2.0, rel=1e-3)
    assert error[-1] == pytest.approx(0.0)
    rising = 0.4 + np.where(time >= step, 2e-3 * np.exp(-(time - step) / 1e-4), 0.0)
    assert plots.settled_error_mv(time, rising, step)[1][0] == pytest.approx(2.0, rel=1e-3)


def test_settled_error_needs_points_after_the_step():
    time = np.linspace(0, 1e-3, 100)
    with pytest.raises(ValueError):
        plots.settled_error_mv(time, time, 2e-3)


def test_model_code_reads_one_signed_code_and_refuses_none_or_two():
    assert plots.model_code("model_code = -517\n") == -517
    assert plots.model_code("x\nmodel_code = 12\n") == 12
    with pytest.raises(ValueError):
        plots.model_code("model_code = twelve\n")
    with pytest.raises(ValueError):
        plots.model_code("model_code = 1\nmodel_code = 2\n")


def test_run_folder_wants_exactly_one_run(tmp_path):
    with pytest.raises(ValueError):
        plots.run_folder(tmp_path, "settle", "tt")
    (tmp_path / "settle" / "spec" / "settle" / "tt").mkdir(parents=True)
    assert plots.run_folder(tmp_path, "settle", "tt").name == "tt"
    (tmp_path / "settle" / "spec" / "settle" / "tt_sample_1").mkdir()
    with pytest.raises(ValueError):
        plots.run_folder(tmp_path, "settle", "tt")

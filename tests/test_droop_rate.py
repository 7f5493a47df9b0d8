import numpy as np
import pytest

from scripts.droop_rate import droop_rate, main


def write_record(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))
    return str(path)


def discharge(current, capacitance=50e-12, start=0.85, stop=60e-3):
    time = np.linspace(0, stop, 3001)
    return time, start - current / capacitance * time


def test_known_answer_50pf_100fa(tmp_path, capsys):
    time, value = discharge(100e-15)
    assert main([write_record(tmp_path / "droop.txt", time, value)]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("rate_mv_s = ")
    assert float(printed.split("=")[1]) == pytest.approx(2.0, rel=1e-3)


def test_twice_the_current_reads_twice_the_rate():
    time, value = discharge(200e-15)
    assert droop_rate(time, value, 1e-3, 50e-3) == pytest.approx(4e-3, rel=1e-3)


def test_rising_and_falling_ramps_read_the_same_magnitude():
    time, falling = discharge(100e-15)
    rising = 2 * 0.85 - falling
    assert droop_rate(time, falling, 1e-3, 50e-3) == pytest.approx(2e-3, rel=1e-3)
    assert droop_rate(time, rising, 1e-3, 50e-3) == pytest.approx(2e-3, rel=1e-3)


def test_settling_before_the_window_is_ignored():
    time, value = discharge(100e-15)
    value = value + 5e-3 * np.exp(-time / 50e-6)
    assert droop_rate(time, value, 1e-3, 50e-3) == pytest.approx(2e-3, rel=1e-2)


def test_short_record_fails():
    time, value = discharge(100e-15, stop=20e-3)
    with pytest.raises(ValueError):
        droop_rate(time, value, 1e-3, 50e-3)


def test_missing_and_garbled(tmp_path):
    assert main([str(tmp_path / "absent.txt")]) == 1
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0.85\n1e-3 x\n")
    assert main([str(bad)]) == 1
    columns = tmp_path / "columns.txt"
    columns.write_text("\n".join(f"{k * 1e-3} 0.85 0.1" for k in range(60)))
    assert main([str(columns)]) == 1

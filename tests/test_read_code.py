import numpy as np
import pytest

from scripts.read_code import first_code, main

VDD = 1.8


def record(codes, rise_times, tstop=30e-6, step=1e-9):
    """Bits change 5 ns before code_valid rises; valid falls between conversions."""
    time = np.arange(0, tstop, step)
    valid = np.zeros_like(time)
    bits = np.zeros((time.size, 11))
    for code, rise in zip(codes, rise_times):
        word = code & 0x7FF
        after = time >= rise - 5e-9
        for position in range(11):
            bits[after, position] = VDD * ((word >> (10 - position)) & 1)
        valid[(time >= rise) & (time < rise + 3e-6)] = VDD
    return time, valid, bits


def write(path, time, valid, bits):
    columns = [time, valid]
    for position in range(11):
        columns += [time, bits[:, position]]
    np.savetxt(path, np.stack(columns, axis=1))


def test_positive_and_negative():
    assert first_code(*record([32], [10e-6]), VDD)[0] == 32
    assert first_code(*record([-32], [10e-6]), VDD)[0] == -32
    assert first_code(*record([-1], [10e-6]), VDD)[0] == -1
    assert first_code(*record([1023], [10e-6]), VDD)[0] == 1023


def test_takes_the_first_conversion():
    assert first_code(*record([17, 40], [5e-6, 15e-6]), VDD)[0] == 17


def test_error_in_both_directions(tmp_path, capsys):
    for code, error in ((30, 2), (35, 3)):
        path = tmp_path / f"code{code}.txt"
        write(path, *record([code], [10e-6]))
        assert main([str(path), "--expect", "32", "--vdd", "1.8"]) == 0
        assert f"code_error = {error}" in capsys.readouterr().out


def test_single_time_scale(tmp_path, capsys):
    time, valid, bits = record([-29], [10e-6])
    path = tmp_path / "single.txt"
    np.savetxt(path, np.column_stack([time, valid, bits]))
    assert main([str(path), "--expect", "32", "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "code = -29" in out and "code_error = 61" in out


def test_no_valid_fails(tmp_path):
    time, valid, bits = record([32], [10e-6])
    path = tmp_path / "never.txt"
    write(path, time, valid * 0, bits)
    assert main([str(path), "--expect", "32", "--vdd", "1.8"]) == 1


def test_missing_and_garbled(tmp_path):
    assert main([str(tmp_path / "absent.txt"), "--expect", "32", "--vdd", "1.8"]) == 1
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 2\n3 4\n")
    assert main([str(bad), "--expect", "32", "--vdd", "1.8"]) == 1


def test_bit_between_levels_fails():
    time, valid, bits = record([32], [10e-6])
    bits[:, 5] = VDD / 2
    with pytest.raises(ValueError):
        first_code(time, valid, bits, VDD)

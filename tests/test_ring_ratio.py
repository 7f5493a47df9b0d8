import numpy as np
import pytest

from scripts.ring_ratio import damping, main, ring_ratio

KICK = 1e-6
PERIOD = 130e-9


def kicked(zeta, sign=-1.0, stop=5e-6, level=0.6, size=0.7e-3):
    time = np.arange(0, stop, 1e-9)
    after = np.clip(time - KICK, 0, None)
    omega = 2 * np.pi / PERIOD
    if zeta < 1:
        damped = omega * np.sqrt(1 - zeta**2)
        swing = np.exp(-zeta * omega * after) * np.sin(damped * after)
    else:
        swing = np.exp(-after / 470e-9) - np.exp(-after / 20e-9)
    return time, level + sign * size * swing / np.max(np.abs(swing))


def bumps(heights, width=20e-9, spacing=100e-9):
    time = np.arange(0, 3e-6, 1e-9)
    value = np.full_like(time, 0.6)
    for number, height in enumerate(heights):
        value += 1e-3 * height * np.exp(-(((time - KICK - (number + 1) * spacing) / width) ** 2))
    return time, value


def write_record(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))
    return str(path)


@pytest.mark.parametrize("zeta", [0.1, 0.45])
@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_known_damping(zeta, sign):
    expected = np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
    ratio, _ = ring_ratio(*kicked(zeta, sign), KICK)
    assert ratio == pytest.approx(expected, rel=0.02)
    assert damping(ratio) == pytest.approx(zeta, rel=0.02)


def test_lobes_alternate_half_a_period_apart():
    _, peaks = ring_ratio(*kicked(0.1), KICK)
    times = np.array([time for time, _ in peaks[:6]])
    signs = np.sign([swing for _, swing in peaks[:6]])
    assert np.diff(times) == pytest.approx(np.full(5, PERIOD / 2 / np.sqrt(1 - 0.01)), rel=0.02)
    assert list(signs) == [-1, 1, -1, 1, -1, 1]


def test_printed_damping_and_period(tmp_path, capsys):
    path = write_record(tmp_path / "kick.txt", *kicked(0.1))
    assert main([path, "--kick", "1e-6"]) == 0
    words = capsys.readouterr().out.split()
    assert float(words[words.index("ratio") + 1].rstrip(",")) == pytest.approx(0.1, rel=0.02)
    assert float(words[words.index("period") + 1]) == pytest.approx(1e9 * PERIOD / np.sqrt(1 - 0.01), rel=0.02)


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_overdamped_gives_zero(sign):
    assert ring_ratio(*kicked(1.5, sign), KICK)[0] == 0


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_growing_ring_exceeds_one(sign):
    ratio, _ = ring_ratio(*kicked(-0.02, sign), KICK)
    assert ratio > 1


def test_largest_opposite_swing_in_either_order():
    assert ring_ratio(*bumps([-1.0, 0.3, 0.6]), KICK)[0] == pytest.approx(0.6, rel=0.01)
    assert ring_ratio(*bumps([-1.0, 0.6, 0.3]), KICK)[0] == pytest.approx(0.6, rel=0.01)
    assert ring_ratio(*bumps([1.0, -0.3, -0.6]), KICK)[0] == pytest.approx(0.6, rel=0.01)


def test_swing_under_the_floor_counts_as_none():
    assert ring_ratio(*bumps([-1.0, 0.005]), KICK)[0] == 0


def test_record_ending_too_early():
    with pytest.raises(ValueError, match="decayed"):
        ring_ratio(*kicked(0.1, stop=1.3e-6), KICK)


def test_no_kick():
    time = np.arange(0, 5e-6, 1e-9)
    with pytest.raises(ValueError, match="no kick"):
        ring_ratio(time, np.full_like(time, 0.6), KICK)


def test_moving_before_the_kick():
    time, value = kicked(0.45)
    value += 0.2e-3 * np.sin(2 * np.pi * time / PERIOD)
    with pytest.raises(ValueError, match="before the kick"):
        ring_ratio(time, value, KICK)


def test_kick_outside_the_record():
    with pytest.raises(ValueError, match="outside"):
        ring_ratio(*kicked(0.45), 6e-6)


def test_main_prints_the_figure(tmp_path, capsys):
    path = write_record(tmp_path / "kick.txt", *kicked(0.45))
    assert main([path, "--kick", "1e-6"]) == 0
    figure = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert len(figure) == 1
    assert float(figure[0].split(" = ")[1]) == pytest.approx(np.exp(-np.pi * 0.45 / np.sqrt(1 - 0.45**2)), rel=0.02)


def test_missing_empty_and_garbled(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt"), "--kick", "1e-6"]) == 1
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert main([str(empty), "--kick", "1e-6"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.6\n1e-9 x\n")
    assert main([str(garbled), "--kick", "1e-6"]) == 1
    short = tmp_path / "short.txt"
    short.write_text("0 0.6\n1e-9 0.6\n")
    assert main([str(short), "--kick", "1e-6"]) == 1
    assert " = " not in capsys.readouterr().out

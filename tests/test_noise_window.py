import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scripts.noise_window import main

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "noise_window.py"
WINDOW = 200e-6
FREQUENCY = np.logspace(0, 6, 241)
AMP = "onoise.m.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt"
MIRROR = "onoise.m.xmir.xmm0.msky130_fd_pr__pfet_01v8_lvt"
BLOCKS = ["--block", "ctrlamp=xamp", "--block", "mirror=xmir", "--block", "electrode=rs"]


def write_spectrum(path, devices, frequency=FREQUENCY, total=None):
    """wrdata layout of ngspice's noise spectrum plot, each device with two of its generators."""
    names, columns = ["frequency", "inoise_spectrum"], [frequency, np.zeros_like(frequency)]
    power = np.zeros_like(frequency)
    for name, density in devices.items():
        density = np.broadcast_to(density, frequency.shape)
        separator = "." if name.startswith("onoise.") else "_"
        names += [name, name + separator + "1overf", name + separator + "thermal"]
        columns += [density, density / np.sqrt(2), density / np.sqrt(2)]
        power = power + density ** 2
    names.append("onoise_spectrum")
    columns.append(np.sqrt(power) if total is None else total)
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    return str(path)


def write_gain(path, gain=1.0, frequency=FREQUENCY):
    np.savetxt(path, np.column_stack([frequency, np.full_like(frequency, gain)]), header="frequency gain",
               comments="")
    return str(path)


def run(tmp_path, capsys, devices, gain=1.0, extra=()):
    spectrum = write_spectrum(tmp_path / "spectrum.txt", devices)
    gains = write_gain(tmp_path / "gain.txt", gain)
    assert main([spectrum, "--gain", gains, *BLOCKS, *extra]) == 0
    printed = capsys.readouterr().out.split("\n")
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed if " = " in line}


def white_rms(density, window=WINDOW, low=1.0, high=1e6):
    return density * np.sqrt(1 / (2 * window) - low - 1 / (2 * np.pi ** 2 * window ** 2 * high))


def flicker_rms(coefficient, window=WINDOW, low=1.0, high=1e6):
    """Closed form of the sinc-squared integral of coefficient / f, exact to (pi f T)^2 at the ends."""
    start, stop = np.pi * low * window, np.pi * high * window
    integral = -np.log(start) + 1.5 - np.euler_gamma - np.log(2) - 1 / (4 * stop ** 2)
    return np.sqrt(coefficient * integral)


# KNOWN ANSWERS
def test_white_spectrum_through_the_window(tmp_path, capsys):
    figures = run(tmp_path, capsys, {AMP: 1e-12})
    assert figures["irn_pa"] == pytest.approx(white_rms(1e-12) * 1e12, rel=2e-3)
    assert figures["irn_pa"] == pytest.approx(49.98, abs=0.1)
    assert figures["share_ctrlamp_pa"] == pytest.approx(figures["irn_pa"], rel=1e-9)


def test_window_length_sets_the_white_figure(tmp_path, capsys):
    figures = run(tmp_path, capsys, {AMP: 1e-12}, extra=["--window", "100e-6"])
    assert figures["irn_pa"] == pytest.approx(white_rms(1e-12, 100e-6) * 1e12, rel=2e-3)


def test_one_over_f_spectrum(tmp_path, capsys):
    figures = run(tmp_path, capsys, {AMP: 1e-10 / np.sqrt(FREQUENCY)})
    assert figures["irn_pa"] == pytest.approx(flicker_rms(1e-20) * 1e12, rel=2e-3)
    assert figures["irn_pa"] == pytest.approx(275.7, abs=0.5)


def test_output_is_divided_by_the_gain(tmp_path, capsys):
    figures = run(tmp_path, capsys, {AMP: 1e-12}, gain=2.0)
    assert figures["irn_pa"] == pytest.approx(white_rms(1e-12) * 1e12 / 2, rel=2e-3)


def test_shares_follow_their_blocks_in_both_orders(tmp_path, capsys):
    figures = run(tmp_path, capsys, {AMP: 3e-12, MIRROR: 1e-12})
    assert figures["share_ctrlamp_pa"] == pytest.approx(3 * figures["share_mirror_pa"], rel=1e-3)
    figures = run(tmp_path, capsys, {AMP: 1e-12, MIRROR: 3e-12})
    assert figures["share_mirror_pa"] == pytest.approx(3 * figures["share_ctrlamp_pa"], rel=1e-3)
    assert figures["irn_pa"] == pytest.approx(np.sqrt(10) * figures["share_ctrlamp_pa"], rel=1e-3)


def test_top_level_resistor_and_unlisted_instance(tmp_path, capsys):
    figures = run(tmp_path, capsys, {"onoise_rs": 1e-12, "onoise.m.xnew.xm1.msky130_fd_pr__nfet_01v8": 2e-12})
    assert figures["share_electrode_pa"] == pytest.approx(white_rms(1e-12) * 1e12, rel=2e-3)
    assert figures["share_other_pa"] == pytest.approx(white_rms(2e-12) * 1e12, rel=2e-3)


# INPUTS THAT MUST FAIL
def test_missing_files(tmp_path, capsys):
    gains = write_gain(tmp_path / "gain.txt")
    assert main([str(tmp_path / "absent.txt"), "--gain", gains]) == 1
    assert "absent.txt" in capsys.readouterr().err
    spectrum = write_spectrum(tmp_path / "spectrum.txt", {AMP: 1e-12})
    assert main([spectrum, "--gain", str(tmp_path / "nogain.txt")]) == 1
    assert "nogain.txt" in capsys.readouterr().err


def test_missing_file_exits_non_zero_from_the_shell(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.txt"),
                             "--gain", str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "noise_window:" in result.stderr


def test_garbled_spectrum(tmp_path, capsys):
    gains = write_gain(tmp_path / "gain.txt")
    spectrum = write_spectrum(tmp_path / "spectrum.txt", {AMP: 1e-12})
    lines = open(spectrum).read().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    (tmp_path / "letters.txt").write_text("\n".join(lines) + "\n")
    assert main([str(tmp_path / "letters.txt"), "--gain", gains]) == 1
    assert "unreadable spectrum" in capsys.readouterr().err
    (tmp_path / "short.txt").write_text("\n".join(lines[:1] + [" ".join(line.split()[:-1]) for line in lines[1:]]))
    assert main([str(tmp_path / "short.txt"), "--gain", gains]) == 1
    assert capsys.readouterr().err
    (tmp_path / "empty.txt").write_text("")
    assert main([str(tmp_path / "empty.txt"), "--gain", gains]) == 1
    assert capsys.readouterr().err


def test_spectrum_that_stops_short_of_1_mhz(tmp_path, capsys):
    gains = write_gain(tmp_path / "gain.txt")
    short = FREQUENCY[FREQUENCY <= 1e5]
    spectrum = write_spectrum(tmp_path / "spectrum.txt", {AMP: 1e-12}, frequency=short)
    assert main([spectrum, "--gain", gains]) == 1
    assert "not 1 to 1e+06 Hz" in capsys.readouterr().err


def test_contributions_that_miss_the_total(tmp_path, capsys):
    gains = write_gain(tmp_path / "gain.txt")
    spectrum = write_spectrum(tmp_path / "spectrum.txt", {AMP: 1e-12}, total=np.full_like(FREQUENCY, 2e-12))
    assert main([spectrum, "--gain", gains]) == 1
    assert "do not add up" in capsys.readouterr().err


def test_log_without_the_sparse_solver(tmp_path, capsys):
    gains = write_gain(tmp_path / "gain.txt")
    spectrum = write_spectrum(tmp_path / "spectrum.txt", {AMP: 1e-12})
    log = tmp_path / "run.log"
    log.write_text("Using KLU as Direct Linear Solver\n")
    assert main([spectrum, "--gain", gains, "--log", str(log)]) == 1
    assert "sparse solver" in capsys.readouterr().err
    log.write_text("Using SPARSE 1.3 as Direct Linear Solver\n")
    assert main([spectrum, "--gain", gains, "--log", str(log)]) == 0

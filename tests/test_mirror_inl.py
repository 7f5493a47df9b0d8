import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mirror_inl  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "mirror_inl.py"


def write_sweep(path, current, output, m1=None, mirror=None, cascode=None):
    ones = np.ones_like(current)
    columns = [current, output, ones * 0.5 if m1 is None else m1, ones * 0.3 if mirror is None else mirror,
               ones * 0.3 if cascode is None else cascode]
    np.savetxt(path, np.column_stack(columns), header=" ".join(mirror_inl.COLUMNS), comments="")


def test_straight_line_reads_zero():
    current = np.linspace(-2e-6, 2e-6, 41)
    assert mirror_inl.inl_percent(current, 0.25 * current + 1e-8) < 1e-9


def test_parabola_known_answer():
    # a bow of 1 nA peak at the output on a 1/4 mirror is 4 nA at the input, 0.2 % of 2 uA,
    # and the best-fit line splits it into 2/3 and 1/3 of the peak
    current = np.linspace(-2e-6, 2e-6, 401)
    output = 0.25 * current + 1e-9 * (current / 2e-6) ** 2
    expected = 100 * (2 / 3) * 4e-9 / 2e-6
    assert mirror_inl.inl_percent(current, output) == pytest.approx(expected, rel=0.01)


def test_sign_and_gain_of_slope_do_not_matter():
    current = np.linspace(-2e-6, 2e-6, 401)
    bow = 1e-9 * (current / 2e-6) ** 2
    one = mirror_inl.inl_percent(current, 0.25 * current + bow)
    other = mirror_inl.inl_percent(current, -0.25 * current - bow)
    assert one == pytest.approx(other)
    assert mirror_inl.inl_percent(current, 1.0 * current + 4 * bow) == pytest.approx(one)


def test_headroom_takes_the_smaller_extreme_in_both_orders():
    current = np.linspace(-2e-6, 2e-6, 5)
    assert mirror_inl.headroom_mv(current, np.array([0.30, 0.5, 0.5, 0.5, 0.45])) == pytest.approx(300)
    assert mirror_inl.headroom_mv(current, np.array([0.45, 0.5, 0.5, 0.5, 0.30])) == pytest.approx(300)


def test_script_prints_figures(tmp_path):
    current = np.linspace(-2e-6, 2e-6, 41)
    write_sweep(tmp_path / "sweep.txt", current, 0.25 * current, m1=np.full(41, 0.4),
                mirror=np.linspace(0.25, 0.45, 41), cascode=np.linspace(0.35, 0.15, 41))
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "sweep.txt"], capture_output=True, text=True, check=True)
    lines = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(lines["inl_pct"]) < 1e-6
    assert float(lines["m1_vds_mv"]) == pytest.approx(400)
    assert float(lines["mirror_vds_mv"]) == pytest.approx(250)
    assert float(lines["cascode_vds_mv"]) == pytest.approx(150)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.txt"], capture_output=True, text=True)
    assert result.returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "sweep.txt").write_text("isweep iout\n1 2\nthree four\n")
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "sweep.txt"], capture_output=True, text=True)
    assert result.returncode != 0

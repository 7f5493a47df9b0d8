import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import reduce_extracted  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "reduce_extracted.py"

EXTRACTED = """\
* NGSPICE file created from cell_flat.ext - technology: sky130A

.subckt cell_flat
X0 out g vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=1 l=20
X1 vss g out vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=20
X2 out g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.1 ps=1 w=1 l=20
X3 out g vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=2 l=20
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=5 pd=9 as=5 ps=9 w=1 l=20
X5 vdd g out vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1
+ l=8
C0 out vss 1.5f
C1 g vss 0.25f
.ends
"""

SCHEMATIC = ".subckt cell vdd vss g out\n.ends\n"


def transistors(text):
    return [line for line in text.splitlines() if line.startswith("XM")]


def field(line, key):
    return float(re.search(rf"\b{key}=([0-9.e+-]+)", line).group(1))


def test_parallel_fingers_merge_with_their_count():
    text, kept, dropped = reduce_extracted.reduce(EXTRACTED, "cell", ["vdd", "vss", "g", "out"])
    lines = transistors(text)
    assert kept == 3 and dropped == 1
    merged = [line for line in lines if " w=1 l=20 " in line]
    assert len(merged) == 1
    assert field(merged[0], "m") == 3 and field(merged[0], "mult") == 3


def test_areas_follow_the_swapped_finger():
    # the drain side of X1 is its source field, so the out side averages (0.2 + 0.2 + 0.3) / 3
    text, _, _ = reduce_extracted.reduce(EXTRACTED, "cell", ["vdd", "vss", "g", "out"])
    merged = [line for line in transistors(text) if " w=1 l=20 " in line][0]
    drain, gate, source = merged.split()[1:4]
    out_area = field(merged, "ad") if drain == "out" else field(merged, "as")
    vss_area = field(merged, "as") if drain == "out" else field(merged, "ad")
    assert out_area == pytest.approx(0.7 / 3, rel=1e-5)
    assert vss_area == pytest.approx(0.1)


def test_other_widths_and_models_stay_apart_and_capacitors_stay():
    text, _, _ = reduce_extracted.reduce(EXTRACTED, "cell", ["vdd", "vss", "g", "out"])
    assert any(" w=2 l=20 " in line and field(line, "m") == 1 for line in transistors(text))
    assert any("pfet_01v8_lvt" in line and " l=8 " in line for line in transistors(text))
    assert "C0 out vss 1.5f" in text and "C1 g vss 0.25f" in text


def test_shorted_dummy_is_dropped():
    text, _, _ = reduce_extracted.reduce(EXTRACTED, "cell", ["vdd", "vss", "g", "out"])
    assert not any(line.split()[1:5] == ["vss"] * 4 for line in transistors(text))


def test_name_and_port_order_come_from_the_schematic(tmp_path):
    extracted = tmp_path / "cell.ext.spice"
    schematic = tmp_path / "cell.spice"
    output = tmp_path / "reduced.spice"
    extracted.write_text(EXTRACTED)
    schematic.write_text(SCHEMATIC)
    result = subprocess.run([sys.executable, str(SCRIPT), str(extracted), str(schematic), str(output),
                             "--cell", "cell"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert ".subckt cell vdd vss g out" in output.read_text()
    assert output.read_text().rstrip().endswith(".ends cell")


def test_missing_port_fails():
    with pytest.raises(ValueError, match="ports not in"):
        reduce_extracted.reduce(EXTRACTED, "cell", ["vdd", "vss", "g", "nothere"])


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        reduce_extracted.reduce(EXTRACTED.replace("w=2", "w=two"), "cell", ["vss"])


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "none2.spice"), str(tmp_path / "out.spice"), "--cell", "cell"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()

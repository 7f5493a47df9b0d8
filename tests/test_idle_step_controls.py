import re

import pytest

from scripts.idle_step_controls import CONTROLS, EDGE, IDLE_KEPT, cut_idle, include, main, read_trace

STEP1, IDLE, STEP2 = 342e-9, 11.0e-3, 100.0e-3
SAMPLE, RESUME = 0.7e-3, 0.7e-3


def vector(**high):
    return "".join("1" if high.get(name) else "0" for name in CONTROLS)


RESET = vector(track=1, byp=1, keep=1, rst_int=1, bias_en=1, t5=1)
STEP_UP = vector(sel=1, track=1, byp=1, keep=1, amp_step=1, conv_step=1, rst_int=1, adc_en=1, bias_en=1, t5=1)
HELD = vector(sel=1, keep=1, amp_hold=1, rst_int=1, adc_en=1, bias_en=1, t5=1)
IDLING = vector(sel=1, track=1, byp=1, keep=1, rst_int=1, bias_en=1, t5=1)
STEP_DOWN = vector(track=1, byp=1, keep=1, amp_step=1, conv_step=1, rst_int=1, adc_en=1, bias_en=1, t5=1)
SAMPLED = vector(byp=1, keep=1, amp_step=1, rst_int=1, adc_en=1, bias_en=1, t5=1)


def trace(rows=None, end=STEP2 + 4e-3):
    rows = rows if rows is not None else [
        (0.001e-9, "x" * len(CONTROLS)), (48.8e-9, RESET), (STEP1, STEP_UP), (SAMPLE, HELD), (IDLE, IDLING),
        (STEP2, STEP_DOWN), (STEP2 + RESUME, SAMPLED)]
    lines = [f"controls {time * 1e9:.3f} {bits}" for time, bits in rows]
    if end is not None:
        lines.append(f"end {end * 1e9:.3f}")
    return "\n".join(lines) + "\n"


def test_idle_cut_to_its_kept_length():
    changes, finished = read_trace(trace())
    kept, times = cut_idle(changes, finished)
    assert times["t_step1"] == pytest.approx(STEP1)
    assert times["t_idle"] == pytest.approx(IDLE)
    assert times["t_step2"] == pytest.approx(IDLE + IDLE_KEPT)
    assert times["t_stop"] == pytest.approx(IDLE + IDLE_KEPT + 3.1e-3)
    assert [time for time, _ in kept] == pytest.approx([48.8e-9, STEP1, SAMPLE, IDLE, IDLE + IDLE_KEPT,
                                                        IDLE + IDLE_KEPT + RESUME])


def source_points(text, name):
    body = re.search(rf"(?m)^vc_{name} s_{name} 0 pwl\((.*?)\)$", text, re.S)[1].replace("\n+", "").split()
    return [(float(time), level) for time, level in zip(body[::2], body[1::2])]


def test_levels_and_edges_in_the_sources():
    changes, finished = read_trace(trace())
    text = include(*cut_idle(changes, finished))
    assert source_points(text, "sel") == [
        (0.0, "{0*vdd}"), (pytest.approx(STEP1), "{0*vdd}"), (pytest.approx(STEP1 + EDGE), "{1*vdd}"),
        (pytest.approx(IDLE + IDLE_KEPT), "{1*vdd}"), (pytest.approx(IDLE + IDLE_KEPT + EDGE), "{0*vdd}")]
    hold = source_points(text, "amp_hold")
    rises = [time for (time, level), (_, before) in zip(hold[1:], hold) if level == "{1*vdd}" and before == "{0*vdd}"]
    assert rises == pytest.approx([SAMPLE + EDGE])
    assert re.search(r"(?m)^vc_keep s_keep 0 \{1\*vdd\}$", text)
    assert re.search(r"(?m)^vc_t4 s_t4 0 \{0\*vdd\}$", text)
    assert len(re.findall(r"(?m)^rc_(\w+) s_\1 c_\1 1k$", text)) == len(CONTROLS)


def test_control_moving_in_the_idle_fails():
    rows = [(48.8e-9, RESET), (STEP1, STEP_UP), (SAMPLE, HELD), (IDLE, IDLING),
            (50e-3, vector(sel=1, byp=1, keep=1, rst_int=1, bias_en=1, t5=1)), (STEP2, STEP_DOWN)]
    with pytest.raises(ValueError, match="inside the idle"):
        cut_idle(*read_trace(trace(rows)))


def test_short_idle_fails():
    rows = [(48.8e-9, RESET), (STEP1, STEP_UP), (SAMPLE, HELD), (IDLE, IDLING), (IDLE + 5e-3, STEP_DOWN)]
    with pytest.raises(ValueError, match="shorter"):
        cut_idle(*read_trace(trace(rows, end=IDLE + 10e-3)))


def test_single_step_fails():
    rows = [(48.8e-9, RESET), (STEP1, STEP_UP), (SAMPLE, HELD), (IDLE, IDLING)]
    with pytest.raises(ValueError, match="fewer than two steps"):
        cut_idle(*read_trace(trace(rows)))


def test_trace_ending_before_the_bench_fails():
    with pytest.raises(ValueError, match="ends before"):
        cut_idle(*read_trace(trace(end=STEP2 + 1e-3)))


def test_missing_end_line_fails():
    with pytest.raises(ValueError, match="no end line"):
        read_trace(trace(end=None))


def test_unknown_control_after_start_fails():
    rows = [(48.8e-9, RESET), (STEP1, "x" + STEP_UP[1:])]
    with pytest.raises(ValueError, match="unknown"):
        read_trace(trace(rows))


@pytest.mark.parametrize("line", ["controls 12.0 0101", "$finish called at 1000", "controls twelve " + RESET])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        read_trace(trace() + line + "\n")


def test_missing_trace_fails(tmp_path):
    assert main([str(tmp_path / "none.txt"), str(tmp_path / "out.inc")]) == 1
    assert not (tmp_path / "out.inc").exists()

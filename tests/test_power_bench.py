from pathlib import Path

import numpy as np
import pytest

from scripts.power_bench import (CHANNEL_STOP, CHANNEL_WINDOWS, CHECKED, CONTROLLER_WINDOW, EXPECTED, PERIOD,
                                 convert_sub_currents, crossings, cycle_average, cycle_counts, digital_include,
                                 edge_window, log_faults, main, mean_over, measure, phase_counts, read_table,
                                 spice_number)

VDD = 1.8

# Every phase has a length of its own, so a swapped duration changes the answer.
RTL = """
    localparam int T_SINK_OFF  = 100;
    localparam int T_HOLD_BIAS = 300;
    localparam int T_SAMPLE    = 450;
    localparam int T_RELEASE   = 600;
    localparam int T_CONVERT   = 1000;
    localparam int FRAME       = 2112;
    localparam int CONVERSIONS = 2;
    localparam int T_IDLE      = T_CONVERT + CONVERSIONS * FRAME;
    localparam int T_CYCLE     = 20000;
    localparam int IDLE_STEP   = 128;      // counts per gated clock edge in idle
    localparam int RESET_LEN   = 16;
    localparam int SIGN_WAIT   = 16;
    localparam int DEINT_MAX   = 1056;
"""
LENGTHS = {"step": 100, "sink_off": 200, "settle": 300, "hold": 400, "reset": 32, "integrate": 2048, "wait": 32,
           "tail": 2112, "idle": 14776}
CHANNEL_NAMES = ("step", "sink_off", "settle", "reset", "integrate", "wait", "deint", "after", "idle")


def quiet(channel=None, controller=None):
    currents = dict.fromkeys(CHANNEL_NAMES, 0.0) | (channel or {})
    states = dict.fromkeys(("count", "convert", "gated"), 0.0) | (controller or {})
    return currents, states


# CYCLE TIMES

def test_phase_lengths_from_the_rtl():
    counts = cycle_counts(RTL)
    assert counts["T_IDLE"] == 5224
    assert phase_counts(counts) == LENGTHS


def test_the_project_cycle():
    counts = cycle_counts((Path(__file__).resolve().parent.parent / "rtl" / "lanca_ctrl.sv").read_text())
    phases = phase_counts(counts)
    count = 1 / 5.12e6
    assert phases["step"] * count == pytest.approx(250e-6)
    assert phases["sink_off"] * count == pytest.approx(300e-6)
    assert phases["settle"] * count == pytest.approx(250e-6)
    converting = sum(phases[name] for name in ("hold", "reset", "integrate", "wait", "tail"))
    assert converting * count == pytest.approx(10.2e-3)
    assert sum(phases.values()) * count == pytest.approx(100e-3)


def test_missing_or_changed_constant_fails():
    with pytest.raises(ValueError):
        cycle_counts(RTL.replace("T_SAMPLE ", "T_SAMPLE_AT "))
    with pytest.raises(ValueError):
        cycle_counts(RTL.replace("T_CONVERT + CONVERSIONS * FRAME", "T_CONVERT + CONVERSIONS * FRAME + 8"))
    with pytest.raises(ValueError):
        phase_counts(cycle_counts(RTL.replace("= 2112", "= 2000")))


# WEIGHTING

@pytest.mark.parametrize("phase", ["step", "sink_off", "settle", "idle"])
def test_one_phase_alone(phase):
    channel, controller = quiet({phase: 1e-3})
    average, per_phase, controller_average, _ = cycle_average(LENGTHS, channel, controller, 256)
    assert average == pytest.approx(1e-3 * LENGTHS[phase] / 20000, rel=1e-9)
    assert per_phase[phase] == pytest.approx(1e-3)
    assert controller_average == 0


def test_convert_parts_are_weighted_by_their_lengths():
    # the hold before the first frame draws the frame's reset current
    channel, controller = quiet({"reset": 100e-6, "integrate": 200e-6, "wait": 300e-6, "deint": 400e-6, "after": 0.0})
    average, per_phase, _, _ = cycle_average(LENGTHS, channel, controller, 256)
    charge = 100e-6 * (400 + 32) + 200e-6 * 2048 + 300e-6 * 32 + 400e-6 * 2112
    assert average == pytest.approx(charge / 20000, rel=1e-9)
    assert per_phase["convert"] == pytest.approx(charge / 4624, rel=1e-9)


def test_tail_takes_the_larger_of_deintegration_and_after_in_either_order():
    for deint, after in ((400e-6, 150e-6), (150e-6, 400e-6)):
        channel, controller = quiet({"deint": deint, "after": after})
        average, _, _, _ = cycle_average(LENGTHS, channel, controller, 256)
        assert average == pytest.approx(400e-6 * 2112 / 20000, rel=1e-9)


def test_controller_share_and_gated_tick():
    channel, controller = quiet({"idle": 10e-6}, {"count": 30e-6, "convert": 40e-6, "gated": 4e-6})
    average, per_phase, controller_average, controller_idle = cycle_average(LENGTHS, channel, controller, 256)
    assert controller_idle == pytest.approx(4e-6 + 26e-6 / 256)
    expected = (30e-6 * (100 + 200 + 300 + 400) + 40e-6 * (32 + 2048 + 32 + 2112) + controller_idle * 14776) / 20000
    assert controller_average == pytest.approx(expected, rel=1e-9)
    assert average == pytest.approx(expected + 10e-6 * 14776 / 20000, rel=1e-9)
    assert per_phase["idle"] == pytest.approx(10e-6 + controller_idle)
    assert per_phase["step"] == pytest.approx(30e-6)


def test_a_doubled_current_doubles_the_average():
    channel, controller = quiet(dict.fromkeys(CHANNEL_NAMES, 50e-6), dict.fromkeys(("count", "convert", "gated"), 20e-6))
    single = cycle_average(LENGTHS, channel, controller, 256)[0]
    channel = {name: 2 * value for name, value in channel.items()}
    controller = {name: 2 * value for name, value in controller.items()}
    assert cycle_average(LENGTHS, channel, controller, 256)[0] == pytest.approx(2 * single)
    assert single == pytest.approx(70e-6)


# WAVEFORMS

def test_mean_of_a_ramp_and_a_step():
    time = np.linspace(0, 1e-6, 101)
    assert mean_over(time, time / 1e-6, 0, 1e-6) == pytest.approx(0.5)
    assert mean_over(time, time / 1e-6, 0.25e-6, 0.75e-6) == pytest.approx(0.5)
    level = np.where(time < 0.5e-6, 1.0, 3.0)
    assert mean_over(time, level, 0.2e-6, 0.8e-6) == pytest.approx(2.0, abs=0.02)


def test_window_outside_or_empty_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        mean_over(time, time, 0.5e-6, 1.5e-6)
    with pytest.raises(ValueError):
        mean_over(time, time, 0.5e-6, 0.5e-6)


def test_crossings_in_both_directions():
    time = np.linspace(0, 10, 101)
    wave = np.where((time > 2.05) & (time < 6.05), 1.8, 0.0)
    assert crossings(time, wave, 0.9, True) == pytest.approx([2.05], abs=0.06)
    assert crossings(time, wave, 0.9, False) == pytest.approx([6.05], abs=0.06)
    assert crossings(time, wave, 0.9, True, after=3) == []


def test_edge_window_is_whole_periods():
    start, stop = edge_window(3, 4)
    assert stop - start == pytest.approx(4 * PERIOD)
    assert start == pytest.approx(10e-9 + 3 * PERIOD - 20e-9)


def frame(currents, marks, tstop=30e-6, points=30001):
    """Supply current and controls of a short frame: inten from marks[0] to marks[1], a reference from marks[2] to
    marks[3], and one current in each part."""
    time = np.linspace(0, tstop, points)
    bounds = [0, *marks, tstop]
    supply = np.zeros_like(time)
    for current, low, high in zip(currents, bounds, bounds[1:]):
        supply[(time >= low) & (time < high)] = current
    inten = np.where((time >= marks[0]) & (time < marks[1]), VDD, 0.0)
    reference = np.where((time >= marks[2]) & (time < marks[3]), VDD, 0.0)
    return time, supply, inten, reference


def test_convert_parts_of_a_short_frame():
    currents = [100e-6, 200e-6, 150e-6, 250e-6, 120e-6]
    time, supply, inten, reference = frame(currents, [3.4e-6, 15.9e-6, 19e-6, 25.3e-6])
    parts = convert_sub_currents(time, supply, inten, reference, VDD, 1e-6)
    for name, current in zip(("reset", "integrate", "wait", "deint", "after"), currents):
        assert parts[name] == pytest.approx(current, rel=2e-3)


def test_frame_without_deintegration_fails():
    time, supply, inten, reference = frame([1e-6] * 5, [3.4e-6, 15.9e-6, 19e-6, 25.3e-6])
    with pytest.raises(ValueError):
        convert_sub_currents(time, supply, inten, reference * 0, VDD, 1e-6)
    with pytest.raises(ValueError):
        convert_sub_currents(time, supply, reference, inten, VDD, 1e-6)


# SIMULATION OUTPUT

def write_table(path, time, *columns):
    data = []
    for column in columns:
        data += [time, column]
    np.savetxt(path, np.stack(data, axis=1))


def write_runs(folder, channel_ua=100.0, controller_ua=30.0, level_fault=None):
    time = np.linspace(0, 10e-6, 2001)
    for phase in ("step", "sink_off", "settle", "idle"):
        write_table(folder / f"{phase}.txt", time, np.full_like(time, -channel_ua * 1e-6))
    marks = [3.4e-6, 15.9e-6, 19e-6, 25.3e-6]
    frame_time, supply, inten, reference = frame([channel_ua * 1e-6] * 5, marks)
    write_table(folder / "convert.txt", frame_time, -supply, inten, reference, 0 * reference)
    for state, levels in EXPECTED.items():
        outputs = [np.full_like(time, VDD * levels.get(name, 0)) for name in CHECKED]
        if state == level_fault:
            outputs[CHECKED.index(next(iter(levels)))] = VDD / 2 * np.ones_like(time)
        write_table(folder / f"ctrl_{state}.txt", time, np.full_like(time, -controller_ua * 1e-6), *outputs)


def test_measure_reads_every_run(tmp_path):
    write_runs(tmp_path)
    channel, controller = measure(tmp_path, VDD)
    assert set(channel) == set(CHANNEL_NAMES)
    assert all(value == pytest.approx(100e-6, rel=1e-3) for value in channel.values())
    assert controller == pytest.approx({"count": 30e-6, "convert": 30e-6, "gated": 30e-6})


def test_controller_in_the_wrong_state_fails(tmp_path):
    write_runs(tmp_path, level_fault="convert")
    with pytest.raises(ValueError):
        measure(tmp_path, VDD)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "settle.txt").unlink()
    with pytest.raises(ValueError):
        measure(tmp_path, VDD)


def test_garbled_tables_fail(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1e-4\n1e-9 nan\n" * 10)
    with pytest.raises(ValueError):
        read_table(bad, 1)
    bad.write_text("0 1e-4 2\n1e-9\n")
    with pytest.raises(ValueError):
        read_table(bad, 1)
    bad.write_text("time current\n" + "0 1\n" * 20)
    with pytest.raises(ValueError):
        read_table(bad, 1)
    short = tmp_path / "short.txt"
    write_table(short, np.linspace(0, 1e-6, 50), np.ones(50))
    with pytest.raises(ValueError):
        read_table(short, 2)


def test_windows_lie_inside_the_runs():
    for phase in ("step", "sink_off", "settle", "idle"):
        start, stop = edge_window(*CHANNEL_WINDOWS[phase])
        assert 0.5e-6 < start < stop <= CHANNEL_STOP[phase]
    assert 0.5e-6 < edge_window(*CHANNEL_WINDOWS["convert"])[0] < 3e-6
    assert edge_window(*CONTROLLER_WINDOW)[1] < 1e-6


def test_faults_in_a_log():
    clean = "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1200\nNote: Starting dynamic gmin stepping\n"
    assert log_faults(clean) == []
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 1e-6", "Error: no such vector i(vsup)",
                 "Note: Transient op finished successfully", "d_cosim: time reversal, 1e-6 < 2e-6"):
        assert log_faults(clean + line + "\n") == [line]


def test_main_without_its_inputs_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 1
    assert main(["--dir", str(tmp_path), "--header", str(tmp_path / "h.spice"), "--netlist",
                 str(tmp_path / "absent.spice"), "--vdd", "0"]) == 1


# BENCH INCLUDES

def test_spice_numbers():
    assert spice_number("97.65625n") == pytest.approx(97.65625e-9)
    assert spice_number("10n") == pytest.approx(10e-9)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("46.828125") == pytest.approx(46.828125)
    with pytest.raises(ValueError):
        spice_number("{vdd}")


def test_digital_include_of_the_project():
    text = digital_include()
    assert 'sim_args=["./lanca_ctrl_cosim.vvp"]' in text
    assert ".include" not in text.lower()


def test_digital_include_with_another_clock_fails(tmp_path, monkeypatch):
    import scripts.power_bench as bench
    (tmp_path / "benches").mkdir()
    for name in ("lanca_digital.inc", "lanca_controller.inc"):
        (tmp_path / "benches" / name).write_text((bench.ROOT / "benches" / name).read_text())
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    assert "lanca_ctrl_cosim.vvp" in bench.digital_include()
    digital = tmp_path / "benches" / "lanca_digital.inc"
    digital.write_text(digital.read_text().replace("97.65625n", "195.3125n"))
    with pytest.raises(RuntimeError):
        bench.digital_include()
    (tmp_path / "benches" / "lanca_controller.inc").write_text("* no controller\n")
    with pytest.raises(RuntimeError):
        bench.digital_include()

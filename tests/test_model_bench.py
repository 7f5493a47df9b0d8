import math

import numpy as np
import pytest

from scripts.model_bench import (ROOT, convert_figures, crossings, deck_text, dynamic_range_db, dynrange_figures,
                                 input_pole, integration_centres, line_fit, main, offset_figures, output_limits,
                                 ramp_delays, range_transfer, read_columns, read_values, records_figures,
                                 run_model, stray_fraction, t0_spread, transconductance, trim_weights,
                                 trip_point, windowed_noise)

VDD = 1.8
COUNTS = {"T_CONVERT": 5632, "FRAME": 2112, "RESET_LEN": 16}


def write_table(path, names, columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    return path


# TABLES AND LOGS
def test_columns_by_name(tmp_path):
    path = write_table(tmp_path / "t.txt", ["i-sweep", "out", "trim"], [[0, 1, 2], [3, 4, 5], [6, 7, 8]])
    scale, (out, trim) = read_columns(path, ("out", "trim"))
    assert list(scale) == [0, 1, 2] and list(out) == [3, 4, 5] and list(trim) == [6, 7, 8]


@pytest.mark.parametrize("names, columns", [
    (["i-sweep", "trim", "out"], [[0, 1], [3, 4], [6, 7]]),
    (["i-sweep", "out", "trim"], [[0, 1], [3, np.nan], [6, 7]]),
    (["i-sweep", "out", "trim"], [[0], [3], [6]]),
])
def test_garbled_table_fails(tmp_path, names, columns):
    path = write_table(tmp_path / "t.txt", names, columns)
    with pytest.raises(ValueError):
        read_columns(path, ("out", "trim"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        read_columns(tmp_path / "none.txt", ("out",))


def test_values_printed_once():
    text = "ref_pos = 5.01e-07\nnoise\nref_neg = -4.99E-07\n"
    assert read_values(text, ["ref_pos", "ref_neg"]) == {"ref_pos": 5.01e-07, "ref_neg": -4.99e-07}


@pytest.mark.parametrize("text", ["ref_pos = 1\nref_pos = 2\n", "other = 1\n", "ref_pos = abc\n",
                                  "ref_pos = nan\n"])
def test_value_missing_twice_or_garbled_fails(text):
    with pytest.raises(ValueError):
        read_values(text, ["ref_pos"])


# CHAIN
def test_gain_and_offset_behind_the_mirror():
    # 4:1 range, 10 nA behind the mirror, 2 nA of trim current at code 32
    current = np.linspace(-2e-6, 2e-6, 5)
    trim = np.full(5, 2e-9)
    out = 0.25 * (current + trim) + 10e-9
    gain, offset = range_transfer(current, out, trim)
    assert gain == pytest.approx(0.25)
    assert offset == pytest.approx(10e-9, abs=1e-15)


@pytest.mark.parametrize("current, out", [
    (np.linspace(-1e-6, 1e-6, 5), -np.linspace(-1e-6, 1e-6, 5)),
    (np.linspace(0.1e-6, 1e-6, 5), np.linspace(0.1e-6, 1e-6, 5)),
    (np.zeros(5), np.zeros(5)),
])
def test_bad_transfer_fails(current, out):
    with pytest.raises(ValueError):
        range_transfer(current, out, np.zeros(5))


def test_line_needs_three_points():
    assert line_fit([0, 1, 2], [1, 3, 5]) == pytest.approx((2.0, 1.0))
    with pytest.raises(ValueError):
        line_fit([0, 1], [1, 3])


def test_trim_weights_from_code_0():
    code0 = -31e-9
    weights = [0.9e-9, 1.8e-9, 3.7e-9, 7.2e-9, 14.5e-9, 29e-9]
    fixed, found = trim_weights(code0, [code0 + weight for weight in weights])
    assert fixed == pytest.approx(31e-9)
    assert found == pytest.approx(weights)
    with pytest.raises(ValueError):
        trim_weights(code0, weights[:5])


def test_single_pole_input():
    frequency = np.logspace(1, 8, 141)
    gain = 1 / np.sqrt(1 + (frequency / 1e6) ** 2)
    impedance = np.full_like(frequency, 2600.0)
    zin, tau = input_pole(frequency, impedance, gain)
    assert zin == 2600.0
    assert tau == pytest.approx(1 / (2 * math.pi * 1e6), rel=1e-2)


@pytest.mark.parametrize("start, corner", [(1e3, 1e6), (10, 1e12)])
def test_pole_outside_the_sweep_fails(start, corner):
    frequency = np.logspace(math.log10(start), 8, 100)
    gain = 1 / np.sqrt(1 + (frequency / corner) ** 2)
    with pytest.raises(ValueError):
        input_pole(frequency, np.ones_like(frequency), gain)


def test_noise_through_both_windows(tmp_path):
    # White 1 pA/rtHz at the sense output with a gain of 2 reads 0.5 pA/rtHz at the input.
    frequency = np.logspace(0, 6, 241)
    density = np.full_like(frequency, 1e-12)
    spectrum = write_table(tmp_path / "s.txt", ["frequency", "onoise_spectrum"], [frequency, density])
    gain = write_table(tmp_path / "g.txt", ["frequency", "gain"], [frequency, np.full_like(frequency, 2.0)])
    long, short = windowed_noise(spectrum, gain)
    assert long == pytest.approx(0.5e-12 / math.sqrt(2 * 200e-6), rel=2e-2)
    assert short == pytest.approx(0.5e-12 / math.sqrt(2 * 12.5e-6), rel=2e-2)


def test_noise_without_its_total_fails(tmp_path):
    frequency = np.logspace(0, 6, 241)
    spectrum = write_table(tmp_path / "s.txt", ["frequency", "inoise_spectrum"], [frequency, frequency * 0 + 1])
    gain = write_table(tmp_path / "g.txt", ["frequency", "gain"], [frequency, frequency * 0 + 1])
    with pytest.raises(ValueError):
        windowed_noise(spectrum, gain)


# COMPARATOR
def test_trip_point_between_sweep_points():
    difference = np.arange(-1e-3, 1e-3, 10e-6)
    out = np.where(difference > 0.2035e-3, VDD, 0.0)
    assert trip_point(difference, out, VDD) == pytest.approx(0.2035e-3, abs=10e-6)


@pytest.mark.parametrize("out", [
    lambda d: np.where(d > 0, 0.0, VDD),
    lambda d: np.where(np.abs(d) < 0.5e-3, VDD, 0.0),
    lambda d: np.zeros_like(d),
])
def test_inverted_double_or_missing_trip_fails(out):
    difference = np.arange(-1e-3, 1e-3, 10e-6)
    with pytest.raises(ValueError):
        trip_point(difference, out(difference), VDD)


def ramp(rise, fall, trip=0.1e-3):
    time = np.arange(0, 54e-6, 1e-9)
    level = np.interp(time, [0, 2e-6, 26e-6, 30e-6, 54e-6], [-30e-3, -30e-3, 30e-3, 30e-3, -30e-3])
    up = 2e-6 + (trip + 30e-3) / 2.5e3
    down = 30e-6 + (30e-3 - trip) / 2.5e3
    out = np.where((time > up + rise) & (time < down + fall), VDD, 0.0)
    return time, level, out


@pytest.mark.parametrize("rise, fall", [(30e-9, 50e-9), (50e-9, 30e-9)])
def test_delays_each_way(rise, fall):
    time, level, out = ramp(rise, fall)
    assert ramp_delays(time, level, out, 0.1e-3, VDD) == pytest.approx((rise, fall), abs=2e-9)


def test_output_ahead_of_its_input_fails():
    time, level, out = ramp(-20e-9, 30e-9)
    with pytest.raises(ValueError):
        ramp_delays(time, level, out, 0.1e-3, VDD)


def test_crossings_in_order_with_direction():
    assert crossings(np.array([0.0, 1, 2, 3]), np.array([0.0, 2, 0, 2]), 1.0) == [(0.5, 1), (1.5, -1), (2.5, 1)]


# CONTROL AMPLIFIER AND HOLD PATH
def test_transconductance_at_the_amplifier_offset():
    voltage = np.arange(0.62, 0.68, 1e-3)
    current = 0.73e-3 * (voltage - 0.6523) + 2e-3 * (voltage - 0.6523) ** 3
    assert transconductance(voltage, current) == pytest.approx(0.73e-3, rel=1e-3)


@pytest.mark.parametrize("current", [lambda v: -1e-3 * (v - 0.65), lambda v: 1e-6 + 0 * v])
def test_falling_or_missing_zero_fails(current):
    voltage = np.arange(0.62, 0.68, 1e-3)
    with pytest.raises(ValueError):
        transconductance(voltage, current(voltage))


@pytest.mark.parametrize("source, sink", [(254e-6, 266e-6), (266e-6, 254e-6)])
def test_output_limits_each_way(source, sink):
    voltage = np.linspace(-0.3, 0.3, 25)
    current = np.clip(5e-3 * voltage, -sink, source)
    assert output_limits(current) == pytest.approx((source, sink))


def test_one_sided_limits_fail():
    with pytest.raises(ValueError):
        output_limits(np.linspace(1e-6, 2e-4, 10))


def test_stray_from_the_follow_ratio():
    assert stray_fraction(1 / 1.1) == pytest.approx(0.1)
    assert stray_fraction(0.98884) == pytest.approx(0.011286, rel=1e-3)
    for ratio in (1.2, 0.3, math.nan):
        with pytest.raises(ValueError):
            stray_fraction(ratio)


# FIGURES
def test_dynamic_range_of_one_lsb():
    codes = np.tile([255, 257], 48)
    assert dynamic_range_db(codes) == pytest.approx(20 * math.log10(1024), abs=1e-9)
    assert dynamic_range_db(np.tile([254, 258], 48)) == pytest.approx(20 * math.log10(512), abs=1e-9)


@pytest.mark.parametrize("codes", [np.full(96, 256), np.array([255, 257, 256])])
def test_unresolved_spread_fails(codes):
    with pytest.raises(ValueError):
        dynamic_range_db(codes)


def test_integration_centres_of_the_cycle():
    centres = integration_centres(COUNTS)
    assert centres[0] == pytest.approx(1.2031250e-3)
    assert np.diff(centres) == pytest.approx(np.full(23, 412.5e-6))


def test_t0_spread_of_alternating_pulses():
    centres = integration_centres(COUNTS)
    taus = [2.4e-3, 2.6e-3, 2.5e-3, 2.45e-3]
    records = {}
    for pulse, tau in enumerate(taus):
        sign = 1 if pulse % 2 == 0 else -1
        records[pulse] = sign * np.round(400e-9 * np.exp(-centres / tau) * 1024 / 0.5e-6 * 64) / 64
    spread, found = t0_spread(records, centres)
    assert found == pytest.approx(taus, rel=2e-3)
    assert spread == pytest.approx(np.std(taus, ddof=1) / np.mean(taus) * 100, rel=2e-2)


def test_short_or_empty_pulse_fails():
    centres = integration_centres(COUNTS)
    with pytest.raises(ValueError):
        t0_spread({0: np.ones(23), 1: np.ones(24)}, centres)
    with pytest.raises(ValueError):
        t0_spread({0: np.zeros(24), 1: np.ones(24)}, centres)


def test_offset_figures_are_magnitudes_of_both_ranges():
    text = ("pretrim_narrow_na = 15.5\npretrim_wide_na = -38.8\ntrim = 15\nwide_offset_quarters = 48\n"
            "residual_narrow_na = -0.1068\nresidual_wide_na = 0.3052\n")
    figures = offset_figures(text)
    assert [value for name, value in figures if name == "residual_na"] == [0.1068, 0.3052]
    assert [value for name, value in figures if name == "pretrim_na"] == [15.5, 38.8]
    with pytest.raises(ValueError):
        offset_figures(text.replace("residual_wide_na", "residual_wider"))


def test_dynrange_needs_96_codes():
    codes = "".join(f"code {256 + (k % 3) - 1}\n" for k in range(96))
    assert dict(dynrange_figures(codes))["dr_db"] == pytest.approx(20 * math.log10(1024 / math.sqrt(2 / 3)))
    with pytest.raises(ValueError):
        dynrange_figures(codes + "code 256\n")


def test_records_need_ten_pulses_of_24():
    centres = integration_centres(COUNTS)
    lines = [f"pulse {pulse} sample {sample} code {int(800 * math.exp(-centres[sample] / 2.5e-3))}"
             for pulse in range(10) for sample in range(24)]
    figures = dict(records_figures("trim = 15\n" + "\n".join(lines) + "\n", COUNTS))
    assert figures["t0_mean_ms"] == pytest.approx(2.5, rel=1e-2)
    with pytest.raises(ValueError):
        records_figures("\n".join(lines[:-1]) + "\n", COUNTS)


@pytest.mark.parametrize("against, error", [(34, 2), (30, 2), (32, 0)])
def test_model_error_either_side(against, error):
    assert dict(convert_figures("model_code = 32\n", against)) == {"model_code": 32, "model_error": error}


def test_deck_from_template():
    text = deck_text("Title line\n.include spice/lanca_adc.spice\nr1 a 0 1k\n", "/h/header.spice", "/h/cells.spice")
    lines = text.split("\n")
    assert lines[:3] == ["Title line", '.include "/h/header.spice"', '.include "/h/cells.spice"']
    assert lines[3] == f'.include "{ROOT / "spice" / "lanca_adc.spice"}"'
    with pytest.raises(ValueError):
        deck_text("* no title\nr1 a 0 1k\n", "h", "n")


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert main(["offset"]) == 1


# THE MODEL ITSELF
@pytest.mark.parametrize("offset, code", [(7.8125e-9, 33), (-2 * 7.8125e-9, 30)])
def test_model_short_conversion(tmp_path, offset, code):
    # 0.25 uA reads 32 of a 64-count conversion, and each 7.8 nA behind the mirror one more.
    text = run_model(tmp_path, "convert", {"seed": 1, "offset_narrow": offset})
    assert dict(convert_figures(text)) == {"model_code": code}


def test_model_offset_before_trim(tmp_path):
    # 5 nA behind the mirror on the 0.5 uA range, 3 nA on the 2 uA range (12 nA at the input), and a
    # comparator that trips 2 mV high, which reads as -2 nA there and -8 nA at the input of the 4:1 range.
    parameters = {"seed": 1, "offset_narrow": 5e-9, "offset_wide": 3e-9, "comp_offset": 2e-3}
    values = dict(offset_figures(run_model(tmp_path, "offset", parameters)))
    assert values["pretrim_narrow_na"] == pytest.approx(3.0, abs=0.1)
    assert values["pretrim_wide_na"] == pytest.approx(4.0, abs=0.2)
    assert values["residual_narrow_na"] == pytest.approx(0.0, abs=0.5)
    assert abs(values["residual_wide_na"]) <= 1.0


def test_model_stops_at_an_unknown_parameter(tmp_path):
    with pytest.raises(RuntimeError):
        run_model(tmp_path, "convert", {"seed": 1, "bogus": 1.0})

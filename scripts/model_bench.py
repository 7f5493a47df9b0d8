#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from scripts import noise_window                                        # noqa: E402
from scripts.power_bench import cycle_counts, log_faults                # noqa: E402
from scripts.pulse_fit import decay_time_constant, spread_pct           # noqa: E402

FULL_SCALE = 0.5e-6                     # Iref at the converter, A
CODES = 1024                            # counts of a full conversion
COUNT = 1 / 5.12e6                      # one count of the divided clock, s
LONG_WINDOW = 1024 * COUNT
SHORT_WINDOW = 64 * COUNT

DECKS = {
    "chain": "benches/model/chain.spice",
    "comparator": "benches/model/comparator.spice",
    "ctrlamp": "benches/model/ctrlamp.spice",
    "holdpath": "benches/model/holdpath.spice",
    "noise": "benches/noise.spice",
}

# Block runs of each bench, and what stays at the model's nominal value. The bench electrode (Rs,
# CDL) and Chold are the specification's values and the schematic's, not block figures.
BENCHES = {
    "offset": {
        "decks": ("chain", "comparator"),
        "nominal": "The electrode is open, so the control loop, hold path and bypass keep nominal values "
                   "that this bench does not use. The decision noise is the .noise estimate of the conveyor, "
                   "trim, mirror and converter input with the electrode open.",
    },
    "dynrange": {
        "decks": ("chain", "comparator", "noise"),
        "nominal": "The conversions start from the settled hold state with a steady input, so the control "
                   "amplifier, hold path and bypass keep nominal values that do not move the codes. The noise "
                   "is the .noise estimate of the hold state.",
    },
    "records": {
        "decks": ("chain", "comparator", "ctrlamp", "holdpath", "noise"),
        "nominal": "The bypass impedance (200 ohm) and Chold (50 pF) keep nominal values. The noise is the "
                   ".noise estimate of the hold state, and in the start-up calibration that of the conveyor, "
                   "trim, mirror and converter input with the electrode open.",
    },
    "convert": {
        "decks": ("chain", "comparator"),
        "nominal": "The conversion starts from the settled hold state with a steady input, so the control "
                   "amplifier, hold path and bypass keep nominal values that do not move the code. The model "
                   "converts without its noise draw, because the transistor circuit is silent in transient.",
    },
}


# TABLES AND LOGS

def read_columns(path, names):
    """wrdata table on one scale with vector names; returns the scale and the named columns."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable table ({error})") from error
    if header[1:] != list(names):
        raise ValueError(f"{path}: columns {header} are not a scale and {list(names)}")
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: expected rows of {len(names) + 1} numbers")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: the table holds a value that is not a number")
    return data[:, 0], [data[:, k + 1] for k in range(len(names))]


def read_values(text, names):
    """Values printed once each as 'name = number' in a log."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise ValueError(f"the log prints {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ValueError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{name} is not a finite number")
    return values


def last_solver(text):
    found = re.findall(r"Using (\S+)[^\n]*as Direct Linear Solver", text)
    if not found:
        raise ValueError("the log names no linear solver")
    return found[-1]


# MEASUREMENTS

def line_fit(x, y):
    """Slope and intercept of the least-squares line."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise ValueError("a line needs three or more points of x and y")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.ptp(x) == 0:
        raise ValueError("the points are not finite or do not spread in x")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def range_transfer(current, out, trim):
    """Gain and the offset behind the mirror, without the trim array's current at code 32.

    out is the current drawn from the summing node and trim the current into WE, both against the
    bench current into WE. The model adds the trim array's current ahead of the gain itself.
    """
    gain, intercept = line_fit(current, out)
    if gain <= 0:
        raise ValueError(f"the transfer has a gain of {gain:.4g}, not a positive one")
    if current[0] > 0 or current[-1] < 0:
        raise ValueError("the sweep does not pass through zero input")
    return gain, intercept - gain * float(np.interp(0.0, current, trim))


def trim_weights(code0, bits):
    """Fixed centring current and the weight of each bit, from the array's current at code 0 and with
    each bit alone."""
    if len(bits) != 6:
        raise ValueError("the trim array has six bits")
    return -code0, [bit - code0 for bit in bits]


def input_pole(frequency, impedance, gain):
    """Input impedance at the lowest frequency and the time constant of the first -3 dB point of the
    current transfer."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency[0] > 100:
        raise ValueError(f"the sweep starts at {frequency[0]:g} Hz, above 100 Hz")
    low = gain[0]
    if low <= 0:
        raise ValueError("the current transfer is zero at low frequency")
    below = np.nonzero(gain < low / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the current transfer has no -3 dB point in the sweep")
    k = below[0]
    level = math.log(low / math.sqrt(2))
    fraction = (level - math.log(gain[k - 1])) / (math.log(gain[k]) - math.log(gain[k - 1]))
    corner = math.exp(math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    return float(impedance[0]), 1 / (2 * math.pi * corner)


def crossings(x, y, level):
    """Interpolated x of every crossing of level, with +1 for a rising and -1 for a falling one."""
    above = np.asarray(y) > level
    found = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        x_at = x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
        found.append((float(x_at), 1 if above[k + 1] else -1))
    return found


def trip_point(difference, out, vdd):
    """Input difference at which the comparator output crosses half the supply, rising."""
    found = crossings(difference, out, vdd / 2)
    if len(found) != 1 or found[0][1] != 1:
        raise ValueError(f"the comparator output crosses half the supply {len(found)} times on the sweep, "
                         "not once rising")
    return found[0][0]


def ramp_delays(time, difference, out, trip, vdd):
    """Delay of the output after the input passes the trip point, rising and falling."""
    inputs = crossings(time, difference, trip)
    outputs = crossings(time, out, vdd / 2)
    if [direction for _, direction in inputs] != [1, -1] or [direction for _, direction in outputs] != [1, -1]:
        raise ValueError("the ramp does not cross the trip point up and then down, each once, at input and output")
    rise = outputs[0][0] - inputs[0][0]
    fall = outputs[1][0] - inputs[1][0]
    if rise < 0 or fall < 0:
        raise ValueError(f"the output moves {min(rise, fall) * 1e9:.3g} ns before the input passes its trip point")
    return rise, fall


def transconductance(voltage, current, span=2.5e-3):
    """Slope of the output current near its zero, from the points within span of it."""
    found = crossings(voltage, current, 0.0)
    if len(found) != 1 or found[0][1] != 1:
        raise ValueError("the output current does not pass through zero once, rising")
    near = np.abs(np.asarray(voltage) - found[0][0]) <= span
    slope, _ = line_fit(np.asarray(voltage)[near], np.asarray(current)[near])
    return slope


def output_limits(current):
    """Largest sourced and sunk output currents of a wide sweep."""
    source, sink = float(np.max(current)), float(-np.min(current))
    if source <= 0 or sink <= 0:
        raise ValueError("the sweep does not reach both a sourced and a sunk current")
    return source, sink


def stray_fraction(ratio):
    """Stray on vhold over Chold, from the share of a move of WE that the held node follows."""
    if not 0.5 < ratio <= 1.0001:
        raise ValueError(f"the held node follows WE by {ratio:.4g}, outside 0.5 to 1")
    return 1 / ratio - 1


def windowed_noise(spectrum_path, gain_path):
    """Input noise through the long and the short window, A rms."""
    names, data = noise_window.read_table(spectrum_path, "spectrum")
    if noise_window.TOTAL not in names:
        raise ValueError(f"{spectrum_path}: no {noise_window.TOTAL} column")
    power = data[:, names.index(noise_window.TOTAL)] ** 2
    gain = noise_window.low_frequency_gain(gain_path, noise_window.LOW)
    return (noise_window.windowed_rms(data[:, 0], power, LONG_WINDOW) / gain,
            noise_window.windowed_rms(data[:, 0], power, SHORT_WINDOW) / gain)


def dynamic_range_db(codes):
    """Full scale over the rms spread of the codes in amperes, in dB."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise ValueError("a spread needs eight or more codes")
    spread = np.std(codes) * FULL_SCALE / CODES
    if spread == 0:
        raise ValueError("every code is the same, so the spread is not resolved")
    return 20 * math.log10(FULL_SCALE / spread)


def integration_centres(counts, conversions=24):
    """Time of each conversion's integration centre after the step, s."""
    return np.array([(counts["T_CONVERT"] + n * counts["FRAME"] + counts["RESET_LEN"] + CODES / 2) * COUNT
                     for n in range(conversions)])


def t0_spread(records, centres):
    """Spread of the decay time constant fitted to each pulse, in percent, and the time constants.

    records maps each pulse to its codes. A pulse after a falling step reads negative, so each is
    taken with the sign of its first code.
    """
    taus = []
    for pulse in sorted(records):
        codes = np.asarray(records[pulse], dtype=float)
        if codes.size != centres.size:
            raise ValueError(f"pulse {pulse} has {codes.size} codes, not {centres.size}")
        if codes[0] == 0:
            raise ValueError(f"pulse {pulse} starts at code 0")
        current = codes * np.sign(codes[0]) * FULL_SCALE / CODES
        taus.append(decay_time_constant(centres, current))
    return spread_pct(taus), taus


# BLOCK RUNS

def deck_text(template, header, netlist):
    """A deck from a template: its title, the corner's header and netlist, and its body, with the
    project's own includes made absolute."""
    lines = template.split("\n")
    if not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise ValueError("the template does not start with a title line")
    body = [re.sub(r"(?i)^\.include\s+((?:spice|benches)/\S+)\s*$", lambda match: f'.include "{ROOT / match[1]}"',
                   line) for line in lines[1:]]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body])


def run_deck(folder, name):
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    faults = log_faults(text)
    if done.returncode != 0 or faults:
        raise RuntimeError(f"{name}: ngspice " + (f"ended with {done.returncode}" if done.returncode else "reported")
                           + (f": {faults[0]}" if faults else "") + f"; see {log}")
    return text


def chain_parameters(folder, text):
    if last_solver(text) != "SPARSE":
        raise ValueError("chain: the noise analysis did not run on the sparse solver")
    values = read_values(text, ["trim_code0", *(f"trim_bit{k}" for k in range(6)), "ref_pos", "ref_neg",
                                "int_offset"])
    current, (out, trim) = read_columns(folder / "chain_narrow.txt", ("out", "trim"))
    gain_narrow, offset_narrow = range_transfer(current, out, trim)
    current, (out, trim) = read_columns(folder / "chain_wide.txt", ("out", "trim"))
    gain_wide, offset_wide = range_transfer(current, out, trim)
    fixed, weights = trim_weights(values["trim_code0"], [values[f"trim_bit{k}"] for k in range(6)])
    if values["ref_pos"] <= 0 or values["ref_neg"] >= 0:
        raise ValueError("chain: the reference currents do not source into and sink from the summing node")
    frequency, (impedance, gain) = read_columns(folder / "chain_ac.txt", ("zin", "gain"))
    zin, tau_in = input_pole(frequency, impedance, gain)
    noise_open, _ = windowed_noise(folder / "chain_noise.txt", folder / "chain_gain.txt")
    parameters = {"gain_narrow": gain_narrow, "gain_wide": gain_wide, "offset_in": 0.0,
                  "offset_narrow": offset_narrow, "offset_wide": offset_wide, "trim_fixed": fixed,
                  "iref_pos": values["ref_pos"], "iref_neg": -values["ref_neg"], "int_offset": values["int_offset"],
                  "zin": zin, "tau_in": tau_in, "noise_open": noise_open}
    parameters |= {f"trim_weight{k}": weight for k, weight in enumerate(weights)}
    return parameters


def comparator_parameters(folder, vdd):
    _, (difference, out) = read_columns(folder / "comparator_dc.txt", ("trip", "comp_out"))
    trip = trip_point(difference, out, vdd)
    time, (difference, out) = read_columns(folder / "comparator_ramp.txt", ("trip", "comp_out"))
    rise, fall = ramp_delays(time, difference, out, trip, vdd)
    return {"comp_offset": trip, "comp_rise_ns": rise * 1e9, "comp_fall_ns": fall * 1e9}


def ctrlamp_parameters(folder):
    parameters = {}
    for bias in ("step", "hold", "idle"):
        voltage, (current,) = read_columns(folder / f"ctrlamp_{bias}.txt", ("out",))
        parameters[f"gm_{bias}"] = transconductance(voltage, current)
    _, (current,) = read_columns(folder / "ctrlamp_limit.txt", ("out",))
    parameters["i_amp_source"], parameters["i_amp_sink"] = output_limits(current)
    return parameters


def holdpath_parameters(text):
    values = read_values(text, ["pedestal", "ratio"])
    return {"pedestal_v": values["pedestal"], "stray_frac": stray_fraction(values["ratio"])}


def noise_parameters(folder):
    noise_window.check_sparse_solver(folder / "noise.log")
    noise_long, noise_short = windowed_noise(folder / "noise_spectrum.txt", folder / "noise_gain.txt")
    return {"noise_long": noise_long, "noise_short": noise_short}


def block_parameters(bench, folder, header, netlist, vdd, jobs=2):
    """Run the bench's block decks, at most jobs at once, and read the model's parameters from them."""
    names = BENCHES[bench]["decks"]
    for name in names:
        template = (ROOT / DECKS[name]).read_text()
        (folder / f"{name}.spice").write_text(deck_text(template, header, netlist))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        logs = dict(zip(names, pool.map(lambda name: run_deck(folder, name), names)))
    parameters = {}
    if "chain" in logs:
        parameters |= chain_parameters(folder, logs["chain"])
    if "comparator" in logs:
        parameters |= comparator_parameters(folder, vdd)
    if "ctrlamp" in logs:
        parameters |= ctrlamp_parameters(folder)
    if "holdpath" in logs:
        parameters |= holdpath_parameters(logs["holdpath"])
    if "noise" in logs:
        parameters |= noise_parameters(folder)
    if bench == "convert":
        parameters |= {"noise_long": 0.0, "noise_short": 0.0, "noise_open": 0.0}
    return parameters


# MODEL

def run_model(folder, bench, parameters):
    """Build the model with the controller RTL, run one of its benches, and return what it printed."""
    lines = [f"{name} {value:.10g}" for name, value in parameters.items()]
    (folder / "model_params.txt").write_text("\n".join(lines) + "\n")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb_model.vvp"),
                            str(ROOT / "model" / "tb_model.sv"), str(ROOT / "model" / "lanca_model.sv"),
                            str(ROOT / "rtl" / "lanca_ctrl.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed: {build.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(folder / "tb_model.vvp"), f"+params={folder / 'model_params.txt'}",
                           f"+bench={bench}"], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)\b", done.stdout + done.stderr):
        raise RuntimeError(f"the model's {bench} bench failed; see {folder / 'model.log'}")
    return done.stdout


def offset_figures(text):
    names = ["pretrim_narrow_na", "pretrim_wide_na", "residual_narrow_na", "residual_wide_na", "trim",
             "wide_offset_quarters"]
    values = read_values(text, names)
    figures = [(name, values[name]) for name in names]
    figures += [("pretrim_na", abs(values["pretrim_narrow_na"])), ("pretrim_na", abs(values["pretrim_wide_na"])),
                ("residual_na", abs(values["residual_narrow_na"])), ("residual_na", abs(values["residual_wide_na"]))]
    return figures


def dynrange_figures(text):
    codes = [int(code) for code in re.findall(r"(?m)^code (-?\d+)\s*$", text)]
    if len(codes) != 96:
        raise ValueError(f"the model printed {len(codes)} codes, not 96")
    return [("code_mean", float(np.mean(codes))), ("code_rms", float(np.std(codes))),
            ("dr_db", dynamic_range_db(codes))]


def records_figures(text, counts):
    records = {}
    for pulse, sample, code in re.findall(r"(?m)^pulse (\d+) sample (\d+) code (-?\d+)\s*$", text):
        records.setdefault(int(pulse), {})[int(sample)] = int(code)
    if sorted(records) != list(range(10)) or any(sorted(codes) != list(range(24)) for codes in records.values()):
        raise ValueError("the model did not print 24 codes for each of 10 pulses")
    spread, taus = t0_spread({pulse: [codes[k] for k in range(24)] for pulse, codes in records.items()},
                             integration_centres(counts))
    trim = int(read_values(text, ["trim"])["trim"])
    return [("trim", trim), ("t0_mean_ms", float(np.mean(taus)) * 1e3), ("t0_spread_pct", spread)]


def convert_figures(text, against=None):
    code = int(read_values(text, ["model_code"])["model_code"])
    figures = [("model_code", code)]
    if against is not None:
        figures.append(("model_error", abs(code - against)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--against", type=int, help="transistor code that the convert bench compares")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    parser.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED", ""))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if not (args.dir and args.header and args.netlist and args.vdd > 0 and math.isfinite(args.temp)):
        print("model_bench: needs a run folder, the signoff header and netlist, the supply and the temperature",
              file=sys.stderr)
        return 1
    if args.against is not None and args.bench != "convert":
        print("model_bench: only the convert bench compares with a transistor code", file=sys.stderr)
        return 1
    folder = Path(args.dir).resolve()
    began = clock.time()
    try:
        seed = int(args.seed) if args.seed else 0
        parameters = block_parameters(args.bench, folder, args.header, args.netlist, args.vdd, args.jobs)
        parameters |= {"temp_k": args.temp + 273.15, "seed": 1 + seed}
        text = run_model(folder, args.bench, parameters)
        if args.bench == "offset":
            figures = offset_figures(text)
        elif args.bench == "dynrange":
            figures = dynrange_figures(text)
        elif args.bench == "records":
            figures = records_figures(text, cycle_counts((ROOT / "rtl" / "lanca_ctrl.sv").read_text()))
        else:
            figures = convert_figures(text, args.against)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"model_bench: {args.bench} from block runs of {', '.join(BENCHES[args.bench]['decks'])}")
    print(f"model_bench: {BENCHES[args.bench]['nominal']}")
    for name in ("gain_narrow", "offset_narrow", "trim_fixed", "comp_offset", "comp_fall_ns", "gm_hold",
                 "stray_frac", "noise_open", "noise_long"):
        if name in parameters:
            print(f"model_bench: parameter {name} {parameters[name]:.5g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_bench: {clock.time() - began:.0f} s, {used.ru_utime + used.ru_stime:.0f} s of CPU")
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

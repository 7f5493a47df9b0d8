#!/usr/bin/env python3
"""Average power over the 100 ms cycle from per-phase transistor currents of the channel and its controller."""
import argparse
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
COUNT = 1 / 5.12e6                      # one count of the divided clock
PERIOD = COUNT / 2                      # bench clock
FIRST_EDGE = 10e-9                      # first rising clock edge of every deck
INTEGRATE = 1024                        # counts of a full conversion's integration
CYCLE_PARAMS = ("T_SINK_OFF", "T_HOLD_BIAS", "T_SAMPLE", "T_RELEASE", "T_CONVERT", "FRAME", "CONVERSIONS",
                "T_CYCLE", "IDLE_STEP", "RESET_LEN", "SIGN_WAIT", "DEINT_MAX")
SIMULATOR_FAULTS = re.compile(r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted|time reversal|"
                              r"transient op finished|singular matrix).*$")


# CYCLE TIMES

def cycle_counts(rtl_text):
    """The controller's cycle constants, in counts, as its RTL declares them."""
    counts = {}
    for name in CYCLE_PARAMS:
        match = re.search(rf"(?m)^\s*localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", rtl_text)
        if not match:
            raise ValueError(f"the RTL declares no integer {name}")
        counts[name] = int(match[1])
    idle = r"(?m)^\s*localparam\s+int\s+T_IDLE\s*=\s*T_CONVERT\s*\+\s*CONVERSIONS\s*\*\s*FRAME\s*;"
    if not re.search(idle, rtl_text):
        raise ValueError("T_IDLE is no longer T_CONVERT + CONVERSIONS * FRAME")
    counts["T_IDLE"] = counts["T_CONVERT"] + counts["CONVERSIONS"] * counts["FRAME"]
    return counts


def phase_counts(counts):
    """Length of each phase of one cycle in counts, the convert phase split into its parts."""
    frame_tail = counts["FRAME"] - counts["RESET_LEN"] - INTEGRATE - counts["SIGN_WAIT"]
    if frame_tail < counts["DEINT_MAX"]:
        raise ValueError("a full frame has no room for the longest deintegration")
    conversions = counts["CONVERSIONS"]
    phases = {
        "step": counts["T_SINK_OFF"],
        "sink_off": counts["T_HOLD_BIAS"] - counts["T_SINK_OFF"],
        "settle": counts["T_RELEASE"] - counts["T_HOLD_BIAS"],
        "hold": counts["T_CONVERT"] - counts["T_RELEASE"],
        "reset": conversions * counts["RESET_LEN"],
        "integrate": conversions * INTEGRATE,
        "wait": conversions * counts["SIGN_WAIT"],
        "tail": conversions * frame_tail,
        "idle": counts["T_CYCLE"] - counts["T_IDLE"],
    }
    if any(length <= 0 for length in phases.values()) or sum(phases.values()) != counts["T_CYCLE"]:
        raise ValueError("the phases do not tile the cycle")
    return phases


# WAVEFORM ARITHMETIC

def read_table(path, columns):
    """wrdata table of time and value pairs; returns time and the value columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable table ({error})") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise ValueError(f"{path}: expected {columns} time/value pairs")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: the table holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return time, data[:, 1::2]


def mean_over(time, values, start, stop):
    """Time average of a piecewise-linear waveform from start to stop."""
    if not start < stop:
        raise ValueError(f"empty window {start:.4g} to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s holds too few points")
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(points)) / (stop - start))


def crossings(time, values, level, rising=True, after=0.0):
    """Times at which a waveform crosses level in one direction, interpolated, from after on."""
    above = values > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    times = [time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]) for i in index]
    return [moment for moment in times if moment >= after]


def edge_window(edge, periods):
    """A window of whole clock periods that starts 20 ns before a rising edge, in the clock's low phase."""
    start = FIRST_EDGE + edge * PERIOD - 20e-9
    return start, start + periods * PERIOD


# POWER

def convert_sub_currents(time, supply, inten, reference, vdd, start):
    """Channel supply current in each part of a short conversion frame: the hold before integration, integration,
    the sign wait, deintegration and the rest of the frame."""
    threshold = vdd / 2
    integrate_on = crossings(time, inten, threshold, True, start)
    integrate_off = crossings(time, inten, threshold, False, start)
    reference_on = crossings(time, reference, threshold, True, start)
    reference_off = crossings(time, reference, threshold, False, start)
    if not (integrate_on and integrate_off and reference_on and reference_off):
        raise ValueError("the frame does not pass through integration and deintegration")
    marks = [start, integrate_on[0], integrate_off[0], reference_on[0], reference_off[0], time[-1]]
    if any(b <= a for a, b in zip(marks, marks[1:])):
        raise ValueError("the frame's controls come in the wrong order")
    names = ("reset", "integrate", "wait", "deint", "after")
    return {name: mean_over(time, supply, a, b) for name, a, b in zip(names, marks, marks[1:])}


def cycle_average(phases, channel, controller, tick_clocks):
    """Average supply current over the cycle, each phase's current, and the controller's share.

    channel holds the channel's current in step, sink_off, settle, reset, integrate, wait, deint, after and idle.
    controller holds the controller's current counting, converting and in idle with its clock gated. The gated
    domain ticks once in tick_clocks clocks, and a tick is charged as one clock of counting.
    """
    controller_idle = controller["gated"] + (controller["count"] - controller["gated"]) / tick_clocks
    tail = max(channel["deint"], channel["after"])
    channel_phase = {
        "step": channel["step"], "sink_off": channel["sink_off"], "settle": channel["settle"],
        "hold": channel["reset"], "reset": channel["reset"], "integrate": channel["integrate"],
        "wait": channel["wait"], "tail": tail, "idle": channel["idle"],
    }
    controller_phase = {name: controller["count"] for name in ("step", "sink_off", "settle", "hold")}
    controller_phase |= {name: controller["convert"] for name in ("reset", "integrate", "wait", "tail")}
    controller_phase["idle"] = controller_idle
    total = sum(phases.values())
    if set(phases) != set(channel_phase):
        raise ValueError("the phases and the measured currents do not match")

    def weighted(names, currents):
        length = sum(phases[name] for name in names)
        return sum(phases[name] * currents[name] for name in names) / length

    groups = {"step": ["step"], "sink_off": ["sink_off"], "settle": ["settle"],
              "convert": ["hold", "reset", "integrate", "wait", "tail"], "idle": ["idle"]}
    both = {name: channel_phase[name] + controller_phase[name] for name in phases}
    per_phase = {group: weighted(names, both) for group, names in groups.items()}
    average = sum(phases[name] * both[name] for name in phases) / total
    controller_average = sum(phases[name] * controller_phase[name] for name in phases) / total
    return average, per_phase, controller_average, controller_idle


# DECKS

CHANNEL = """
vsup vdd 0 {vdd}
xchan vdd 0 re we v1 v2 iref clkpad clk comp_out
+ c_sel c_track c_byp c_keep c_amp_step c_amp_hold c_conv_step c_rng c_inten c_rst_int
+ c_ref_pos c_ref_neg c_adc_en c_bias_en c_t5 c_t4 c_t3 c_t2 c_t1 c_t0 lanca_channel

* BENCH ELECTRODE
rs    re x  100
cdl   x  we 100n
ired  x  we dc 0.25u
cpre  re 0  2p
cpwe  we 0  2p

* SETPOINTS AND REFERENCE CURRENT
vv1 v1src 0 0.65
rv1 v1src v1 1k
vv2 v2src 0 0.85
rv2 v2src v2 1k
iiref 0 iref 0.5u
riref iref 0 10g
"""

CLOCK = f"""
* BENCH CLOCK
vclk clksrc 0 pulse(0 {{vdd}} {FIRST_EDGE:g} 2n 2n 46.828125n {PERIOD:.9g})
rclk clksrc clkpad 50
"""

STATIC_CONTROLS = ("sel", "track", "byp", "keep", "amp_step", "amp_hold", "conv_step", "rng", "inten", "rst_int",
                   "ref_pos", "ref_neg", "adc_en", "bias_en", "t5", "t4", "t3", "t2", "t1", "t0")
STATIC_PHASES = {
    "sink_off": {"sel", "track", "byp", "keep", "amp_step", "rst_int", "adc_en", "bias_en", "t5"},
    "settle": {"sel", "track", "byp", "keep", "amp_hold", "rst_int", "adc_en", "bias_en", "t5"},
}
ENTRIES = {"step": (1, 1), "convert": (0, 1), "idle": (1, 0)}
CHANNEL_STOP = {"step": 6.5e-6, "sink_off": 3.2e-6, "settle": 3.2e-6, "convert": 28e-6, "idle": 4e-6}
# Windows as first rising edge and length in clock periods. The step window lies inside the 200 mV step that the
# strap starts, so it holds the double layer's charging current.
CHANNEL_WINDOWS = {"step": (24, 40), "sink_off": (8, 16), "settle": (8, 16), "idle": (8, 24), "convert": (8, 0)}
RESET_RELEASE = 300e-9


def header(title, header_path, netlist_path):
    return "\n".join([f"LANCA power, {title}", f'.include "{header_path}"', f'.include "{netlist_path}"',
                      f'.include "{ROOT}/spice/lanca_channel.spice"', f'.include "{ROOT}/spice/lanca_adc.spice"',
                      "* KLU gives the same currents as the default solver here, in less time.", ".options klu"])


def static_deck(phase, header_path, netlist_path):
    high = STATIC_PHASES[phase]
    title = f"{phase.replace('_', ' ')} with bench-driven controls"
    lines = [header(title, header_path, netlist_path), CHANNEL, CLOCK, "* CONTROLS"]
    for name in STATIC_CONTROLS:
        lines.append(f"vs_{name} s_{name} 0 {'{vdd}' if name in high else 0}")
        lines.append(f"rs_{name} s_{name} c_{name} 1k")
    lines += [f".tran 5n {CHANNEL_STOP[phase]:g}", ".control", "save i(vsup)", "run",
              f"wrdata {phase}.txt i(vsup)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def entry_deck(phase, header_path, netlist_path, digital_text):
    entry1, entry0 = ENTRIES[phase]
    lines = [header(f"{phase} entered through the controller's strap", header_path, netlist_path),
             f".param entry1={entry1} entry0={entry0} run=0 cal=0 short_conv=1 range=0",
             f".param trst={RESET_RELEASE:g}", digital_text, CHANNEL]
    saved = "i(vsup)"
    # The hold capacitor floats in the convert preset, so its value is given. The step and idle presets track V1,
    # but their operating point converges only with the same help.
    lines.append(".ic v(xchan.vhold)=0.65")
    if phase == "convert":
        saved += " v(c_inten) v(c_ref_pos) v(c_ref_neg)"
    lines += [f".tran 5n {CHANNEL_STOP[phase]:g}", ".control", f"save {saved}", "run",
              f"wrdata {phase}.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


CONTROLLER_OUTPUTS = ("sel", "track", "byp", "keep", "amp_step", "amp_hold", "conv_step", "rng", "inten", "rst_int",
                      "ref_pos", "ref_neg", "adc_en", "bias_en", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
CONTROLLER_STATES = {"count": (1, 1), "convert": (0, 1), "gated": (1, 0)}
EXPECTED = {
    "count": {"sel": 1, "track": 1, "byp": 1, "amp_step": 1, "amp_hold": 0, "conv_step": 1, "adc_en": 1},
    "convert": {"track": 0, "byp": 0, "amp_step": 0, "amp_hold": 1, "adc_en": 1, "rst_int": 1, "inten": 0},
    "gated": {"track": 1, "byp": 1, "amp_step": 0, "amp_hold": 0, "adc_en": 0, "inten": 0},
}
CHECKED = sorted({name for levels in EXPECTED.values() for name in levels})
CONTROLLER_RELEASE = 80e-9
CONTROLLER_WINDOW = (2, 2)              # first rising edge and length of the window, in clock periods


def controller_deck(header_path, netlist_path, cells_path, ports, vdd):
    straps = {"entry1": 1, "entry0": 1, "run": 0, "cal": 0, "short_conv": 1, "range": 0, "comp": 0}
    lines = ["LANCA power, controller synthesised to kit cells", f'.include "{header_path}"',
             f'.include "{netlist_path}"', f'.include "{cells_path}"',
             "* KLU takes a tenth of the time of the default solver on this netlist of about 9000 devices. With",
             "* the default trtol of 7, steps of half a nanosecond across a clock edge let registers flip before",
             "* their clock rises, so trtol is 1, as ngspice sets it by itself in the co-simulated decks.",
             ".options klu trtol=1", "",
             "* SUPPLIES", "vctl vdd_ctrl 0 {vdd}", "vload vdd_load 0 {vdd}", "",
             "* CLOCK PAD",
             "* The pad buffer is fed from the controller's supply, so the clock net's charge is counted.",
             f"vclk clksrc 0 pulse(0 {{vdd}} {FIRST_EDGE:g} 2n 2n 46.828125n {PERIOD:.9g})", "rclk clksrc clkpad 50",
             "xbclk clkpad 0 0 vdd_ctrl vdd_ctrl clk sky130_fd_sc_hd__buf_2", "",
             "* STRAPS",
             f"vrst_n s_rst_n 0 pwl(0 0 {CONTROLLER_RELEASE:g} 0 {CONTROLLER_RELEASE + 2e-9:g} {{vdd}})"]
    lines += [f"v{name} s_{name} 0 {'{vdd}' if level else 0}" for name, level in straps.items()]
    lines += [f"r{name} s_{name} {name} 1k" for name in ["rst_n", *straps]]
    lines += ["", "* CONTROLLER", f"xctrl vdd_ctrl 0 {' '.join(ports)} lanca_ctrl_cells", "",
              "* LOADS", "* The channel's control buffers, on a supply of their own."]
    lines += [f"xl_{name} {name} 0 0 vdd_load vdd_load l_{name} sky130_fd_sc_hd__buf_2" for name in CONTROLLER_OUTPUTS]

    # one operating point and transient for each state, through the entry strap
    stop = edge_window(*CONTROLLER_WINDOW)[1] + 5e-9
    saved = "i(vctl) " + " ".join(f"v({name})" for name in CHECKED)
    lines += ["", ".control", f"save {saved}"]
    for state, (entry1, entry0) in CONTROLLER_STATES.items():
        lines += [f"alter ventry1 dc = {entry1 * vdd:g}", f"alter ventry0 dc = {entry0 * vdd:g}",
                  f"tran 5n {stop:.6g}", f"wrdata ctrl_{state}.txt {saved}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def log_faults(text):
    """Lines of an ngspice log that void its run."""
    return [match[0].strip() for match in SIMULATOR_FAULTS.finditer(text)]


def run_deck(folder, name):
    """Run one deck in folder; a failed run or a fault in its log raises."""
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    faults = log_faults(text)
    if done.returncode != 0 or faults:
        raise RuntimeError(f"{name}: ngspice " + (f"ended with {done.returncode}" if done.returncode else "reported")
                           + (f": {faults[0]}" if faults else "") + f"; see {log}")
    rows = re.search(r"No\. of Data Rows\s*:\s*(\d+)", text)
    return name, rows[1] if rows else "?"


def build(folder, netlist_path):
    """Compile the co-simulated controller and synthesise the one simulated at transistor level."""
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    liberty = kit / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not liberty.is_file():
        raise RuntimeError(f"no typical Liberty of the kit's cells at {liberty}")
    steps = [
        (["iverilog", "-g2012", "-s", "lanca_ctrl_cosim", "-o", str(folder / "lanca_ctrl_cosim.vvp"),
          str(ROOT / "rtl" / "lanca_ctrl_cosim.sv"), str(ROOT / "rtl" / "lanca_ctrl.sv")], {}),
        (["yosys", "-q", "-l", str(folder / "synth.log"), "-c", str(ROOT / "scripts" / "synth_ctrl.tcl")],
         {"LIBERTY": str(liberty), "OUT": str(folder), "TMPDIR": "/tmp"}),
        ([sys.executable, str(ROOT / "scripts" / "ctrl_spice.py"), str(folder / "lanca_ctrl.json"), "--kit",
          str(kit / "spice" / "sky130_fd_sc_hd.spice"), "--liberty", str(liberty), "--defined", str(netlist_path),
          "-o", str(folder / "lanca_ctrl_cells.spice")], {}),
    ]
    for command, extra in steps:
        with open(folder / "build.log", "a") as out:
            done = subprocess.run(command, cwd=ROOT, env=os.environ | extra, stdout=out, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise RuntimeError(f"{Path(command[0]).name} failed; see {folder / 'build.log'}")
    cells = (folder / "lanca_ctrl_cells.spice").read_text()
    ports = re.search(r"(?m)^\.subckt lanca_ctrl_cells vdd vss (.*)$", cells)
    if not ports:
        raise RuntimeError("the controller's netlist has no .subckt lanca_ctrl_cells")
    return ports[1].split()


def spice_number(word):
    """A SPICE number with its scale suffix (10n, 97.65625n, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", word.lower())
    if not match:
        raise ValueError(f"{word!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}.get(match[2], 1.0)
    return float(match[1]) * scale


def digital_include():
    """The benches' clock and co-simulated controller as one text, with the controller taken from the run folder.

    ngspice lowers the case of sim_args, so the compiled file is named by a short relative path."""
    text = (ROOT / "benches" / "lanca_digital.inc").read_text()
    for _ in range(4):
        text = re.sub(r"(?im)^\.include\s+(benches/\S+)\s*$", lambda match: (ROOT / match[1]).read_text(), text)
    if re.search(r"(?im)^\.include", text):
        raise RuntimeError("benches/lanca_digital.inc includes more than its own benches' files")
    pattern = r'sim_args=\["\$ROOT/build/ctrl/lanca_ctrl_cosim\.vvp"\]'
    if len(re.findall(pattern, text)) != 1:
        raise RuntimeError("the benches' controller include no longer names build/ctrl/lanca_ctrl_cosim.vvp once")
    clock_line = re.search(r"(?im)^vclk\s+\S+\s+0\s+pulse\(\s*0\s+\{vdd\}\s+(\S+)(?:\s+\S+){3}\s+([^\s)]+)\s*\)", text)
    if not clock_line or abs(spice_number(clock_line[1]) - FIRST_EDGE) > 1e-12 \
            or abs(spice_number(clock_line[2]) - PERIOD) > 1e-12:
        raise RuntimeError("the benches' clock no longer starts at 10 ns with a 10.24 MHz period")
    return re.sub(pattern, 'sim_args=["./lanca_ctrl_cosim.vvp"]', text)


def measure(folder, vdd):
    """Each phase's channel current and each state's controller current, in A, from the runs' tables."""
    channel, controller = {}, {}
    for phase in ("step", "sink_off", "settle", "idle"):
        time, values = read_table(folder / f"{phase}.txt", 1)
        channel[phase] = -mean_over(time, values[:, 0], *edge_window(*CHANNEL_WINDOWS[phase]))
    time, values = read_table(folder / "convert.txt", 4)
    reference = np.maximum(values[:, 2], values[:, 3])
    start = edge_window(*CHANNEL_WINDOWS["convert"])[0]
    parts = convert_sub_currents(time, -values[:, 0], values[:, 1], reference, vdd, start)
    channel |= parts
    for state, expected in EXPECTED.items():
        time, values = read_table(folder / f"ctrl_{state}.txt", 1 + len(CHECKED))
        controller[state] = -mean_over(time, values[:, 0], *edge_window(*CONTROLLER_WINDOW))
        for name, level in expected.items():
            final = values[-1, 1 + CHECKED.index(name)]
            if abs(final - level * vdd) > 0.1 * vdd:
                raise ValueError(f"the controller's {name} is at {final:.3g} V in the {state} state, "
                                 f"not {level * vdd:g} V")
    return channel, controller


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if not (args.dir and args.header and args.netlist and args.vdd > 0):
        print("power_bench: needs a run folder, the signoff header and netlist, and the supply", file=sys.stderr)
        return 1
    folder = Path(args.dir).resolve()
    began = clock.time()
    try:
        counts = cycle_counts((ROOT / "rtl" / "lanca_ctrl.sv").read_text())
        phases = phase_counts(counts)
        ports = build(folder, args.netlist)
        digital = digital_include()
        cells = folder / "lanca_ctrl_cells.spice"
        decks = {"ctrl": controller_deck(args.header, args.netlist, cells, ports, args.vdd)}
        decks["convert"] = entry_deck("convert", args.header, args.netlist, digital)
        for phase in ("step", "idle"):
            decks[phase] = entry_deck(phase, args.header, args.netlist, digital)
        for phase in STATIC_PHASES:
            decks[phase] = static_deck(phase, args.header, args.netlist)
        for name, text in decks.items():
            (folder / f"{name}.spice").write_text(text)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for name, rows in pool.map(lambda name: run_deck(folder, name), decks):
                print(f"power_bench: {name} ran, {rows} time points", file=sys.stderr)
        channel, controller = measure(folder, args.vdd)
        average, per_phase, controller_average, controller_idle = cycle_average(
            phases, channel, controller, 2 * counts["IDLE_STEP"])
    except (OSError, ValueError, RuntimeError) as error:
        print(f"power_bench: {error}", file=sys.stderr)
        return 1

    for name, current in sorted(channel.items()):
        print(f"power_bench: channel {name} {current * 1e6:.2f} uA", file=sys.stderr)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"power_bench: {clock.time() - began:.0f} s, {used.ru_utime + used.ru_stime:.0f} s of CPU", file=sys.stderr)
    print(f"avg_uw = {average * args.vdd * 1e6:.4g}")
    for name, current in per_phase.items():
        print(f"i_{name}_ua = {current * 1e6:.4g}")
    print(f"ctrl_uw = {controller_average * args.vdd * 1e6:.4g}")
    print(f"ctrl_count_ua = {controller['count'] * 1e6:.4g}")
    print(f"ctrl_convert_ua = {controller['convert'] * 1e6:.4g}")
    print(f"ctrl_idle_ua = {controller_idle * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Whole-channel short conversion on transistors, then the model's code for the same conversion.

signoff writes its header only for command benches, so the convert bench runs its deck itself:
the deck of benches/convert.spice with its includes inlined, the corner's header and netlist, and
the co-simulated controller compiled into the run folder. It prints the transistor code with its
error, and then model_bench.py prints the model's code and its distance from the transistor code.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import model_bench
import power_bench
import read_code

ROOT = Path(__file__).resolve().parents[1]


def inline(text, digital):
    """The deck's body with the benches' includes inlined and the digital include taken from the run folder."""
    def replace(match):
        path = match[1]
        if path == "benches/lanca_digital.inc":
            return digital
        if path.startswith("benches/"):
            return inline((ROOT / path).read_text(), digital)
        return f'.include "{ROOT / path}"'
    return re.sub(r"(?im)^\.include\s+((?:spice|benches)/\S+)\s*$", replace, text)


def deck(template, header, netlist, digital):
    lines = template.split("\n")
    if not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise ValueError("the deck does not start with a title line")
    body = inline("\n".join(lines[1:]), digital)
    if re.search(r"(?im)^\.include\s+(?!\")", body):
        raise ValueError("the deck includes a file that is neither in spice/ nor in benches/")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', body])


def compile_controller(folder):
    command = ["iverilog", "-g2012", "-s", "lanca_ctrl_cosim", "-o", str(folder / "lanca_ctrl_cosim.vvp"),
               str(ROOT / "rtl" / "lanca_ctrl_cosim.sv"), str(ROOT / "rtl" / "lanca_ctrl.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", default="benches/convert.spice")
    parser.add_argument("--expect", type=int, default=32)
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("convert_bench: needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD", file=sys.stderr)
        return 1
    try:
        compile_controller(folder)
        text = deck((ROOT / args.deck).read_text(), header, netlist, power_bench.digital_include())
        (folder / "convert.spice").write_text(text)
        power_bench.run_deck(folder, "convert")
        code, when = read_code.first_code(*read_code.read_table(folder / "convert.txt"), vdd)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"convert_bench: {error}", file=sys.stderr)
        return 1
    log = (folder / "convert.log").read_text(errors="replace")
    dump = re.search(r"(?m)^dump_vcm_mv = (\S+)$", log)
    if dump:
        print(f"dump_vcm_mv = {dump[1]}")
    print(f"code = {code}")
    print(f"code_time_us = {when * 1e6:.4g}")
    print(f"code_error = {abs(code - args.expect)}")
    sys.stdout.flush()
    return model_bench.main(["convert", "--against", str(code)])


if __name__ == "__main__":
    sys.exit(main())

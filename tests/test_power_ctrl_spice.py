import json
import re

import pytest

from scripts.ctrl_spice import clock_pins, convert, main, wire_capacitance, wire_load

KIT = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""

LIBERTY = """
library (test) {
    capacitive_load_unit(1.0000000000, "pf");
    wire_load("Small") {
      capacitance : 1.42e-05;
      resistance : 0.0745;
      slope : 8.3631;
      fanout_length( 1, 23.2746);
      fanout_length( 2, 32.1136);
    }
    default_wire_load : "Small" ;
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") {
            capacitance : 0.0017;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            clock : "false";
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
        }
    }
}
"""


def inverter(a, y):
    return {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"},
            "connections": {"A": [a], "Y": [y]}}


def register(clk, d, q, reset):
    return {"type": "sky130_fd_sc_hd__dfrtp_1",
            "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
            "connections": {"CLK": [clk], "D": [d], "RESET_B": [reset], "Q": [q]}}


def design(cells, ports=None):
    ports = ports or {"clk": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
                      "entry": {"direction": "input", "bits": [5, 6]}, "q": {"direction": "output", "bits": [7]}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": {}}}}


def subckt(text):
    return re.search(r"(?m)^\.subckt top_cells (.*)$", text)[1].split()


def test_kit_port_order_supplies_and_buses():
    text, count = convert(design({"a": inverter(5, 7)}), KIT, LIBERTY, "top")
    assert count == 1
    assert subckt(text) == ["vdd", "vss", "clk", "rst_n", "entry1", "entry0", "q"]
    assert "xa entry0 vss vss vdd vdd q sky130_fd_sc_hd__inv_1" in text
    assert ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y" in text
    assert "dfrtp" not in text


def test_wire_load_known_values():
    capacitance, slope, lengths = wire_load(LIBERTY)
    assert capacitance == pytest.approx(1.42e-17)
    assert wire_capacitance(1, capacitance, slope, lengths) == pytest.approx(0.3305e-15, rel=1e-3)
    assert wire_capacitance(2, capacitance, slope, lengths) == pytest.approx(0.4560e-15, rel=1e-3)
    # beyond the table the length grows by the slope per sink
    assert wire_capacitance(5, capacitance, slope, lengths) == pytest.approx(0.8123e-15, rel=1e-3)
    assert wire_capacitance(0, capacitance, slope, lengths) == 0


def test_wire_loads_follow_fanout():
    cells = {"a": inverter(5, 8), "b": inverter(8, 7), "c": inverter(8, 9)}
    text, _ = convert(design(cells), KIT, LIBERTY, "top")
    assert "cwire_n8 n8 vss 0.456f" in text
    assert "cwire_entry0 entry0 vss 0.330f" in text
    assert "cwire_q q vss 0.330f" in text


def test_clock_pins_from_the_liberty():
    assert clock_pins(LIBERTY) == {"sky130_fd_sc_hd__dfrtp_1": {"CLK"}}


def test_wide_clock_net_gets_a_balanced_tree():
    cells = {f"r{index:02d}": register(2, 8, 100 + index, 3) for index in range(40)}
    text, count = convert(design(cells), KIT, LIBERTY, "top")
    buffers = re.findall(r"(?m)^x\S+ (\S+) vss vss vdd vdd (\S+) sky130_fd_sc_hd__clkbuf_4$", text)
    assert count == 43 and len(buffers) == 3
    assert {source for source, _ in buffers} == {"clk"}
    loads = sorted(len(re.findall(rf"(?m)^xr\d+ {branch} ", text)) for _, branch in buffers)
    assert loads == [13, 13, 14]
    # the reset net is no clock and keeps all of its sinks
    assert len(re.findall(r"(?m)^xr\d+ \S+ n8 rst_n ", text)) == 40


def test_narrow_clock_net_is_left_alone():
    cells = {f"r{index}": register(2, 5, 100 + index, 3) for index in range(16)}
    text, _ = convert(design(cells), KIT, LIBERTY, "top")
    assert "clkbuf_4 A" not in text.split(".subckt top_cells")[1]
    assert len(re.findall(r"(?m)^xr\d+ clk ", text)) == 16


def test_cells_already_defined_are_not_repeated():
    text, _ = convert(design({"a": inverter(5, 7)}), KIT, LIBERTY, "top", defined=["SKY130_FD_SC_HD__INV_1"])
    assert ".subckt sky130_fd_sc_hd__inv_1" not in text
    assert "sky130_fd_sc_hd__inv_1" in text


@pytest.mark.parametrize("cell", [
    inverter("0", 7),
    {"type": "sky130_fd_sc_hd__nand9_1", "port_directions": {}, "connections": {}},
    {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"B": "input"}, "connections": {"B": [5]}},
    {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"}, "connections": {"Y": [7]}},
    {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"Y": "output"}, "connections": {"A": [5], "Y": [7]}},
])
def test_netlist_faults_fail(cell):
    with pytest.raises(ValueError):
        convert(design({"a": cell}), KIT, LIBERTY, "top")


def test_missing_or_garbled_inputs_fail(tmp_path):
    kit, liberty = tmp_path / "kit.spice", tmp_path / "cells.lib"
    kit.write_text(KIT)
    liberty.write_text(LIBERTY)
    good = tmp_path / "top.json"
    good.write_text(json.dumps(design({"a": inverter(5, 7)})))
    out = tmp_path / "out.spice"
    assert main([str(good), "--kit", str(kit), "--liberty", str(liberty), "--top", "top", "-o", str(out)]) == 0
    assert out.read_text().startswith("* lanca_ctrl synthesised")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"top": ')
    assert main([str(garbled), "--kit", str(kit), "--liberty", str(liberty), "--top", "top", "-o", str(out)]) == 1
    assert main([str(tmp_path / "absent.json"), "--kit", str(kit), "--liberty", str(liberty), "-o", str(out)]) == 1
    liberty.write_text(LIBERTY.replace("default_wire_load", "wire_load_default"))
    assert main([str(good), "--kit", str(kit), "--liberty", str(liberty), "--top", "top", "-o", str(out)]) == 1

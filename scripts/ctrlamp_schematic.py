"""Writes cells/lanca_ctrlamp.sch, the control amplifier's schematic, device by device with its sizing notes.

The schematic is generated: change the sizes here and run `python3 scripts/ctrlamp_schematic.py`.
"""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
labels = [0]


def lab(x, y, net, flip=0):
    labels[0] += 1
    out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labels[0]} lab={net}}}")


def text(x, y, s, size=0.2):
    out.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")


def mos(name, kind, x, y, d, g, s, b, w, l, nf, note=None):
    out.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} L={l:g} W={w:g} nf={nf} mult=1 model={kind} spiceprefix=X}}")
    top, bottom = (d, s) if kind.startswith("nfet") else (s, d)
    lab(x + 20, y - 30, top, 1)
    lab(x + 20, y + 30, bottom, 1)
    lab(x - 20, y, g)
    lab(x + 20, y, b, 1)
    if note:
        text(x + 60, y - 10, note)


def res(name, x, y, a, b, w, l, note=None):
    out.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={w:g} L={l:g} model=res_high_po spiceprefix=X mult=1}}")
    lab(x, y - 30, a, 1)
    lab(x, y + 30, b, 1)
    lab(x - 20, y, "vss")
    if note:
        text(x + 60, y - 10, note)


def mim(name, x, y, a, b, side, note):
    out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={side} L={side} MF=1 spiceprefix=X}}")
    lab(x, y - 30, a, 1)
    lab(x, y + 30, b, 1)
    text(x + 60, y - 10, note)


def wire_cap(x, y, net, value):
    out.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name=Cwire_{net} m=1 value={value} footprint=1206 device=\"ceramic capacitor\"}}")
    lab(x, y - 30, net, 1)
    lab(x, y + 30, "vss", 1)
    text(x + 40, y + 10, "wire load (estimate)")


class Row:
    def __init__(self, y, title=None, pitch=900):
        self.x, self.y, self.pitch = 0, y, pitch
        if title:
            text(0, y - 130, title, 0.4)

    def next(self):
        x = self.x
        self.x += self.pitch
        return x, self.y


# PORTS
for k, (kind, name) in enumerate((("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"),
                                  ("opin", "out"), ("ipin", "step"), ("ipin", "hold"), ("ipin", "ib"))):
    out.append(f"C {{devices/{kind}.sym}} -400 {k * 40} 0 0 {{name=p{k} lab={name}}}")

UNIT = (8, 4)  # one bias unit, 0.5 uA

# TAIL
r = Row(0, "TAIL AND ITS SAMPLED GATE")
mos("MB", "nfet_01v8_lvt", *r.next(), "ib", "ib", "vss", "vss", 2 * UNIT[0], UNIT[1], 2, "ib diode, two 8/4 units at 1 uA")
mos("MSG", "pfet_01v8_lvt", *r.next(), "tail_gate", "hold", "ib", "ib", 2, 0.5, 1,
    "opens in hold and keeps the noise of ib off the tail; 2/0.5 settles in microseconds")
mos("MTI", "nfet_01v8_lvt", *r.next(), "tail", "tail_gate", "vss", "vss", 4 * UNIT[0], UNIT[1], 4, "2 uA, always on")
mos("MTH", "nfet_01v8_lvt", *r.next(), "tail_sw", "tail_gate", "vss", "vss", 356 * UNIT[0], UNIT[1], 356,
    "178 uA in step and hold, L 4 for output resistance")
mos("MSH", "nfet_01v8", *r.next(), "tail", "hold", "tail_sw", "vss", 10, 0.15, 2, "20 mV at 180 uA")
mos("MSS", "nfet_01v8", *r.next(), "tail", "step", "tail_sw", "vss", 10, 0.15, 2, "as MSH")
text(0, 60, "The well of MSG sits on ib, so the sampled gate has no junction to ground and the operating point puts it at ib.")

# INPUT PAIR
r = Row(400, "INPUT PAIR AND CASCODES")
text(0, 330, "M1 and M2 sit in a p-well in deep n-well with the body on the tail, so their gate-to-bulk charge rides with the source.")
for side, gate in (("1", "inp"), ("2", "inn")):
    for k in range(16):
        mos(f"M{side}_{k}", "nfet_01v8_lvt", *r.next(), f"e{side}", gate, "tail", "tail", 200, 0.75, 20,
            "16 of 200/0.75: weak inversion, 1/f over 2400 um2, short L for low Cgs" if k == 0 else None)
    r.x, r.y = 0, r.y + 300
for side in ("1", "2"):
    for k in range(4):
        mos(f"MC{side}_{k}", "nfet_01v8_lvt", *r.next(), f"d{side}", "casc_gate", f"e{side}", "tail", 150, 0.6, 15,
            "4 of 150/0.6: the pair's drain stays still, so Cgd puts no Miller charge on inp" if k == 0 and side == "1" else
            "as MC1" if k == 0 else None)
mos("MCD", "nfet_01v8_lvt", *r.next(), "casc_ref", "casc_ref", "tail", "tail", 0.42, 1.5, 1,
    "0.42/1.5 at 0.5 uA: pair drain 0.17 V above the tail")
mos("MCP", "pfet_01v8", *r.next(), "casc_ref", "pbias", "vdd", "vdd", 2, 4, 1, "as MBP, 0.5 uA")
mos("MSC", "pfet_01v8_lvt", *r.next(), "casc_gate", "hold", "casc_ref", "casc_ref", 2, 0.5, 1,
    "as MSG: no bias noise on the cascode gate")
mim("CCG", *r.next(), "casc_gate", "vss", 50,
    "5 pF: keeps the sample within 15 mV of casc_ref across the load step at the hold edge")

# LOADS
r = Row(1400, "FIRST-STAGE LOADS")
for side in ("1", "2"):
    mos(f"ML{side}", "pfet_01v8_lvt", *r.next(), f"d{side}", "cm", f"load{side}_src", "vdd", 400, 2, 40,
        "400/2 at 89 uA, low gm against the pair" if side == "1" else "as ML1")
    res(f"RSL{side}", *r.next(), "vdd", f"load{side}_src", 1.41, 8.8, "2.2 kohm: 0.2 V drop in hold" if side == "1" else "as RSL1")
    mos(f"MSL{side}", "pfet_01v8", *r.next(), f"load{side}_src", "stepb", "vdd", "vdd", 10, 0.15, 2,
        "shorts RSL in step, sized as MSPO" if side == "1" else "as MSL1")
r = Row(1700)
res("RL1", *r.next(), "d1", "idle1", 0.35, 7.4, "7.8 kohm: first-stage gain, sets the hold crossing")
res("RL2", *r.next(), "d2", "idle2", 0.35, 7.4, "as RL1")
res("RLI1", *r.next(), "idle1", "cm", 0.35, 300, "270 kohm added in idle for the cell's DC current")
res("RLI2", *r.next(), "idle2", "cm", 0.35, 300, "as RLI1")
mos("MRI1", "pfet_01v8_lvt", *r.next(), "idle1", "idle", "cm", "vdd", 20, 0.35, 2, "shorts RLI unless idle, 20/0.35 small against RL")
mos("MRI2", "pfet_01v8_lvt", *r.next(), "idle2", "idle", "cm", "vdd", 20, 0.35, 2, "as MRI1")
r = Row(2000)
res("RS1", *r.next(), "d1", "step1", 0.35, 30, "28 kohm in parallel in step: step Gm and sink-off margin")
mos("MRS1", "pfet_01v8", *r.next(), "step1", "stepb", "cm", "vdd", 4, 0.15, 1, "small against 28 kohm")
res("RS2", *r.next(), "d2", "step2", 0.35, 30, "as RS1")
mos("MRS2", "pfet_01v8", *r.next(), "step2", "stepb", "cm", "vdd", 4, 0.15, 1, "as MRS1")

# OUTPUT STAGE
r = Row(2500, "CLASS-AB OUTPUT")
for name, drain, gate, tag, note in (("MPO", "out", "d1", "po", "source side, 1:5 of ML1, 18 uA in hold"),
                                     ("MPX", "sink_gate", "d2", "px", "drives the sink side, 1:5 of ML2")):
    mos(name, "pfet_01v8_lvt", *r.next(), f"{tag}_casc", gate, f"{tag}_src", "vdd", 80, 2, 8, note)
    mos(name + "C", "pfet_01v8_lvt", *r.next(), drain, "pcasc", f"{tag}_casc", "vdd", 200, 0.5, 20,
        "200/0.5, one gate for both: equal drains, no offset step at the bias change" if name == "MPO" else "as MPOC")
    res("RS" + name[1:], *r.next(), "vdd", f"{tag}_src", 1.41, 48.6, "11 kohm: the 0.2 V of RSL" if name == "MPO" else "as RSPO")
    mos("MS" + name[1:], "pfet_01v8", *r.next(), f"{tag}_src", "stepb", "vdd", "vdd", 10, 0.15, 2,
        "shorts the degeneration in step" if name == "MPO" else "as MSPO")
r = Row(2800)
for name, drain, tag, note in (("MND", "sink_gate", "nd", "sink mirror 1:1, 80/2 for 1/f"), ("MNO", "out", "no", None)):
    mos(name + "C", "nfet_01v8_lvt", *r.next(), drain, "ncasc", f"{tag}_casc", "vss", 200, 0.5, 20,
        "200/0.5, one gate for both: wide for the step peak" if name == "MND" else "as MNDC")
    mos(name, "nfet_01v8_lvt", *r.next(), f"{tag}_casc", "sink_gate", f"{tag}_src", "vss", 80, 2, 8, note or "as MND")
    res("RS" + name[1:], *r.next(), f"{tag}_src", "vss", 1.41, 48.6, "11 kohm: 0.2 V in hold" if name == "MND" else "as RSND")
    mos("MS" + name[1:], "nfet_01v8", *r.next(), f"{tag}_src", "step", "vss", "vss", 10, 0.15, 2,
        "shorts the degeneration in step" if name == "MND" else "as MSND")
r = Row(3100)
mim("COUT", *r.next(), "out", "vss", 141,
    "40 pF: output pole with the electrode open; more makes the sink-off loop ring")

# CASCODE BIAS
r = Row(3600, "CASCODE BIAS")
text(0, 3530, "RSPR and RSNR drop what the output degeneration drops in hold, so the cascodes keep their margin in every bias.")
mos("MBN1", "nfet_01v8_lvt", *r.next(), "pcasc", "ib", "vss", "vss", UNIT[0], UNIT[1], 1, "one unit, 0.5 uA")
mos("MDP", "pfet_01v8_lvt", *r.next(), "pcasc", "pcasc", "pcasc_src", "vdd", 0.42, 6, 1, "0.42/6: PMOS cascode gate")
res("RSPR", *r.next(), "vdd", "pcasc_src", 0.35, 440, "400 kohm: 0.2 V at 0.5 uA")
mos("MSPR", "pfet_01v8", *r.next(), "pcasc_src", "hold", "vdd", "vdd", 1, 0.15, 1, "shorts RSPR unless hold")
r = Row(3900)
mos("MBN2", "nfet_01v8_lvt", *r.next(), "pbias", "ib", "vss", "vss", UNIT[0], UNIT[1], 1, "one unit, 0.5 uA")
mos("MBP", "pfet_01v8", *r.next(), "pbias", "pbias", "vdd", "vdd", 2, 4, 1, "2/4 mirror at 0.5 uA")
mos("MBP2", "pfet_01v8", *r.next(), "ncasc", "pbias", "vdd", "vdd", 2, 4, 1, "as MBP")
mos("MDN", "nfet_01v8", *r.next(), "ncasc", "ncasc", "ncasc_src", "vss", 0.5, 3, 1, "0.5/3: NMOS cascode gate")
res("RSNR", *r.next(), "ncasc_src", "vss", 0.35, 440, "as RSPR")
mos("MSNR", "nfet_01v8", *r.next(), "ncasc_src", "holdb", "vss", "vss", 1, 0.15, 1, "shorts RSNR unless hold")

# BIAS SELECTION
r = Row(4400, "BIAS SELECTION")
mos("MIP", "pfet_01v8", *r.next(), "stepb", "step", "vdd", "vdd", 1, 0.15, 1, "minimum logic from here on")
mos("MIN", "nfet_01v8", *r.next(), "stepb", "step", "vss", "vss", 0.5, 0.15, 1)
mos("MIHP", "pfet_01v8", *r.next(), "holdb", "hold", "vdd", "vdd", 1, 0.15, 1)
mos("MIHN", "nfet_01v8", *r.next(), "holdb", "hold", "vss", "vss", 0.5, 0.15, 1)
mos("MNRP1", "pfet_01v8", *r.next(), "idle_p", "step", "vdd", "vdd", 1, 0.15, 1)
mos("MNRP2", "pfet_01v8", *r.next(), "idle", "hold", "idle_p", "vdd", 1, 0.15, 1)
mos("MNRN1", "nfet_01v8", *r.next(), "idle", "step", "vss", "vss", 0.5, 0.15, 1)
mos("MNRN2", "nfet_01v8", *r.next(), "idle", "hold", "vss", "vss", 0.5, 0.15, 1, "idle: neither step nor hold")

# WIRE LOADS
r = Row(4900, "WIRE LOADS (ESTIMATES)", pitch=500)
for net, value in (("out", "40f"), ("inn", "20f"), ("inp", "20f"), ("d1", "20f"), ("d2", "20f"), ("tail", "30f"),
                   ("cm", "10f"), ("sink_gate", "10f")):
    wire_cap(*r.next(), net, value)

x, y = r.next()
out.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name=Cwell_tail m=1 value=1p footprint=1206 device=\"ceramic capacitor\"}}")
lab(x, y - 30, "tail", 1)
lab(x, y + 30, "vss", 1)
text(x + 40, y + 10, "p-well to deep n-well under the pair (estimate)")

text(0, -200, "Generated by scripts/ctrlamp_schematic.py", 0.3)
(ROOT / "cells" / "lanca_ctrlamp.sch").write_text("\n".join(out) + "\n")

#!/usr/bin/env python3
# ==============================================================================
# gen_atten.py: writes atten.sch from the section table
# ==============================================================================
import json
import sys
from pathlib import Path

FINGER = 5.0
HERE = Path(__file__).resolve().parent


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


class Sheet:
    def __init__(self):
        self.lines = []
        self.label_count = 0

    def text(self, body, x, y, size=0.2):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net):
        self.label_count += 1
        self.lines.append(
            f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.label_count} lab={net}}}")

    def pin(self, kind, x, y, index, net):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def resistor(self, kind, name, x, y, width, length, top, bottom, body=None):
        self.lines.append(
            f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} W={number(width)} "
            f"L={number(length)} model={kind} spiceprefix=X mult=1}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        if body is not None:
            self.label(x - 20, y, body)

    def nfet(self, name, x, y, width, drain, gate, source, body):
        fingers = max(1, round(width / FINGER))
        self.lines.append(
            f"C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y} 0 0 {{name={name} W={number(width)} "
            f"L=0.15 nf={fingers} mult=1 model=nfet_01v8 spiceprefix=X}}")
        self.label(x + 20, y - 30, drain)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, source)
        self.label(x + 20, y, body)

    def gate_resistor(self, name, x, y, control, gate, values):
        self.resistor("res_high_po", name, x, y, 0.35, values["gate_length"], control, gate, "VSS")
        self.text(values["gate_reason"], x + 20, y + 40)


def ports(sheet):
    names = [("iopin", "IN"), ("iopin", "OUT")]
    names += [("ipin", f"S{k}") for k in range(1, 6)]
    names += [("ipin", f"P{k}") for k in range(1, 6)]
    names += [("iopin", net) for net in ("VSSA", "VSSB", "VSSC", "VSS", "VDD")]
    names += [("iopin", net) for net in ("PWIN", "DNA", "DNB")]
    for index, (kind, net) in enumerate(names, start=1):
        sheet.pin(kind, -700, -660 + 60 * index, index, net)


def bypass(sheet, values):
    spec = values["bypass"]
    x0, y0 = 0, -1200
    sheet.text("state-0 bypass", x0, y0 - 160, 0.3)
    for half, (drain, source) in enumerate((("IN", "BYPASS"), ("BYPASS", "OUT")), start=1):
        x = x0 + 400 * (half - 1)
        body = spec["input_body"] if half == 1 else spec["output_body"]
        sheet.nfet(f"MBYP{half}", x, y0, spec["series_switch"], drain, f"GATE_BYP{half}", source, body)
        sheet.text(spec["series_reason"], x + 40, y0 + 40)
        sheet.gate_resistor(f"RGBYP{half}", x + 200, y0, "S1", f"GATE_BYP{half}", values)
    shunt_return = spec["shunt_return"]
    sheet.nfet("MBYPSH", x0 + 800, y0, spec["shunt_switch"], "BYPASS", "GATE_BYPSH", shunt_return, shunt_return)
    sheet.text(spec["shunt_reason"], x0 + 840, y0 + 40)
    sheet.gate_resistor("RGBYPSH", x0 + 1000, y0, "P1", "GATE_BYPSH", values)


def section(sheet, values, k):
    spec = values["sections"][k - 1]
    x0 = 1200 * (k - 1)
    left = "IN" if k == 1 else f"LINE{k - 1}"
    right = "OUT" if k == 5 else f"LINE{k}"
    sheet.text(f"section {k}", x0, -560, 0.3)
    sheet.text(f"return {spec['return']}: {spec['return_reason']}", x0, -520)

    # series arm
    sheet.resistor("res_generic_po", f"RSER{k}", x0 + 100, -400,
                   values["arm_width"], spec["series_length"], left, right)
    sheet.text(spec["series_reason"], x0 + 120, -360)
    sheet.nfet(f"MSER{k}", x0 + 300, -400, spec["series_switch"], left, f"GATE_SER{k}", right, spec["body"])
    sheet.text(spec["series_switch_reason"], x0 + 340, -360)
    sheet.gate_resistor(f"RGSER{k}", x0 + 500, -400, f"S{k}", f"GATE_SER{k}", values)

    # shunt arms
    for side, node, dx in (("IN", left, 100), ("OUT", right, 600)):
        arm = f"ARM{k}_{side}"
        gate = f"GATE_SHU{k}_{side}"
        sheet.resistor("res_generic_po", f"RSHU{k}_{side}", x0 + dx, -100, values["arm_width"],
                       spec["shunt_length"], node, arm)
        sheet.text(spec["shunt_reason"], x0 + dx + 20, -60)
        sheet.nfet(f"MSHU{k}_{side}", x0 + dx, 100, spec["shunt_switch"], arm, gate, spec["return"],
                   spec["body"])
        sheet.text(spec["shunt_switch_reason"], x0 + dx + 40, 140)
        sheet.gate_resistor(f"RGSHU{k}_{side}", x0 + dx, 300, f"P{k}", gate, values)


def wells(sheet, values):
    x0, y0 = -300, 400
    sheet.text("well ties", x0, y0 - 160, 0.3)
    length = values["well_length"]
    for index, ring in enumerate(sorted(values["rings"])):
        x = x0 + 300 * index
        sheet.resistor("res_high_po", f"R{ring}", x, y0, 0.35, length, "VDD", ring, "VSS")
        sheet.text(values["well_reason"], x + 20, y0 + 40)
        sheet.text(values["rings"][ring], x + 20, y0 + 70)
    well = values["resistive_well"]
    x = x0 + 300 * len(values["rings"])
    sheet.resistor("res_high_po", f"R{well}", x, y0, 0.35, length, well,
                   values["resistive_well_return"], "VSS")
    sheet.text(values["resistive_well_reason"], x + 20, y0 + 40)


def build(values):
    sheet = Sheet()
    sheet.text("atten.sch  five-section switched 6 dB pi attenuator with bypass", -700, -800, 0.4)
    sheet.text("generated by xschem/gen_atten.py from xschem/atten_values.json", -700, -750)
    ports(sheet)

    # bleed
    sheet.resistor("res_high_po", "RBLEED", -300, -400, 0.35, values["bleed_length"], "IN", "VSSA", "VSS")
    sheet.text(values["bleed_reason"], -280, -360)

    wells(sheet, values)
    bypass(sheet, values)
    for k in range(1, 6):
        section(sheet, values, k)

    header = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(header + sheet.lines) + "\n"


if __name__ == "__main__":
    source = Path(sys.argv[2]) if len(sys.argv) > 2 else HERE / "atten_values.json"
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE / "atten.sch"
    target.write_text(build(json.loads(source.read_text())))

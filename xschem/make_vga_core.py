#!/usr/bin/env python3
from itertools import accumulate
import sys
from pathlib import Path

GROUPS = (4, 3.5, 5.5, 10.5, 22)
SEGMENT = ("0.5u", "28u")
LOAD_SEGMENT = ("0.5u", "28.25u")
TRIODE = ("2u", "1u")
REPLICA_UNITS = 2

PORTS = (
    ("INP", "ipin"), ("INN", "ipin"), ("OUTP", "opin"), ("OUTN", "opin"), ("VCMS", "opin"),
    ("S1", "iopin"), ("S2", "iopin"), ("GT0", "ipin"), ("GT1", "ipin"), ("GT2", "ipin"),
    ("GT3", "ipin"), ("GT4", "ipin"), ("VCTRL", "ipin"), ("TA", "iopin"), ("TB", "iopin"),
    ("RS", "iopin"), ("VG", "iopin"), ("VGB", "ipin"), ("MD", "iopin"), ("VBT", "ipin"), ("VDD", "iopin"),
    ("VSS", "iopin"),
)

VERSION = "v {xschem version=3.4.7 file_version=1.2}"
DIRECTION = {"ipin": "in", "opin": "out", "iopin": "inout"}
PITCH = 360


# DEVICES

def mos(model, name, drain, gate, source, w, l, ng=1, body=None, note=""):
    pmos = model == "sg13_lv_pmos"
    return {
        "symbol": f"sg13g2_pr/{model}.sym", "offset": 20, "note": note,
        "attributes": (("name", name), ("l", l), ("w", w), ("ng", ng), ("m", 1),
                       ("model", model), ("spiceprefix", "X")),
        "top": source if pmos else drain, "bottom": drain if pmos else source,
        "gate": gate, "body": body or ("VDD" if pmos else "VSS"),
    }


def nmos(*args, **kwargs):
    return mos("sg13_lv_nmos", *args, **kwargs)


def pmos(*args, **kwargs):
    return mos("sg13_lv_pmos", *args, **kwargs)


def resistor(name, plus, minus, size=SEGMENT, model="rppd", note=""):
    return {
        "symbol": f"sg13g2_pr/{model}.sym", "offset": 0, "note": note,
        "attributes": (("name", name), ("w", size[0]), ("l", size[1]), ("model", model),
                       ("body", "VSS"), ("spiceprefix", "X"), ("b", 0), ("m", 1)),
        "top": plus, "bottom": minus, "gate": None, "body": None,
    }


def capacitor(name, top, bottom, size, note=""):
    return {
        "symbol": "sg13g2_pr/cap_cmim.sym", "offset": 0, "note": note,
        "attributes": (("name", name), ("model", "cap_cmim"), ("w", size), ("l", size),
                       ("m", 1), ("spiceprefix", "X")),
        "top": top, "bottom": bottom, "gate": None, "body": None,
    }


# DRAWING

class Sheet:
    def __init__(self):
        self.texts, self.wires, self.instances = [], [], []
        self.labels = 0

    def text(self, x, y, body, size=0.25):
        self.texts.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def heading(self, x, y, body):
        self.text(x, y, body, 0.5)

    def wire(self, x1, y1, x2, y2, net):
        (x1, y1), (x2, y2) = sorted(((x1, y1), (x2, y2)))
        self.wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, left=False):
        self.labels += 1
        self.instances.append(
            f"C {{lab_pin.sym}} {x} {y} 0 {0 if left else 1} "
            f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def stub(self, x, y, dx, dy, net):
        self.wire(x, y, x + dx, y + dy, net)
        self.label(x + dx, y + dy, net, left=dx < 0)

    def port(self, x, y, net, kind):
        self.labels += 1
        self.instances.append(f"C {{{kind}.sym}} {x} {y} 0 {0 if kind == 'ipin' else 1} "
                              f"{{name=p{self.labels} lab={net}}}")

    def ports(self, x, y, ports):
        self.heading(x - 120, y - 80, "PORTS")
        for i, (net, kind) in enumerate(ports):
            self.port(x, y + 40 * i, net, kind)

    # Pin column at x, device centre at y
    def place(self, device, x, y):
        attributes = "\n".join(f"{key}={value}" for key, value in device["attributes"])
        self.instances.append(
            f"C {{{device['symbol']}}} {x - device['offset']} {y} 0 0 {{{attributes}\n}}")
        if device["gate"]:
            self.stub(x - 40, y, -40, 0, device["gate"])
        if device["body"]:
            self.stub(x, y, 60, 0, device["body"])

    def standalone(self, device, x, y):
        self.place(device, x, y)
        self.stub(x, y - 30, 0, -30, device["top"])
        self.stub(x, y + 30, 0, 30, device["bottom"])
        self.text(x - 60, y + 80, device["note"])

    def chain(self, devices, x, y):
        self.stub(x, y + 30, 0, -30, devices[0]["top"])
        for i, device in enumerate(devices):
            centre = y + 60 + 100 * i
            self.place(device, x, centre)
            self.text(x + (120 if device["gate"] else 110), centre - 10, device["note"])
            if i + 1 < len(devices):
                net = device["bottom"]
                assert net == devices[i + 1]["top"], net
                self.wire(x, centre + 30, x, centre + 70, net)
                self.label(x, centre + 50, net)
        self.stub(x, centre + 30, 0, 30, devices[-1]["bottom"])

    def write(self, path):
        lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
        Path(path).write_text("\n".join(lines + self.texts + self.wires + self.instances) + "\n")


def write_symbol(path, ports):
    left = [net for net, kind in ports if kind != "opin"]
    right = [net for net, kind in ports if kind == "opin"]
    rows = max(len(left), len(right))
    top, bottom = -10 * rows - 10, 10 * rows + 10
    corners = ((-80, top), (80, top), (80, bottom), (-80, bottom))
    lines = [sorted((corners[i], corners[(i + 1) % 4])) for i in range(4)]
    boxes, texts = [], []
    for net, kind in ports:
        side = -1 if kind != "opin" else 1
        y = top + 20 + 20 * (left if side < 0 else right).index(net)
        lines.append(sorted(((80 * side, y), (100 * side, y))))
        boxes.append(f"B 5 {100 * side - 2.5} {y - 2.5} {100 * side + 2.5} {y + 2.5} "
                     f"{{name={net} dir={DIRECTION[kind]}}}")
        texts.append(f"T {{{net}}} {75 * side} {y - 6} 0 {1 if side > 0 else 0} 0.2 0.2 {{}}")
    texts += [f"T {{@symname}} -80 {top - 30} 0 0 0.3 0.3 {{}}",
              f"T {{@name}} -80 {bottom + 5} 0 0 0.2 0.2 {{}}"]
    header = [VERSION, "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"',
              'template="name=x1"', "}", "V {}", "S {}", "E {}"]
    lines = [f"L 4 {x1} {y1} {x2} {y2} {{}}" for (x1, y1), (x2, y2) in lines]
    Path(path).write_text("\n".join(header + lines + boxes + texts) + "\n")


# CORE

def unit(group, index, gate, bottom="S2"):
    return [resistor(f"RA{group}_{index}", "S1", f"A{group}_{index}", note="R_U segment"),
            nmos(f"MT{group}_{index}", f"A{group}_{index}", gate, f"B{group}_{index}",
                 *TRIODE, note="triode, R_U/3"),
            resistor(f"RB{group}_{index}", f"B{group}_{index}", bottom, note="R_U segment")]


def half_unit(group, gate):
    first = unit(group, "H", gate, bottom=f"H{group}")
    second = [resistor(f"RC{group}_H", f"H{group}", f"C{group}_H", note="R_U segment"),
              nmos(f"MU{group}_H", f"C{group}_H", gate, f"D{group}_H", *TRIODE,
                   note="triode, R_U/3"),
              resistor(f"RD{group}_H", f"D{group}_H", "S2", note="R_U segment")]
    return first + second


def main():
    here = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    sheet = Sheet()
    sheet.heading(-420, -300, "Generated by xschem/make_vga_core.py, do not edit")
    sheet.ports(-300, 0, PORTS)

    sheet.heading(0, -150, "INPUT PAIR")
    sheet.standalone(nmos("M1", "OUTN", "GP", "S1", "240u", "0.5u", 32,
                          note="input pair, 32 fingers of 7.5u\n"
                               "gm held by gm_servo"), 1440, 0)
    sheet.standalone(nmos("M2", "OUTP", "GN", "S2", "240u", "0.5u", 32,
                          note="matched to M1"), 1800, 0)

    sheet.heading(0, 1600, "GAIN UNITS")
    counts = ", ".join(f"{count:g}" for count in GROUPS)
    totals = ", ".join(f"{total:g}" for total in accumulate(GROUPS))
    sheet.text(0, 1670, f"Groups hold {counts} units (cumulative {totals} for codes 0 to "
               f"{len(GROUPS) - 1}), fitted from a tt AC run.", 0.3)
    y = 1850
    for group, count in enumerate(GROUPS):
        gate = f"GT{group}"
        sheet.heading(0, y, f"GROUP {group}, {count:g} UNITS ON {gate}")
        whole = int(count)
        for index in range(whole):
            sheet.chain(unit(group, index, gate), 100 + PITCH * index, y + 100)
        if count != whole:
            sheet.text(40 + PITCH * whole, y + 50, "half unit: two units in series", 0.3)
            sheet.chain(half_unit(group, gate), 100 + PITCH * whole, y + 100)
        y += 800 if count != whole else 500

    sheet.heading(800, 1050, "REPLICA AND REFERENCE")
    sheet.text(800, 1100, "replica: 2 units in parallel, gates on VCTRL\n"
               "reference: 2 strings of 3 segments, equal to R_U/2", 0.3)
    for index in range(REPLICA_UNITS):
        sheet.chain([resistor(f"RRA{index}", "TOPA", f"RA{index}", note="R_U segment"),
                     nmos(f"MR{index}", f"RA{index}", "VCTRL", f"RB{index}", *TRIODE,
                          note="triode, R_U/3"),
                     resistor(f"RRB{index}", f"RB{index}", "X", note="R_U segment")],
                    900 + PITCH * index, 1200)
        sheet.chain([resistor(f"REF{index}{part}", top, bottom, note="reference segment")
                     for part, top, bottom in (("A", "TOPB", f"F{index}A"),
                                               ("B", f"F{index}A", f"F{index}B"),
                                               ("C", f"F{index}B", "X"))],
                    2400 + PITCH * index, 1200)

    sheet.heading(0, 1050, "LIFT")
    sheet.text(0, 1100, "two segments in parallel: TA and TB near 0.5 V leave\n"
               "Vds for the OTA inputs under the mirror node at 1.08 V", 0.3)
    for index, side in enumerate("AB"):
        for part in range(2):
            sheet.standalone(resistor(f"L{side}{part}", f"T{side}", f"TOP{side}",
                                      note="lift segment"), 100 + PITCH * (2 * index + part), 1260)

    sheet.heading(0, 650, "LOAD AND COMMON-MODE SENSE")
    sheet.text(0, 700, "3 segments in parallel per side (about 4.7k): set the gain with R_U "
               "and sense the output common mode.\n"
               "Segments are one micron shorter than the unit to centre the tt gains.", 0.3)
    for index in range(3):
        sheet.standalone(resistor(f"RLP{index}", "OUTP", "VCMS", LOAD_SEGMENT,
                                  note="load segment"), 100 + PITCH * index, 850)
        sheet.standalone(resistor(f"RLN{index}", "OUTN", "VCMS", LOAD_SEGMENT,
                                  note="load segment"), 1180 + PITCH * index, 850)

    sheet.heading(0, 250, "SOURCE BIAS")
    sheet.text(3500, 300, "RX: 4 segments in parallel carry the fixed 45 uA from ITX into RS,\n"
               "so RS - X is half the replica drop and follows the unit.", 0.3)
    for index in range(4):
        sheet.standalone(resistor(f"RX{index}", "RS", "X", SEGMENT, note="RX segment"),
                         3500 + PITCH * index, 400)
    sheet.standalone(nmos("MS", "MD", "VG", "RS", "30u", "0.5u", 4,
                          note="4 of the 32 fingers of M1, drain held\nat VOCM by ms_ota, which sets VG\n"
                               "so the pair sources sit at RS"), 100, 400)
    sheet.standalone(nmos("MSN", "RS", "VBT", "VSS", "25.6u", "1.25u", 4,
                          note="sink, 4 of the 32 fingers of M3:\nMS at the pair's density"), 460, 400)
    sheet.standalone(capacitor("CP", "INP", "GP", "73u",
                               note="AC coupling, about 8 pF\nhigh-pass moves with rhigh"), 100, 0)
    sheet.standalone(capacitor("CN", "INN", "GN", "73u", note="matched to CP"), 460, 0)
    sheet.standalone(resistor("RBP0", "GP", "BP", ("0.5u", "170u"), "rhigh",
                              note="gate bias from VGB, two in series\n"
                                   "for about 1M: its noise current\n"
                                   "was a tenth of the input noise"), 820, 0)
    sheet.standalone(resistor("RBP1", "BP", "VGB", ("0.5u", "170u"), "rhigh",
                              note="second half of RBP"), 1180, 0)
    sheet.standalone(resistor("RBN0", "GN", "BN", ("0.5u", "170u"), "rhigh",
                              note="matched to RBP0"), 1540, 0)
    sheet.standalone(resistor("RBN1", "BN", "VGB", ("0.5u", "170u"), "rhigh",
                              note="matched to RBP1"), 1900, 0)
    notes = ["unit segment\n7 in parallel carry the\n75 uA of the replica branches,\nso RS = V_S about 0.3 V"]
    notes += ["unit segment"] * 6
    for index, note in enumerate(notes):
        sheet.standalone(resistor(f"RG{index}", "X", "VSS", note=note), 820 + PITCH * index, 400)

    sheet.write(here / "vga_core.sch")
    write_symbol(here / "vga_core.sym", PORTS)


if __name__ == "__main__":
    main()

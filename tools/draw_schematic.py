#!/usr/bin/env python3
"""Leaf schematic writer

Writes an xschem schematic from a device table (xschem/src/CELL.cells).
Devices are placed on a grid with net labels on every pin, so the drawing
reads like a labelled schematic.  Each MOS gets its junction areas and each
internal net an estimated wire load until the block is drawn; a 'load NET C'
line sets one net's load, for a cell whose drawn wiring has been extracted.
"""
import argparse
import re
import sys
from pathlib import Path

SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "rppd": "sg13g2_pr/rppd.sym",
}

# pin offsets of the kit symbols at rotation 0
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "cmim": {"p": (0, -30), "m": (0, 30)},
    "rppd": {"p": (0, -30), "m": (0, 30)},
    "wire": {"p": (0, -30), "m": (0, 30)},
}

SUPPLIES = {"VDD", "VSS"}
DIFFUSION_EXTENSION = 0.34e-6
COLUMNS = 6
PITCH_X = 420
PITCH_Y = 220


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"bad number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def parse(path):
    cell = {"title": path.stem, "ports": [], "devices": [], "wire": (0.0, 0.0), "load": {}}
    for line_number, raw in enumerate(path.read_text().splitlines(), 1):
        line, _, reason = raw.partition("|")
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        head = words[0]
        where = f"{path}:{line_number}"
        if head == "title":
            cell["title"] = " ".join(words[1:])
        elif head in ("in", "out", "io"):
            cell["ports"] += [(name, head) for name in words[1:]]
        elif head == "wire":
            cell["wire"] = (number(words[1]), number(words[2]))
        elif head == "load":
            if len(words) != 3:
                sys.exit(f"{where}: expected 'load NET C'")
            cell["load"][words[1]] = number(words[2])
        elif head in ("nmos", "pmos"):
            if len(words) not in (8, 9):
                sys.exit(f"{where}: expected 'TYPE NAME D G S B W L [NG]'")
            name, d, g, s, b, w, l = words[1:8]
            fingers = int(words[8]) if len(words) == 9 else 1
            cell["devices"].append({"type": head, "name": name, "pins": {"d": d, "g": g, "s": s, "b": b},
                                    "w": number(w), "l": number(l), "ng": fingers,
                                    "reason": reason.strip()})
        elif head in ("cmim", "rppd"):
            if len(words) != 6:
                sys.exit(f"{where}: expected '{head} NAME PLUS MINUS W L'")
            name, top, bottom, w, l = words[1:6]
            cell["devices"].append({"type": head, "name": name, "pins": {"p": top, "m": bottom},
                                    "w": number(w), "l": number(l), "reason": reason.strip()})
        else:
            sys.exit(f"{where}: unknown line {raw!r}")
    if not cell["ports"] or not cell["devices"]:
        sys.exit(f"{path}: no ports or no devices")
    return cell


def micron(value):
    return f"{value * 1e6:.4g}u"


def mos_attributes(device):
    w, fingers = device["w"], device["ng"]
    if fingers != 1:
        sys.exit(f"{device['name']}: only single-finger devices are drawn here")
    area = w * DIFFUSION_EXTENSION
    perimeter = 2 * (w + DIFFUSION_EXTENSION)
    model = "sg13_lv_nmos" if device["type"] == "nmos" else "sg13_lv_pmos"
    return (f"name={device['name']} l={micron(device['l'])} w={micron(w)} ng=1 m=1 model={model} "
            f"spiceprefix=X as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}\n"
            'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"')


def write(cell, source):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = 0

    def pin_label(x, y, net, flip):
        nonlocal label
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")

    lines.append(f"T {{{cell['title']}}} 0 -200 0 0 0.6 0.6 {{}}")
    lines.append(f"T {{Written by tools/draw_schematic.py from xschem/src/{source}; edit that table.}} "
                 "0 -140 0 0 0.3 0.3 {}")

    # ports
    for index, (name, direction) in enumerate(cell["ports"]):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[direction]
        lines.append(f"C {{{symbol}}} -300 {index * 30} 0 0 {{name=p{index} lab={name}}}")

    # devices
    pin_count = {}
    for index, device in enumerate(cell["devices"]):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        kind = device["type"]
        if kind == "cmim":
            attributes = (f"name={device['name']} model=cap_cmim w={micron(device['w'])} "
                          f"l={micron(device['l'])} m=1 spiceprefix=X")
        elif kind == "rppd":
            attributes = (f"name={device['name']} model=rppd w={micron(device['w'])} "
                          f"l={micron(device['l'])} m=1 b=0 body=VSS spiceprefix=X")
        else:
            attributes = mos_attributes(device)
        lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, (dx, dy) in PINS[kind].items():
            net = device["pins"][pin]
            pin_count[net] = pin_count.get(net, 0) + 1
            pin_label(x + dx, y + dy, net, 1 if dx > 0 or kind in ("cmim", "rppd") else 0)
        if device["reason"]:
            lines.append(f"T {{{device['reason']}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{layer=8}}")

    # wire loads
    base, per_pin = cell["wire"]
    if base or per_pin or cell["load"]:
        top = ((len(cell["devices"]) + COLUMNS - 1) // COLUMNS) * PITCH_Y + 100
        lines.append(f"T {{estimated wire loads, removed once drawn}} 0 {top - 60} 0 0 0.3 0.3 {{}}")
        nets = sorted(net for net in pin_count if net not in SUPPLIES)
        for index, net in enumerate(nets):
            x = (index % 12) * 120
            y = top + (index // 12) * 120
            value = cell["load"].get(net, base + per_pin * pin_count[net])
            lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=Cw{index} m=1 value={value * 1e15:.3g}f}}")
            pin_label(x, y - 30, net, 1)
            pin_label(x, y + 30, "VSS", 1)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tables", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    for table in arguments.tables:
        cell = parse(table)
        target = arguments.out / f"{table.stem}.sch"
        target.write_text(write(cell, table.name))
        print(f"wrote {target} ({len(cell['devices'])} devices)")


if __name__ == "__main__":
    main()

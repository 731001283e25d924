#!/usr/bin/env python3
"""Block symbols and top-level schematic"""

from pathlib import Path

HEADER = "v {xschem version=3.4.7 file_version=1.2\n* written by xschem/draw_views.py\n}\n"

# port, direction, side
BLOCKS = {
    "clkgen": [
        ("VDD", "inout", "left"), ("GND", "inout", "left"), ("CLK", "in", "left"),
        ("EN", "in", "left"), ("LOSS", "in", "left"), ("BP1", "out", "right"),
        ("BP2", "out", "right"), ("FULL", "out", "right"),
    ],
    "doubler": [
        ("VDD", "inout", "left"), ("GND", "inout", "left"), ("BP1", "in", "left"),
        ("BP2", "in", "left"), ("VPUMP", "inout", "right"),
    ],
    "regctl": [
        ("VPUMP", "inout", "left"), ("GND", "inout", "left"), ("VDD", "inout", "left"),
        ("EN", "in", "left"), ("FULL", "in", "left"), ("TEST", "in", "left"),
        ("IBIAS", "inout", "left"), ("VREF", "in", "left"), ("VREG", "inout", "left"),
        ("VREFSS", "out", "right"), ("IBEA", "inout", "right"), ("IBREP", "inout", "right"),
        ("IBPG", "inout", "right"), ("ENH", "out", "right"), ("DISH", "out", "right"),
        ("VOK", "out", "right"), ("DISV", "out", "right"), ("LOSS", "out", "right"),
    ],
    "regcore": [
        ("VPUMP", "inout", "left"), ("GND", "inout", "left"), ("VDD", "inout", "left"),
        ("VREFSS", "in", "left"),
        ("IBEA", "inout", "left"), ("IBREP", "inout", "left"), ("ENH", "in", "left"),
        ("DISH", "in", "left"), ("VOK", "in", "left"), ("DISV", "in", "left"),
        ("VREG", "out", "right"), ("VSENSE", "in", "left"), ("PGTAP", "out", "right"),
    ],
    "ea": [
        ("VPUMP", "inout", "left"), ("GND", "inout", "left"), ("INP", "in", "left"),
        ("INN", "in", "left"), ("OUT", "out", "right"), ("IB", "inout", "left"),
        ("ENB", "in", "left"), ("DISV", "in", "left"),
    ],
    "postreg": [
        ("VPUMP", "inout", "left"), ("GND", "inout", "left"), ("GATE", "in", "left"),
        ("VREG", "out", "right"), ("VSENSE", "in", "left"), ("FB", "out", "right"),
        ("PGTAP", "out", "right"),
    ],
    "pgcomp": [
        ("VPUMP", "inout", "left"), ("VDD", "inout", "left"), ("GND", "inout", "left"),
        ("INP", "in", "left"), ("INN", "in", "left"), ("IB", "inout", "left"),
        ("EN", "in", "left"), ("PG", "out", "right"),
    ],
}

# instance, block, net on each port in port order
INSTANCES = [
    ("xclk", "clkgen", ["VDD", "GND", "CLK", "EN", "LOSS", "BP1", "BP2", "FULL"]),
    ("xdbl", "doubler", ["VDD", "GND", "BP1", "BP2", "VPUMP"]),
    ("xctl", "regctl", ["VPUMP", "GND", "VDD", "EN", "FULL", "TEST", "IBIAS", "VREF", "VREG",
                        "VREFSS", "IBEA", "IBREP", "IBPG", "ENH", "DISH", "VOK", "DISV", "LOSS"]),
    ("xcore", "regcore", ["VPUMP", "GND", "VDD", "VREFSS", "IBEA", "IBREP", "ENH", "DISH", "VOK", "DISV",
                          "VREG", "VREG", "PGTAP"]),
    ("xpg", "pgcomp", ["VPUMP", "VDD", "GND", "PGTAP", "VREF", "IBPG", "EN", "PG"]),
]

# top-level port, pin symbol
TOP_PORTS = [
    ("VDD", "iopin"), ("GND", "iopin"), ("CLK", "ipin"), ("EN", "ipin"), ("TEST", "ipin"),
    ("VREF", "ipin"), ("IBIAS", "ipin"), ("VREG", "opin"), ("PG", "opin"),
]

PITCH = 20
HALF_WIDTH = 80
STUB = 20


def pin_points(ports):
    """Pin coordinates in port order, left pins down the left edge, right pins down the right."""
    rows = {"left": 0, "right": 0}
    points = []
    for name, direction, side in ports:
        row = rows[side]
        rows[side] += 1
        x = -(HALF_WIDTH + STUB) if side == "left" else HALF_WIDTH + STUB
        points.append((name, direction, side, x, (row + 1) * PITCH))
    height = (max(rows.values()) + 1) * PITCH
    return points, height


def symbol(block, ports):
    points, height = pin_points(ports)
    lines = [
        HEADER.rstrip("\n"),
        "G {}",
        "K {type=subcircuit",
        f'spice_sym_def="** {block} is design/{block}.spice"',
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 {-HALF_WIDTH} 0 {HALF_WIDTH} 0 {{}}",
        f"L 4 {HALF_WIDTH} 0 {HALF_WIDTH} {height} {{}}",
        f"L 4 {HALF_WIDTH} {height} {-HALF_WIDTH} {height} {{}}",
        f"L 4 {-HALF_WIDTH} {height} {-HALF_WIDTH} 0 {{}}",
    ]

    # draw pins in port order, which sets @pinlist
    for name, direction, side, x, y in points:
        edge = -HALF_WIDTH if side == "left" else HALF_WIDTH
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
        if side == "left":
            lines.append(f"T {{{name}}} {edge + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{name}}} {edge - 5} {y - 6} 0 1 0.2 0.2 {{}}")

    lines.append(f"T {{@symname}} 0 {height // 2 - 8} 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append("T {@name} 0 -20 0 0 0.2 0.2 {hcenter=true}")
    return "\n".join(lines) + "\n"


def schematic():
    lines = [HEADER.rstrip("\n"), "G {}", "K {}", "V {}", "S {}", "E {}"]

    # place top-level ports in subcircuit order
    for index, (name, kind) in enumerate(TOP_PORTS):
        lines.append(f"C {{{kind}.sym}} {index * 120} -200 0 0 {{name=p{index + 1} lab={name}}}")

    # place blocks with a net label on every pin
    label = 0
    for column, (instance, block, nets) in enumerate(INSTANCES):
        origin_x = column * 480
        lines.append(f"C {{{block}.sym}} {origin_x} 0 0 0 {{name={instance}}}")
        points, _ = pin_points(BLOCKS[block])
        if len(nets) != len(points):
            raise SystemExit(f"{instance}: {len(nets)} nets for {len(points)} ports")
        for net, (_, _, side, x, y) in zip(nets, points):
            label += 1
            flip = 0 if side == "left" else 1
            lines.append(f"C {{lab_pin.sym}} {origin_x + x} {y} 0 {flip} {{name=l{label} lab={net}}}")
    return "\n".join(lines) + "\n"


def main():
    folder = Path(__file__).resolve().parent

    # write one symbol per block
    for block, ports in BLOCKS.items():
        (folder / f"{block}.sym").write_text(symbol(block, ports))
        print(f"wrote {block}.sym")

    # write the top level
    (folder / "jars.sch").write_text(schematic())
    print("wrote jars.sch")


if __name__ == "__main__":
    main()

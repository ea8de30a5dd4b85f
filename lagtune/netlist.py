"""Schematic netlist of the LNA from the design point."""

import sys

from . import circuit, design


def text(point):
    lines = [f"* lna: written by lagtune.netlist from the design point, do not edit",
             f".subckt lna {' '.join(circuit.PORTS)}"]
    for device in circuit.devices(point):
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"{device.name} {' '.join(device.pins())} {device.cell} {params}")
    lines += [".ends lna", ""]
    return "\n".join(lines)


def write(point, output):
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text(point))


def main(argv=None):
    return design.command("lagtune.netlist", "output", write, argv)


if __name__ == "__main__":
    sys.exit(main())

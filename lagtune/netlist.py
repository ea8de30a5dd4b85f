"""Schematic netlist of the LNA from the design point."""

import argparse
import sys
from pathlib import Path

from . import circuit, design


def text(point):
    lines = [f"* lna: written by lagtune.netlist from the design point, do not edit",
             f".subckt lna {' '.join(circuit.PORTS)}"]
    for device in circuit.devices(point):
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"{device.name} {' '.join(device.pins())} {device.cell} {params}")
    lines += [".ends lna", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.netlist")
    parser.add_argument("design")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        body = text(design.load(args.design))
    except design.DesignError as error:
        print(f"lagtune.netlist: {error}", file=sys.stderr)
        return 2
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(body)
    return 0


if __name__ == "__main__":
    sys.exit(main())

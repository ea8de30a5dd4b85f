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


# Instances that set the bias spread, by the prefix of their names
COUNTED = {"qr": "xqr_", "q1": "xq1_", "qa": "xqa_", "qb": "xqb_"}


class NetlistError(Exception):
    pass


def instance_counts(body):
    names = [line.split()[0] for line in body.splitlines()
             if line.strip() and not line.lstrip().startswith(("*", ".", "+"))]
    return {section: sum(1 for name in names if name.startswith(prefix)) for section, prefix in COUNTED.items()}


def check_counts(point, body):
    """The written netlist holds as many instances of each counted device as the point asks for."""
    for section, found in instance_counts(body).items():
        asked = point[section]["instances"]
        if found != asked:
            raise NetlistError(f"[{section}] asks for {asked} instances and the netlist has {found}")


def write(point, output):
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text(point))


def main(argv=None):
    return design.command("lagtune.netlist", "output", write, argv)


if __name__ == "__main__":
    sys.exit(main())

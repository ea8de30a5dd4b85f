"""Probe list of the op bench, generated from the design point (review R13)."""

import argparse
import sys
from pathlib import Path

from . import circuit, design

TOP_NETS = {"VSS": "0", "VCC": "vcc", "RFIN": "rfin", "RFOUT": "rfout"}


def node(net):
    return TOP_NETS.get(net, f"xdut.{net.lower()}")


def voltage(net):
    return "0" if net == "VSS" else f"v({node(net)})"


def _collectors(devices):
    return "( " + " + ".join(f"@q.xdut.{device.name}.qnpn13g2[ic]" for device in devices) + " )"


def _named(hbts, prefix):
    return [device for device in hbts if device.name.startswith(prefix)]


def names(point):
    """Control variables that other benches expand, such as $q1_ic."""
    hbts = circuit.hbts(point)
    core = _named(hbts, "xqa_") + _named(hbts, "xqb_")
    return "\n".join([
        "* bench names: written by lagtune.probes from the design point, do not edit",
        ".control",
        f"set q1_ic = \"{_collectors(_named(hbts, 'xq1_'))}\"",
        f"set core_ic = \"{_collectors(core)}\"",
        f"set sense_ic = \"{_collectors(_named(hbts, 'xqsense'))}\"",
        ".endc",
        "",
    ])


def text(point):
    hbts = circuit.hbts(point)
    q1 = _named(hbts, "xq1_")
    q2 = _named(hbts, "xq2_")
    lines = [f"* op probes: written by lagtune.probes for {len(q1)} Q1 instances, do not edit", ".control"]
    lines.append(f"let bias_ma = {_collectors(q1)}*1000")

    for device in hbts:
        lines.append(f"let vce_{device.name[1:]} = {voltage(device.nets['c'])} - {voltage(device.nets['e'])}")

    def greatest(name, group):
        lines.append(f"let {name} = vce_{group[0].name[1:]}")
        for device in group[1:]:
            other = f"vce_{device.name[1:]}"
            lines.append(f"if {other} > {name}")
            lines.append(f"let {name} = {other}")
            lines.append("end")

    greatest("vce_max_v", hbts)
    greatest("vce_q1_v", q1)
    greatest("vce_q2_v", q2)
    lines += ["print bias_ma vce_max_v vce_q1_v vce_q2_v", ".endc", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.probes")
    parser.add_argument("design")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        point = design.load(args.design)
    except design.DesignError as error:
        print(f"lagtune.probes: {error}", file=sys.stderr)
        return 2
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op_probes.inc").write_text(text(point))
    (folder / "names.inc").write_text(names(point))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Probe lists of the benches, generated from the design point (review R13)."""

import sys

from . import circuit, design

TOP_NETS = {"VSS": "0", "VCC": "vcc", "RFIN": "rfin", "RFOUT": "rfout"}
COPY_DROP = 0.25


def node(net):
    return TOP_NETS.get(net, f"xdut.{net.lower()}")


def voltage(net):
    return "0" if net == "VSS" else f"v({node(net)})"


def _terminal(device, terminal):
    return f"@q.xdut.{device.name}.qnpn13g2[{terminal}]"


def _named(hbts, prefix):
    return [device for device in hbts if device.name.startswith(prefix)]


def _emitter_current(devices):
    return " + ".join(f"{_terminal(device, 'ic')} + {_terminal(device, 'ib')}" for device in devices)


def bias_current(point):
    """Collector current of all Q1 instances, taken where it leaves through the emitter of Q2.

    Extraction renumbers devices that are drawn more than once, so the Q1 instances cannot be
    named on the extracted netlist. Q2 is drawn once and keeps its name.
    """
    return f"( {_emitter_current(_named(circuit.hbts(point), 'xq2_'))} )"


def core_current(point):
    """Both branches of the PTAT core, from the mirror output that feeds the VCAS stack.

    The stack's top device and Q2's base take all of that output, and each core branch carries
    1/cas_units of it. The PTAT devices are drawn several times and cannot be named after extraction.
    """
    hbts = circuit.hbts(point)
    feed = f"{_emitter_current(_named(hbts, 'xqcas_1'))} + " + " + ".join(
        _terminal(device, "ib") for device in _named(hbts, "xq2_"))
    return f"( 2*({feed})/{point['pmirror']['cas_units']} )"


def names(point):
    """Control variables that the benches expand, such as $bias_ic."""
    sense = _named(circuit.hbts(point), "xqsense")
    return "\n".join([
        "* bench names: written by lagtune.probes from the design point, do not edit",
        ".control",
        f"set bias_ic = \"{bias_current(point)}\"",
        f"set core_ic = \"{core_current(point)}\"",
        f"set sense_ic = \"( {' + '.join(_terminal(device, 'ic') for device in sense)} )\"",
        ".endc",
        "",
    ])


def _degenerated(point):
    """Emitter nets that reach VSS through one resistor and meet nothing else."""
    devices = circuit.devices(point)
    emitters = {device.nets["e"] for device in devices if device.cell == "npn13G2"}
    found = set()
    for net in emitters - {"VSS"}:
        others = [device for device in devices if net in device.nets.values()
                  and not (device.cell == "npn13G2" and device.nets["e"] == net)]
        if len(others) == 1 and others[0].cell in circuit.RESISTOR_CELLS and "VSS" in others[0].nets.values():
            found.add(net)
    return found


def _collector_emitter(point):
    """One VCE expression for each distinct pair of collector and emitter nets.

    An emitter with its own resistor to VSS, such as each Q1 and QB instance has, is read as VSS,
    since such nets are alike and lose their names in extraction. That is high by the drop across
    the resistor, at most a few tens of millivolts, which is safe for a maximum.
    """
    degenerated = _degenerated(point)
    pairs = {}
    for device in circuit.hbts(point):
        emitter = "VSS" if device.nets["e"] in degenerated else device.nets["e"]
        pairs.setdefault((device.nets["c"], emitter), device.name[1:])
    return pairs


def injector_copy(point):
    """Netlist lines of a copy of RINJECT at a fixed drop, whose current gives its resistance.

    The copy has the kit's model at the run's corner and temperature, so the figure needs no sheet
    resistance from us. A copy driven by the drop itself through a VCVS kept the operating point
    at ss_125 from converging, so it runs at 0.25 V, and the model is linear to 10 ppm between
    0.1 and 0.4 V. In a mismatch run the copy draws its own sample, which adds about 1% to the
    figure's spread.
    """
    size = point["rinject"]
    return ["* copy of RINJECT for the injector current",
            f"vinject_copy inject_copy 0 {COPY_DROP}",
            f"xinject_copy inject_copy 0 0 rppd w={size['w']:g}u l={size['l']:g}u"]


def text(point):
    pairs = _collector_emitter(point)
    lines = [f"* op probes: written by lagtune.probes for {len(pairs)} collector-emitter pairs, do not edit",
             *injector_copy(point),
             ".control",
             f"let inject_ua = (v(vcc) - v(xdut.inject))*(-i(vinject_copy))/{COPY_DROP}*1e6",
             f"let bias_ma = {bias_current(point)}*1000"]

    for (collector, emitter), name in pairs.items():
        lines.append(f"let vce_{name} = {voltage(collector)} - {voltage(emitter)}")

    names = list(pairs.values())
    lines.append(f"let vce_max_v = vce_{names[0]}")
    for name in names[1:]:
        lines += [f"if vce_{name} > vce_max_v", f"let vce_max_v = vce_{name}", "end"]
    hbts = circuit.hbts(point)
    q1 = pairs[(_named(hbts, "xq1_")[0].nets["c"], "VSS")]
    q2 = pairs[tuple(_named(hbts, "xq2_")[0].nets[t] for t in "ce")]
    lines += [f"let vce_q1_v = vce_{q1}", f"let vce_q2_v = vce_{q2}",
              "print bias_ma inject_ua vce_max_v vce_q1_v vce_q2_v", ".endc", ""]
    return "\n".join(lines)


def write(point, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op_probes.inc").write_text(text(point))
    (folder / "names.inc").write_text(names(point))


def main(argv=None):
    return design.command("lagtune.probes", "folder", write, argv)


if __name__ == "__main__":
    sys.exit(main())

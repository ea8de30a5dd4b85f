"""The devices of the LNA and their nets, from the design point."""

from dataclasses import dataclass, field

PORTS = ("RFIN", "RFOUT", "VCC", "VSS")

# Terminal order of the kit's subcircuits
TERMINALS = {
    "npn13G2": ("c", "b", "e", "bn"),
    "rppd": ("1", "2", "bn"),
    "rsil": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
    "cap_cmim": ("PLUS", "MINUS"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
}
RESISTOR_CELLS = ("rppd", "rsil", "rhigh")


@dataclass
class Device:
    name: str
    cell: str
    nets: dict
    params: dict = field(default_factory=dict)
    group: str = ""

    def pins(self):
        return [self.nets[t] for t in TERMINALS[self.cell]]


def _um(value):
    return f"{value:g}u"


def _hbt(name, section, c, b, e, group):
    return Device(name, "npn13G2", {"c": c, "b": b, "e": e, "bn": "VSS"},
                  {"Nx": section["nx"], "le": "0.9u", "we": "0.07u"}, group)


def _resistor(name, section, a, b, group, cell="rppd"):
    return Device(name, cell, {"1": a, "2": b, "bn": "VSS"},
                  {"w": _um(section["w"]), "l": _um(section["l"])}, group)


def _capacitors(name, section, top, bottom, group):
    return [Device(f"{name}_{k}", "cap_cmim", {"PLUS": top, "MINUS": bottom},
                   {"w": _um(section["w"]), "l": _um(section["l"])}, group)
            for k in range(1, section["pieces"] + 1)]


def _mos(name, cell, section, d, g, s, b, group, units=1):
    return Device(name, cell, {"d": d, "g": g, "s": s, "b": b},
                  {"w": _um(section["w"] * units), "l": _um(section["l"]), "ng": section["ng"] * units},
                  group)


def devices(design):
    d = design
    out = []

    # RF core
    for k in range(1, d["q1"]["instances"] + 1):
        emitter = f"e1_{k}" if "re" in d else "VSS"
        out.append(_hbt(f"xq1_{k}", d["q1"], "mid", "base", emitter, "core"))
        if "re" in d:
            out.append(_resistor(f"xre_{k}", d["re"], emitter, "VSS", "core"))
    for k in range(1, d["q2"]["instances"] + 1):
        out.append(_hbt(f"xq2_{k}", d["q2"], "out", "vcas", "mid", "core"))
    out.append(_resistor("xrl", d["rl"], "VCC", "out", "core"))
    out.append(_resistor("xrf", d["rf"], "out", "fb", "core"))

    # DC blocks, bottom plates (MINUS) away from the base of Q1
    out += _capacitors("xcf", d["cf"], "base", "fb", "core")
    out += _capacitors("xcin", d["cin"], "base", "RFIN", "core")
    out += _capacitors("xcout", d["cout"], "out", "RFOUT", "core")

    # Output loss below the band, where the CF feedback turns capacitive and K falls under 1
    out.append(_resistor("xrstab", d["rstab"], "RFOUT", "VSS", "core"))

    # Reference for Q1, with base-current compensation
    reference_emitter = "er" if "rer" in d else "VSS"
    for k in range(1, d["qr"]["instances"] + 1):
        out.append(_hbt(f"xqr_{k}", d["qr"], "vref", "qrb", reference_emitter, "bias"))
    if "rer" in d:
        out.append(_resistor("xrer", d["rer"], "er", "VSS", "bias"))
    out.append(_resistor("xrbc", d["rbc"], "vref", "qrb", "bias"))
    out.append(_resistor("xrb", d["rb"], "vref", "base", "bias"))
    out += _capacitors("xcref", d["cref"], "vref", "VSS", "bias")

    # Cascode bias, two VBE at the current density of Q2
    out.append(_resistor("xrcas", d["rcas"], "vcas", "cas1", "bias"))
    out.append(_hbt("xqcas_1", d["qcas"], "cas1", "cas1", "stack", "bias"))
    out.append(_hbt("xqcas_2", d["qcas"], "stack", "stack", "VSS", "bias"))
    out += _capacitors("xccas", d["ccas"], "vcas", "VSS", "bias")

    # PTAT core
    mirror = d["pmirror"]
    out.append(_mos("xp1", "sg13_hv_pmos", mirror, "vpg", "vpg", "VCC", "VCC", "ptat"))
    out.append(_mos("xp2", "sg13_hv_pmos", mirror, "qa", "vpg", "VCC", "VCC", "ptat"))
    out.append(_mos("xn1", "sg13_hv_nmos", d["ncascode"], "vpg", "vcas", "qbc", "VSS", "ptat"))
    for k in range(1, d["qa"]["instances"] + 1):
        out.append(_hbt(f"xqa_{k}", d["qa"], "qa", "qa", "VSS", "ptat"))
    # One PTAT resistor beside each QB instance, so that each carries its own instance's current
    # and the route of qbe between them carries little. With a net of its own for each
    # emitter, gmin and source stepping found no operating point at slow_fast_125.
    for k in range(1, d["qb"]["instances"] + 1):
        out.append(_hbt(f"xqb_{k}", d["qb"], "qbc", "qa", "qbe", "ptat"))
        out.append(_resistor(f"xrptat_{k}", d["rptat"], "qbe", "VSS", "ptat"))

    # Mirror outputs
    out.append(_mos("xp3", "sg13_hv_pmos", mirror, "vref", "vpg", "VCC", "VCC", "ptat",
                    mirror["ref_units"]))
    out.append(_mos("xp4", "sg13_hv_pmos", mirror, "vcas", "vpg", "VCC", "VCC", "ptat",
                    mirror["cas_units"]))

    # Bias servo. The pair compares the drop across RL, sensed through RSENSE, with the drop
    # that one PTAT unit makes across RSET and a VBE multiplier, and the injector adds current
    # into vref.
    out.append(_mos("xp5", "sg13_hv_pmos", mirror, "nsink", "vpg", "VCC", "VCC", "servo",
                    mirror["sink_units"]))
    out.append(_mos("xns1", "sg13_hv_nmos", d["sink"], "nsink", "nsink", "VSS", "VSS", "servo"))
    out.append(_mos("xns2", "sg13_hv_nmos", d["sink"], "set", "nsink", "VSS", "VSS", "servo"))
    out.append(_resistor("xrset", d["rset"], "VCC", "seth", "servo"))
    out.append(_hbt("xqvbe", d["qvbe"], "seth", "vbeb", "set", "servo"))
    out.append(_resistor("xrvbe_top", d["rvbe_top"], "seth", "vbeb", "servo"))
    out.append(_resistor("xrvbe_bottom", d["rvbe_bottom"], "vbeb", "set", "servo"))
    out.append(_resistor("xrsense", d["rsense"], "out", "sense", "servo"))
    out.append(_mos("xnt", "sg13_hv_nmos", d["servo_tail"], "tail", "nsink", "VSS", "VSS", "servo"))
    out.append(_mos("xna", "sg13_hv_nmos", d["servo_pair"], "pd", "set", "tail", "VSS", "servo"))
    out.append(_mos("xnb", "sg13_hv_nmos", d["servo_pair"], "servo", "sense", "tail", "VSS", "servo"))
    out.append(_mos("xpa", "sg13_hv_pmos", d["servo_load"], "pd", "pd", "VCC", "VCC", "servo"))
    out.append(_mos("xpb", "sg13_hv_pmos", d["servo_load"], "servo", "pd", "VCC", "VCC", "servo"))

    # Integrator with a zero, set above the Miller pole that CF makes at the base of Q1
    out.append(_resistor("xrzero", d["rzero"], "servo", "zero", "servo"))
    out += _capacitors("xccomp", d["ccomp"], "zero", "VSS", "servo")
    out.append(_mos("xpi", "sg13_hv_pmos", d["injector"], "vref", "servo", "inject", "VCC", "servo"))
    out.append(_resistor("xrinject", d["rinject"], "VCC", "inject", "servo"))

    # Start-up path
    out.append(_mos("xsp", "sg13_hv_pmos", d["startup_pullup"], "su", "VSS", "VCC", "VCC", "startup"))
    out.append(_hbt("xqsense", d["qsense"], "su", "qa", "VSS", "startup"))
    if "startup_inject" in d:
        out.append(_mos("xsi", "sg13_hv_nmos", d["startup_inject"], "vpg", "su", "VSS", "VSS", "startup"))
    return out


def hbts(design):
    return [device for device in devices(design) if device.cell == "npn13G2"]

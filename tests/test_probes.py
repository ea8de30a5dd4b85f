import re

import pytest

from conftest import CASES, ROOT, case, merged, ngspice, run_module, single_thread, write_point
from lagtune import circuit

TERMINAL = re.compile(r"@q\.xdut\.(\w+)\.qnpn13g2\[(\w+)\]")
INJECT_DROP = 0.2


def generate(point_file, folder):
    result = run_module("lagtune.probes", point_file, folder)
    assert result.returncode == 0, result.stderr
    return (folder / "op_probes.inc").read_text(), (folder / "names.inc").read_text()


def terms(text, pattern):
    match = re.search(pattern, text, re.MULTILINE)
    assert match, pattern
    return TERMINAL.findall(match.group(1))


@pytest.fixture(params=[(1, 1), (2, 1), (3, 2), (7, 1)])
def instances_point(request, tmp_path):
    q1, q2 = request.param
    if (q1, q2) == (3, 2):
        point = case("lna_q1_three.toml")
    else:
        point = merged({"q1": {"instances": q1}, "q2": {"instances": q2}})
    assert (point["q1"]["instances"], point["q2"]["instances"]) == (q1, q2)
    return write_point(tmp_path / "point" / "lna.toml", point), point


# The bias is read where all of Q1's collector current leaves through Q2, whatever K1 is
def test_bias_reads_every_q2_instance_and_no_other(instances_point, tmp_path):
    path, point = instances_point
    probes, names = generate(path, tmp_path / "benches")
    wanted = [(f"xq2_{k}", terminal) for k in range(1, point["q2"]["instances"] + 1)
              for terminal in ("ic", "ib")]

    assert terms(probes, r"^let bias_ma = \((.*)\)\*1000$") == wanted
    assert terms(names, r'^set bias_ic = "\((.*)\)"$') == wanted


def test_core_current_is_the_stack_feed_over_the_mirror_ratio(instances_point, tmp_path):
    path, point = instances_point
    _, names = generate(path, tmp_path / "benches")
    wanted = [("xqcas_1", "ic"), ("xqcas_1", "ib")] + [
        (f"xq2_{k}", "ib") for k in range(1, point["q2"]["instances"] + 1)]
    assert terms(names, r'^set core_ic = "\((.*)\)"$') == wanted
    assert re.search(rf'^set core_ic = "\( 2\*\(.*\)/{point["pmirror"]["cas_units"]} \)"$', names, re.MULTILINE)
    assert terms(names, r'^set sense_ic = "\((.*)\)"$') == [("xqsense", "ic")]


def test_every_collector_enters_the_greatest_vce(instances_point, tmp_path):
    path, point = instances_point
    probes, _ = generate(path, tmp_path / "benches")
    defined = dict(re.findall(r"^let vce_(\w+) = (.*)$", probes, re.MULTILINE))
    compared = set(re.findall(r"^let vce_max_v = vce_(\w+)$", probes, re.MULTILINE))
    assert compared == set(defined) - {"max_v", "q1_v", "q2_v"}

    collectors = {device.nets["c"].lower() for device in circuit.hbts(point)}
    read = {re.match(r"v\(xdut\.(\w+)\)", expression).group(1)
            for name, expression in defined.items() if name in compared}
    assert read == collectors
    assert defined["q1_1"] == "v(xdut.mid) - 0"


# The op bench with the generated probes, on kit HBTs of three Q1 and two Q2 instances
def run_op(folder, held=None, **params):
    point = case("lna_q1_three.toml")
    generate(write_point(folder / "point" / "lna.toml", point), folder)
    cell = (CASES / "cascode_lna.sp").read_text()
    for name, value in params.items():
        cell, count = re.subn(rf"\b{name}=[\d.]+", f"{name}={value}", cell, count=1)
        assert count == 1, name

    # Every other net that a VCE probe reads is held by a source, at 0 V unless named
    driven = set(re.findall(r"(?m)^v\w+ (\w+) VSS ", cell)) | {"mid", "VSS"}
    nets = {device.nets[terminal] for device in circuit.hbts(point) for terminal in "ce"}
    held = held or {}
    assert set(held) <= nets - driven
    sources = [f"vhold_{net} {net} VSS {held.get(net, 0)}" for net in sorted(nets - driven)]
    sources.append(f"vhold_inject inject VSS {3.3 - INJECT_DROP}")
    cell = cell.replace(".ends lna", "\n".join(sources + [".ends lna"]))

    bench = (ROOT / "benches" / "op.sp").read_text()
    assert "$ROOT/build/benches/op_probes.inc" in bench
    bench = bench.replace("$ROOT/build/benches/", f"{folder}/").replace("{vdd}", "3.3")
    title, body = bench.split("\n", 1)
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE)

    # Node voltages and the Q1 current from the cell's own sources, to judge the probes by
    check = "\n".join([".control",
                       "let mid_v = v(xdut.mid)",
                       "let out_v = v(xdut.out)",
                       "let q1_ma = -(i(v.xdut.vout) + i(v.xdut.vcas))*1000",
                       "print mid_v out_v q1_ma",
                       ".endc",
                       ".end"])
    deck = "\n".join([title, ".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ", ".temp 27", cell, body, check])
    return ngspice(folder / "run", single_thread(deck))


def test_vce_max_picks_q2(tmp_path):
    values = run_op(tmp_path / "op", cascode_v=1.6, out_v=2.4)
    assert values["vce_q2_v"] > values["vce_q1_v"] + 0.3
    assert values["vce_max_v"] == values["vce_q2_v"]
    assert values["vce_q2_v"] == pytest.approx(values["out_v"] - values["mid_v"], abs=1e-6)


def test_vce_max_picks_q1(tmp_path):
    values = run_op(tmp_path / "op", cascode_v=2.3, out_v=2.4)
    assert values["vce_q1_v"] > values["vce_q2_v"] + 0.3
    assert values["vce_max_v"] == values["vce_q1_v"]
    assert values["vce_q1_v"] == pytest.approx(values["mid_v"], abs=1e-6)


def test_vce_max_reaches_the_last_hbt(tmp_path):
    last = circuit.hbts(case("lna_q1_three.toml"))[-1]
    values = run_op(tmp_path / "op", held={last.nets["c"]: 2.5})
    assert values["vce_max_v"] == pytest.approx(2.5, abs=1e-6)
    assert values["vce_q2_v"] < 2.0


def test_bias_is_the_collector_current_of_q1(tmp_path):
    values = run_op(tmp_path / "op")
    assert values["q1_ma"] > 1.0
    assert values["bias_ma"] == pytest.approx(values["q1_ma"], rel=1e-3)


def test_injector_current_against_the_drawn_resistance(tmp_path):
    values = run_op(tmp_path / "op")

    # RINJECT of 1 by 6 um at 27 C from resistors_mod.lib: rsh 260 ohm/sq over a width of
    # w + 0.006 um (weff) + 0.006 um (xw), and rzspec/w = 35 ohm at each head, 1611.5 ohm in all
    resistance = 260 * 6 / (1 + 0.006 + 0.006) + 2 * 35e-6 / 1e-6
    assert values["inject_ua"] == pytest.approx(INJECT_DROP / resistance * 1e6, rel=1e-3)

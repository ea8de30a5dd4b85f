# Bench currents read from named devices, against the devices they stand for
import pytest

from conftest import committed, ngspice, single_thread
from lagtune import circuit, netlist, probes


def direct_sum(devices):
    return " + ".join(f"@q.xdut.{device.name}.qnpn13g2[ic]" for device in devices)


@pytest.fixture(scope="module")
def schematic_op(tmp_path_factory):
    point = committed()
    hbts = circuit.hbts(point)
    q1 = [device for device in hbts if device.name.startswith("xq1_")]
    core = [device for device in hbts if device.name.startswith(("xqa_", "xqb_"))]
    deck = "\n".join([
        "* bench currents at tt_27",
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        ".lib cornerHBT.lib hbt_typ",
        ".temp 27",
        netlist.text(point),
        "xdut rfin rfout vcc 0 lna",
        "vdd vcc 0 3.3",
        "rin rfin 0 50",
        "rout rfout 0 50",
        "ikick vcc xdut.set dc 0",
        ".control",
        "op",
        f"let bias_read = {probes.bias_current(point)}",
        f"let bias_direct = {direct_sum(q1)}",
        f"let core_read = {probes.core_current(point)}",
        f"let core_direct = {direct_sum(core)}",
        "print bias_read bias_direct core_read core_direct",
        "let drop_full = v(vcc) - v(xdut.out)",
        "let bias_full = bias_direct",
        "alter ikick dc 5u",
        "op",
        f"let drop_low = v(vcc) - v(xdut.out)",
        f"let bias_low = {direct_sum(q1)}",
        "let drop_ratio = drop_low/op1.drop_full",
        "let bias_ratio = bias_low/op1.bias_full",
        "print drop_ratio bias_ratio",
        ".endc",
        ".end",
    ])
    return ngspice(tmp_path_factory.mktemp("currents"), single_thread(deck))


def test_bias_at_q2_is_the_collector_current_of_q1(schematic_op):
    assert schematic_op["bias_direct"] > 4e-3
    assert schematic_op["bias_read"] == pytest.approx(schematic_op["bias_direct"], rel=1e-3)


# The mirror ratio stands in for the core devices, which extraction cannot name
def test_core_from_the_stack_feed_is_within_3_percent(schematic_op):
    assert schematic_op["core_direct"] > 20e-6
    assert schematic_op["core_read"] == pytest.approx(schematic_op["core_direct"], rel=0.03)


def test_core_read_would_catch_a_missing_factor_of_two(schematic_op):
    assert abs(schematic_op["core_read"] / 2 / schematic_op["core_direct"] - 1) > 0.3


# The startup and restart benches read the bias as the drop across RL. The kick moves the
# servo's set point, since the servo would hold the bias against a kick anywhere else.
def test_rl_drop_follows_the_bias(schematic_op):
    assert abs(schematic_op["bias_ratio"] - 1) > 0.005
    assert schematic_op["drop_ratio"] == pytest.approx(schematic_op["bias_ratio"], rel=2e-3)

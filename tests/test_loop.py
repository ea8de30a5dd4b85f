import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, PRINTED, ROOT, kit_root
from lagtune import loop

SERVO = CASES / "loop" / "servo.spice"

# Two-pole loop of the servo case: T = A0 / ((1 + jf/f1) (1 + jf/f2)). |T| = 1 where
# u = f^2 solves u^2 / (f1 f2)^2 + u (1/f1^2 + 1/f2^2) + 1 - A0^2 = 0.
A0 = 1000.0
F1 = 1e3
F2 = 1e6


def two_pole_crossover(a0, f1, f2):
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - a0 ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def two_pole_margin(a0, f1, f2):
    crossover = two_pole_crossover(a0, f1, f2)
    return 180 - math.degrees(math.atan(crossover / f1) + math.atan(crossover / f2))


def sweep(stop=1e9):
    return 1e3 * 10 ** (np.arange(round(50 * math.log10(stop / 1e3)) + 1) / 50)


def two_pole(frequency, a0=A0, f1=F1, f2=F2):
    return a0 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


# Figures from arrays
def test_two_pole_figures_match_the_closed_form():
    frequency = sweep()
    found = loop.figures(frequency, two_pole(frequency))
    assert found["loop_gain_db"] == pytest.approx(20 * math.log10(A0 / abs((1 + 1j) * (1 + 1e-3j))), abs=1e-6)
    assert found["crossover_khz"] == pytest.approx(two_pole_crossover(A0, F1, F2) / 1e3, rel=0.01)
    assert found["phase_margin_deg"] == pytest.approx(two_pole_margin(A0, F1, F2), abs=0.5)
    assert two_pole_margin(A0, F1, F2) == pytest.approx(51.9, abs=0.05)


def test_the_return_ratio_is_minus_the_returned_over_the_injected():
    assert loop.return_ratio([-2 + 1j], [1 + 0j])[0] == pytest.approx(2 - 1j)


@pytest.mark.parametrize("gain_db, passes", [(0.1, True), (-0.1, False)])
def test_loop_gain_at_1_khz_at_its_limit(gain_db, passes):
    frequency = sweep()
    # A pole at 100 MHz leaves |T| at 1 kHz at A0 to within 1e-9 dB.
    ratio = two_pole(frequency, 10 ** (gain_db / 20), 1e8, 1e12)
    if passes:
        assert loop.figures(frequency, ratio)["loop_gain_db"] == pytest.approx(gain_db, abs=1e-6)
    else:
        with pytest.raises(loop.LoopError, match="not above 0 dB"):
            loop.figures(frequency, ratio)


@pytest.mark.parametrize("bandwidth, passes", [(95e6, True), (105e6, False)])
def test_crossover_at_the_100_mhz_limit(bandwidth, passes):
    # One pole at 10 kHz and a second one far off: |T| crosses 0 dB at about A0 f1.
    frequency = sweep()
    ratio = two_pole(frequency, bandwidth / 1e4, 1e4, 1e15)
    if passes:
        assert loop.figures(frequency, ratio)["crossover_khz"] == pytest.approx(bandwidth / 1e3, rel=0.01)
    else:
        with pytest.raises(loop.LoopError, match="no crossover"):
            loop.figures(frequency, ratio)


def test_a_rise_above_100_mhz_is_left_out():
    frequency = sweep()
    ratio = two_pole(frequency)
    artefact = np.where(frequency > 100e6, 10.0 + 0j, ratio)
    assert loop.figures(frequency, artefact) == loop.figures(frequency, ratio)


def test_a_second_and_third_crossing_fail():
    # A resonance of Q = 20 at 5 MHz lifts the -14 dB there to about +12 dB.
    frequency = sweep()
    ratio = two_pole(frequency, 1000, 1e3, 1e15)
    x = frequency / 5e6
    ratio = ratio / (1 - x ** 2 + 1j * x / 20)
    with pytest.raises(loop.LoopError, match="crosses 0 dB 3 times"):
        loop.figures(frequency, ratio)


def test_positive_feedback_fails():
    frequency = sweep()
    with pytest.raises(loop.LoopError, match="sign is wrong"):
        loop.figures(frequency, -two_pole(frequency))


def test_not_a_number_fails():
    frequency = sweep()
    ratio = two_pole(frequency)
    ratio[100] = complex(math.nan, 0)
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.figures(frequency, ratio)
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.figures(frequency, loop.return_ratio(-ratio, np.where(frequency > 1e6, 0, 1)))


def test_a_sweep_from_elsewhere_than_1_khz_fails():
    frequency = sweep()[1:]
    with pytest.raises(loop.LoopError, match="not 1000 Hz"):
        loop.figures(frequency, two_pole(frequency))


# The wrdata table
NAMES = loop.vectors("sense")
HEADER = " frequency re(v(xdut.sense)) im(v(xdut.sense)) re(v(xdut.sense_break)) im(v(xdut.sense_break))\n"


def write(path, text):
    path.write_text(text)
    return path


def test_a_table_reads_back_as_complex_voltages(tmp_path):
    table = write(tmp_path / "loop.data", HEADER + " 1e3 0.5 -0.1 -0.5 -0.1\n 2e3 0.4 -0.2 -0.6 -0.2\n")
    frequency, (sense, broken) = loop.read_table(table, NAMES)
    assert list(frequency) == [1e3, 2e3]
    assert sense[1] == 0.4 - 0.2j
    assert broken[0] == -0.5 - 0.1j


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency re(v(xdut.sense)) im(v(xdut.sense))\n 1e3 1 0\n 2e3 1 0\n", "columns"),
    (HEADER + " 1e3 0.5 -0.1 -0.5 -0.1\n 2e3 0.4 x -0.6 -0.2\n", "not a row of numbers"),
    (HEADER + " 1e3 0.5 -0.1 -0.5 -0.1\n 2e3 0.4 -0.2 -0.6\n", "4 columns, not 5"),
    (HEADER + " 1e3 0.5 -0.1 -0.5 -0.1\n 2e3 nan -0.2 -0.6 -0.2\n", "not finite"),
    (HEADER + " 1e3 0.5 -0.1 -0.5 -0.1\n", "fewer than two"),
    (HEADER + " 2e3 0.5 -0.1 -0.5 -0.1\n 1e3 0.4 -0.2 -0.6 -0.2\n", "not positive and rising"),
])
def test_a_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.read_table(write(tmp_path / "loop.data", text), NAMES)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="no table"):
        loop.read_table(tmp_path / "loop.data", NAMES)


# The netlist rewrite
SCHEMATIC = [
    "rsense RFOUT sense 20k",
    "xnb servo_n sense tail VSS sg13_hv_nmos w=2u l=1u ng=1 m=1",
    "xnr servo vref tail VSS sg13_hv_nmos w=2u l=1u ng=1 m=1",
    "xpi RFOUT servo VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=1",
]
EXTRACTED = [
    "X3 servo_n__a_10_20t1 SENSE__x1 tail__a_5_5t0 VSS__label3xt4 sg13_hv_nmos ad=0.34p pd=2.68u\n"
    "+ as=0.34p ps=2.68u w=1u l=1u pre_layout=0",
    "X7 servo_n__a_10_20t2 sense__x2 tail__a_5_5t1 VSS__label3xt5 sg13_hv_nmos ad=0.34p pd=2.68u "
    "as=0.34p ps=2.68u w=1u l=1u pre_layout=0",
    "X8 servo__a_1_1t0 vref__a_400_14640t4 tail__a_5_5t2 VSS__label3xt6 sg13_hv_nmos w=2u l=1u",
    "Rw1 RFOUT__label1xn7 SENSE__x1 20000",
    "Rw2 SENSE__x1 sense__x2 12.5",
]


def netlist(body, ends=".ends"):
    return "\n".join(["* lna", ".subckt lna RFIN RFOUT VCC VSS", *body, ends]) + "\n"


def gates(text):
    """Gate net of each sg13_hv_nmos line, by instance name, with continuations joined."""
    joined = text.replace("\n+", " ")
    return {line.split()[0]: line.split()[2] for line in joined.splitlines()
            if line[:1] in "xX" and "sg13_hv_nmos" in line}


@pytest.mark.parametrize("order", [1, -1])
def test_a_schematic_netlist_is_broken_at_the_gate_of_xnb(order):
    text, cut = loop.break_loop(netlist(SCHEMATIC[::order]))
    assert cut.net == "sense" and cut.devices == ["xnb"]
    assert gates(text) == {"xnb": "sense_break", "xnr": "vref"}
    lines = text.splitlines()
    assert lines[-2:] == ["vbreak sense sense_break dc 0 ac 1", ".ends"]
    assert "rsense RFOUT sense 20k" in lines


@pytest.mark.parametrize("order, first", [(1, "SENSE__x1"), (-1, "sense__x2")])
def test_an_extracted_netlist_is_broken_at_both_fingers(order, first):
    text, cut = loop.break_loop(netlist(EXTRACTED[::order], ".ends lna"))
    assert cut.net == first
    assert sorted(cut.devices) == ["X3", "X7"]
    assert gates(text) == {"X3": "sense_break", "X7": "sense_break", "X8": "vref__a_400_14640t4"}
    assert "pre_layout=0" in next(line for line in text.splitlines() if line.startswith("X3 "))
    assert not any(line.startswith("+") for line in text.splitlines())
    assert text.splitlines()[-2:] == [f"vbreak {first} sense_break dc 0 ac 1", ".ends lna"]


def test_the_vectors_name_the_net_as_ngspice_does():
    assert loop.vectors("SENSE__x1") == ["xdut.sense__x1", "xdut.sense_break"]


def test_a_netlist_without_a_sense_gate_fails():
    body = [line for line in SCHEMATIC if not line.startswith("xnb")]
    with pytest.raises(loop.LoopError, match="no sg13_hv_nmos"):
        loop.break_loop(netlist(body))


def test_a_sense_that_reaches_only_the_gate_fails():
    body = [line for line in SCHEMATIC if not line.startswith("rsense")]
    with pytest.raises(loop.LoopError, match="would float"):
        loop.break_loop(netlist(body))


def test_a_sense_gate_outside_the_lna_is_not_taken():
    other = ".subckt other a b\nxnb a sense b b sg13_hv_nmos w=1u l=1u\nr1 sense a 1k\n.ends\n"
    text = other + netlist(SCHEMATIC[2:])
    with pytest.raises(loop.LoopError, match="no sg13_hv_nmos"):
        loop.break_loop(text)


def test_an_unparsed_mos_line_fails():
    with pytest.raises(loop.LoopError, match="not 'name d g s b"):
        loop.break_loop(netlist(SCHEMATIC + ["xbad servo sense sg13_hv_nmos w=1u"]))


# The command
def signoff_environment(folder, netlist_path):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    header = write(folder / "header.spice", "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        ".option seed=1",
        ".temp 27",
        ".param vdd=3.3",
        "",
    ]))
    return dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist_path), SIGNOFF_CORNER="tt_27", SIGNOFF_TEMP="27",
                SIGNOFF_VDD="3.3", SIGNOFF_SEED="1", SIGNOFF_PROCESS="tt")


def run_bench(environment):
    return subprocess.run([sys.executable, "-m", "lagtune.loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_the_servo_case_gives_the_hand_margin_in_ngspice(tmp_path):
    cells = write(tmp_path / "cells.spice", SERVO.read_text())
    result = run_bench(signoff_environment(tmp_path, cells))
    assert result.returncode == 0, result.stderr + (tmp_path / loop.LOG).read_text()[-2000:]
    printed = {match.group(1): float(match.group(2))
               for match in map(PRINTED.match, result.stdout.splitlines()) if match}
    assert set(printed) == {"loop_gain_db", "crossover_khz", "phase_margin_deg"}
    assert printed["phase_margin_deg"] == pytest.approx(two_pole_margin(A0, F1, F2), abs=2)
    assert printed["crossover_khz"] == pytest.approx(two_pole_crossover(A0, F1, F2) / 1e3, rel=0.01)
    assert printed["loop_gain_db"] == pytest.approx(20 * math.log10(abs(two_pole(1e3))), abs=0.05)


def test_an_ngspice_error_fails_the_command(tmp_path):
    text = SERVO.read_text().replace("159.15494309p", "{undefined_capacitance}")
    cells = write(tmp_path / "cells.spice", text)
    result = run_bench(signoff_environment(tmp_path, cells))
    assert result.returncode != 0
    assert "ngspice exit" in result.stderr
    assert "_deg" not in result.stdout


def test_the_command_fails_without_its_environment(tmp_path):
    environment = signoff_environment(tmp_path, tmp_path / "cells.spice")
    del environment["SIGNOFF_NETLIST"]
    result = run_bench(environment)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST not set" in result.stderr


def test_the_command_fails_on_a_missing_netlist(tmp_path):
    result = run_bench(signoff_environment(tmp_path, tmp_path / "cells.spice"))
    assert result.returncode != 0
    assert "no netlist" in result.stderr


def test_an_unsolvable_operating_point_fails_the_command(tmp_path):
    # 1 + v(n)^2 into 1 ohm has no real solution (review R27)
    text = SERVO.read_text().replace(".ends lna", "rn n VSS 1\nbn VSS n i = 1 + v(n, VSS)*v(n, VSS)\n.ends lna")
    cells = write(tmp_path / "cells.spice", text)
    result = run_bench(signoff_environment(tmp_path, cells))
    assert result.returncode != 0
    assert "the operating point did not converge" in (tmp_path / loop.LOG).read_text()
    assert "_deg" not in result.stdout

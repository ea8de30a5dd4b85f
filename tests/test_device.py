import math
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT, committed, ngspice, single_thread
from lagtune import circuit, device, netlist, optimum

CASE = CASES / "device" / "table.csv"


@pytest.fixture(scope="module")
def rows():
    return device.read_table()


# The committed table
def test_the_table_is_up_to_date_with_the_models_and_the_generator():
    assert device.table_digest(device.TABLE) == device.model_hash(device.models_dir())


def test_the_table_holds_every_corner_and_emitter_count(rows):
    for corner in device.read_corners():
        for nx in device.NX:
            assert len(device.sweep(rows, corner.name, nx)) == len(device.DENSITIES)


def test_transit_frequency_against_gm_over_the_capacitances(rows):
    # One point of the typical sweep, the one nearest the NFmin optimum
    sweep = device.sweep(rows, "tt_27", 1)
    noise, _ = optimum.optima(rows, "tt_27", 1)
    row = min(sweep, key=lambda r: abs(math.log(r["density_ma_um2"] / noise.density)))
    by_capacitance = row["gm_s"] / (2 * math.pi * (row["cpi_f"] + row["cmu_f"])) / 1e9
    assert row["ft_ghz"] == pytest.approx(by_capacitance, rel=0.25)


def test_nfmin_at_the_optimum_against_equation_3_3_4(rows):
    # F = 1 + rb/Rs + 1/(2 gm Rs) + gm Rs/(2 beta), the last term as in equation 3.3.3, has its
    # least value 1 + sqrt((1 + 2 gm rb)/beta) at Rs = sqrt(beta (1 + 2 gm rb))/gm.
    sweep = device.sweep(rows, "tt_27", 1)
    noise, _ = optimum.optima(rows, "tt_27", 1)
    row = min(sweep, key=lambda r: abs(math.log(r["density_ma_um2"] / noise.density)))
    gm, rb, beta = row["gm_s"], row["rb_ohm"], row["beta"]
    least = 1 + math.sqrt((1 + 2 * gm * rb) / beta)
    resistance = math.sqrt(beta * (1 + 2 * gm * rb)) / gm
    worked = 1 + rb / resistance + 1 / (2 * gm * resistance) + gm * resistance / (2 * beta)
    assert worked == pytest.approx(least, rel=1e-12)
    assert row["nfmin_db"] == pytest.approx(10 * math.log10(least), abs=0.5)

    # At a quarter of a dB, 0.5 dB would pass a doubled F - 1, so F - 1 is held within a factor
    # of 2 as well.
    excess = 10 ** (row["nfmin_db"] / 10) - 1
    assert 0.5 < excess / (least - 1) < 2


def test_the_optimum_source_resistance_at_the_first_design_point(rows, tmp_path):
    """Review R1: at the current of the first design point, Q1's optimum source resistance
    is far above 50 ohm, within the 130 to 280 ohm that the review worked out."""
    point = committed()
    q1 = [d for d in circuit.hbts(point) if d.name.startswith("xq1_")]
    emitters = sum(d.params["Nx"] for d in q1)
    deck = "\n".join([
        "* Q1 current at tt_27",
        ".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
        ".lib cornerHBT.lib hbt_typ", ".temp 27",
        netlist.text(point),
        "xdut rfin rfout vcc 0 lna", "vdd vcc 0 3.3", "rin rfin 0 50", "rout rfout 0 50",
        ".control", "op",
        "let q1_a = " + " + ".join(f"@q.xdut.{d.name}.qnpn13g2[ic]" for d in q1),
        "print q1_a", ".endc", ".end",
    ])
    current = ngspice(tmp_path, single_thread(deck))["q1_a"]
    density = current * 1e3 / (emitters * device.EMITTER_UM2)

    sweep = device.sweep(rows, "tt_27", 10)
    log_density = [math.log(r["density_ma_um2"]) for r in sweep]
    real = np.interp(math.log(density), log_density, [r["zopt_re_ohm"] for r in sweep])
    resistance = real * 10 / emitters
    assert 130 <= resistance <= 280, f"{resistance:.0f} ohm at {density:.2f} mA/um2"


# Reading the table
def copy_case(tmp_path, edit=None):
    path = tmp_path / "table.csv"
    shutil.copy(CASE, path)
    if edit:
        path.write_text(edit(path.read_text()))
    return path


def test_the_small_case_is_read():
    rows = device.read_table(CASE)
    assert [row["nx"] for row in rows] == [1, 1, 1]
    assert rows[0]["corner"] == "tt_27"


def test_a_missing_table_stops(tmp_path):
    with pytest.raises(device.DeviceError, match="no characterisation table"):
        device.read_table(tmp_path / "absent.csv")


def test_a_garbled_row_stops(tmp_path):
    path = copy_case(tmp_path, lambda text: text.replace("0.714194", "0.71x194"))
    with pytest.raises(device.DeviceError, match="garbled"):
        device.read_table(path)


def test_a_missing_column_stops(tmp_path):
    def drop_ft(text):
        lines = text.splitlines()
        header = lines[1].split(",")
        index = header.index("ft_ghz")
        return "\n".join([lines[0]] + [",".join(f for k, f in enumerate(line.split(",")) if k != index)
                                       for line in lines[1:]]) + "\n"
    with pytest.raises(device.DeviceError, match="no column ft_ghz"):
        device.read_table(copy_case(tmp_path, drop_ft))


def test_a_corner_outside_the_limits_file_stops(tmp_path):
    path = copy_case(tmp_path, lambda text: text.replace("\ntt_27,1,0.721868", "\ntt_99,1,0.721868"))
    with pytest.raises(device.DeviceError, match="'tt_99' is not in"):
        device.read_table(path)


def test_the_kit_nokit_is_refused(tmp_path):
    limits = tmp_path / "lna.limits.toml"
    limits.write_text(device.LIMITS.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(device.DeviceError, match="kit 'nokit'"):
        device.read_corners(limits)


# The extractions, on figures worked out here
def test_noise_parameters_come_back_from_their_own_noise_factors():
    f_min, rn, y_opt = 1.2, 30.0, complex(0.01, -0.005)
    admittances = [1 / (complex(a, b) * 80) for a, b in device.SOURCES]
    factors = [f_min + rn / y.real * abs(y - y_opt) ** 2 for y in admittances]
    found = device.noise_parameters(admittances, factors)
    assert found[0] == pytest.approx(f_min, rel=1e-9)
    assert found[1] == pytest.approx(rn, rel=1e-9)
    assert found[2] == pytest.approx(y_opt, rel=1e-9)


def test_noise_factors_that_no_two_port_gives_are_refused():
    admittances = [1 / (complex(a, b) * 80) for a, b in device.SOURCES]
    factors = [1.2, 1.3, 1.25, 1.9, 1.1, 1.4]
    with pytest.raises(device.DeviceError):
        device.noise_parameters(admittances, factors)


def test_transit_frequency_of_a_single_pole():
    # beta0 = 700 with its pole at 0.4 GHz gives fT = 280 GHz
    frequency = np.logspace(8, 12.5, 91)
    h21 = 700 / np.abs(1 + 1j * frequency / 0.4e9)
    assert device.transit_frequency(frequency, h21) == pytest.approx(280e9, rel=0.01)


def test_a_gain_that_never_falls_at_20_db_a_decade_is_refused():
    frequency = np.logspace(8, 12, 41)
    with pytest.raises(device.DeviceError, match="20 dB a decade"):
        device.transit_frequency(frequency, np.full_like(frequency, 50.0))


def test_the_map_uses_its_rising_stretch_below_the_peak():
    vbe = np.linspace(0.4, 1.3, 10)
    ic = np.array([2e-12, 1.9e-12, 1e-10, 1e-8, 1e-6, 1e-4, 1e-3, 5e-3, 6e-3, 5.5e-3])
    found = device.vbe_for(np.column_stack([vbe, ic]), np.array([1e-6, 1e-3]))
    assert found == pytest.approx([vbe[4], vbe[6]])
    with pytest.raises(device.DeviceError, match="misses a target"):
        device.vbe_for(np.column_stack([vbe, ic]), np.array([7e-3]))

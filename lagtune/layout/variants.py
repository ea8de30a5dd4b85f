"""Device variants: size checks, PCell parameters and the KLayout pin pass."""

import hashlib
import json
import os
import subprocess
import tempfile
from pathlib import Path

from .geometry import LayoutError, um

KLAYOUT_DIR = Path(__file__).parent.parent / "klayout"

# Kit cell to PCell, and the PCell limits the generator refuses to pass (R5)
PCELLS = {"npn13G2": "npn13G2", "rppd": "rppd", "rsil": "rsil", "rhigh": "rhigh", "cap_cmim": "cmim",
          "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
RESISTOR_MIN = {"rppd": {"w": 0.5, "l": 0.5}, "rsil": {"w": 0.5, "l": 0.5}, "rhigh": {"w": 0.5, "l": 0.96}}
CMIM_MIN = 1.14
CMIM_MAX_PF = 8.0
CMIM_FF_PER_UM2 = 1.5
MOS_MIN_L = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40}
MOS_MIN_FINGER_W = 0.30
NPN_NX = (1, 10)


# Size checks

def check_sizes(devices):
    for device in devices:
        p = device.params
        where = f"{device.name} ({device.cell})"
        if device.cell not in PCELLS:
            raise LayoutError(f"{where}: no PCell for this kit cell")
        if device.cell in RESISTOR_MIN:
            for key, minimum in RESISTOR_MIN[device.cell].items():
                if um(p[key]) < minimum - 1e-9:
                    raise LayoutError(f"{where}: {key} = {p[key]} is under the {device.cell} PCell minimum "
                                      f"of {minimum}u, which the PCell would silently widen")
        elif device.cell == "cap_cmim":
            w, length = um(p["w"]), um(p["l"])
            for key, value in (("w", w), ("l", length)):
                if value < CMIM_MIN - 1e-9:
                    raise LayoutError(f"{where}: {key} = {p[key]} is under the cmim PCell minimum of {CMIM_MIN}u")
            if w * length * CMIM_FF_PER_UM2 / 1000 > CMIM_MAX_PF + 1e-9:
                raise LayoutError(f"{where}: {w * length * CMIM_FF_PER_UM2 / 1000:.2f} pF is over the "
                                  f"cmim PCell's {CMIM_MAX_PF} pF; split it in the design point")
        elif device.cell == "npn13G2":
            nx = p["Nx"]
            if not isinstance(nx, int) or not NPN_NX[0] <= nx <= NPN_NX[1]:
                raise LayoutError(f"{where}: Nx = {nx!r} is outside the PCell's {NPN_NX[0]} to {NPN_NX[1]}")
        else:
            ng = p["ng"]
            if not isinstance(ng, int) or ng < 1:
                raise LayoutError(f"{where}: ng = {ng!r} is not a whole number of at least 1")
            if um(p["l"]) < MOS_MIN_L[device.cell] - 1e-9:
                raise LayoutError(f"{where}: l = {p['l']} is under the PCell Lmin of {MOS_MIN_L[device.cell]}u")
            if um(p["w"]) / ng < MOS_MIN_FINGER_W - 1e-9:
                raise LayoutError(f"{where}: a finger of {um(p['w']) / ng:g}u is under the PCell Wmin "
                                  f"of {MOS_MIN_FINGER_W}u")


# Pin pass

def pcell_params(device):
    p = device.params
    if device.cell == "npn13G2":
        return {"Nx": p["Nx"], "Ny": 1, "le": p["le"], "we": p["we"]}
    if device.cell in RESISTOR_MIN or device.cell == "cap_cmim":
        return {"w": p["w"], "l": p["l"]}
    return {"w": p["w"], "l": p["l"], "ng": p["ng"]}


def variant_key(device):
    params = pcell_params(device)
    text = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    return f"{PCELLS[device.cell]}_{text}"


def pin_stamp():
    return hashlib.sha256((KLAYOUT_DIR / "pins.py").read_bytes()).hexdigest()[:12]


def klayout_env():
    env = dict(os.environ)
    root = env.get("PDK_ROOT")
    if not root or not os.path.isdir(f"{root}/ihp-sg13g2"):
        raise LayoutError(f"PDK_ROOT ({root}) holds no ihp-sg13g2 kit")
    env["KLAYOUT_PATH"] = f"{root}/ihp-sg13g2/libs.tech/klayout"
    env["PDK_ROOT"] = root
    env["PDK"] = "ihp-sg13g2"
    return env


def run_klayout(script, **values):
    command = ["klayout", "-zz", "-t", "-r", str(KLAYOUT_DIR / script)]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]

    # The kit's PCell library writes preprocessed modules under fixed names in the temporary
    # folder and deletes them after loading, so KLayout runs side by side (the fault builds)
    # race on them. Each run gets a temporary folder of its own.
    env = klayout_env()
    with tempfile.TemporaryDirectory(prefix="lagtune-klayout-") as private:
        env["TMPDIR"] = private
        result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0 or "Error" in result.stderr or "ERROR" in result.stdout:
        raise LayoutError(f"klayout {script} failed:\n{result.stdout}{result.stderr}")
    return result


def read_pins(devices, pins_dir):
    pins_dir = Path(pins_dir)
    pins_dir.mkdir(parents=True, exist_ok=True)
    stamp = pin_stamp()
    wanted = {}
    for device in devices:
        key = variant_key(device)
        wanted.setdefault(key, device)

    def cached(path):
        if not path.is_file():
            return None
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError:
            return None
        return record if record.get("stamp") == stamp else None

    records = {key: cached(pins_dir / f"{key}.json") for key in wanted}
    missing = [key for key, record in records.items() if record is None]
    if missing:
        request = [{"pcell": PCELLS[wanted[key].cell], "params": pcell_params(wanted[key]),
                    "stamp": stamp, "path": str((pins_dir / f"{key}.json").resolve())} for key in missing]
        with tempfile.NamedTemporaryFile("w", suffix=".json", dir=pins_dir, delete=False) as handle:
            json.dump(request, handle)
        try:
            run_klayout("pins.py", requests=handle.name)
        finally:
            os.unlink(handle.name)
        for key in missing:
            records[key] = cached(pins_dir / f"{key}.json")
            if records[key] is None:
                raise LayoutError(f"the pin pass wrote no record for {key}")
    return records


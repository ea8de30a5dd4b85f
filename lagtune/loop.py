"""Loop-break AC bench of the bias servo: loop gain, crossover and phase margin."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CELL = "lna"
MODEL = "sg13_hv_nmos"
SENSE = "sense"
BREAK_NODE = "sense_break"
BREAK_SOURCE = "vbreak"
KIT = "ihp-sg13g2"

START_HZ = 1e3
STOP_HZ = 1e9
POINTS_PER_DECADE = 50

# Voltage injection overstates |T| once the impedance of the gates nears the 20 kohm that
# drives them, which shows as a rise of |T| above about 100 MHz. The crossover is sought only
# up to this frequency, and a loop still above 0 dB there fails.
CROSSOVER_LIMIT_HZ = 100e6

# A servo with negative feedback starts near 0 degrees at 1 kHz and lags. A phase near +-180
# degrees there means the wrong sign, and the margin would be off by half a turn, so it fails.
START_PHASE_DEG = (-150.0, 30.0)

DECK = "loop.sp"
NETLIST = "loop_cells.spice"
TABLE = "loop.data"
LOG = "loop.log"
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "PDK_ROOT")

SENSE_PIECE = re.compile(rf"^{SENSE}(__\S*)?$", re.IGNORECASE)
FAILED = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|doAnalyses:|no such vector",
                    re.IGNORECASE)


class LoopError(Exception):
    pass


# Netlist rewrite
@dataclass
class Statement:
    first: int
    continued: list
    tokens: list


@dataclass
class Break:
    net: str
    devices: list


def _statements(lines):
    """Logical statements with their line numbers, continuation lines joined and comments left out."""
    statements = []
    for number, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise LoopError(f"line {number + 1}: a continuation with no line before it")
            statements[-1].continued.append(number)
            statements[-1].tokens += _tokens(stripped[1:])
            continue
        statements.append(Statement(number, [], _tokens(stripped)))
    return statements


def _tokens(text):
    return re.sub(r"\s*=\s*", "=", text).split()


def _body(statements):
    """The statements between .subckt lna and its .ends, and the index of that .ends."""
    start = None
    depth = 0
    for index, statement in enumerate(statements):
        keyword = statement.tokens[0].lower()
        if start is None:
            if keyword == ".subckt" and len(statement.tokens) > 1 and statement.tokens[1].lower() == CELL:
                start = index
            continue
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                return start, index
            depth -= 1
    if start is None:
        raise LoopError(f"no .subckt {CELL}")
    raise LoopError(f".subckt {CELL} has no .ends")


def _nodes(statement):
    """Every token of a statement that can name a net: all but the name and the key=value ones."""
    skip = 2 if statement.tokens[0].lower() == ".subckt" else 1
    return [token.lower() for token in statement.tokens[skip:] if "=" not in token]


def _sensing(statement):
    """True for an sg13_hv_nmos instance whose gate is on a piece of sense."""
    tokens = statement.tokens
    if not tokens[0].lower().startswith("x") or MODEL not in (token.lower() for token in tokens):
        return False
    if len(tokens) < 6 or tokens[5].lower() != MODEL or any("=" not in token for token in tokens[6:]):
        raise LoopError(f"line {statement.first + 1}: not 'name d g s b {MODEL} key=value ...': "
                        f"{' '.join(tokens)!r}")
    return bool(SENSE_PIECE.match(tokens[2]))


def break_loop(text):
    """The netlist with the sense gates moved to sense_break and vbreak from their net to it."""
    lines = text.splitlines()
    statements = _statements(lines)
    start, end = _body(statements)
    body = statements[start + 1:end]

    # Gates on sense
    devices = [statement for statement in body if _sensing(statement)]
    if not devices:
        raise LoopError(f"no {MODEL} in {CELL} has its gate on {SENSE} or a piece of it")
    for statement in statements[start:end]:
        if BREAK_NODE in _nodes(statement) or statement.tokens[0].lower() == BREAK_SOURCE:
            raise LoopError(f"line {statement.first + 1}: {CELL} already has a {BREAK_NODE} "
                            f"or a {BREAK_SOURCE}")

    net = devices[0].tokens[2]
    for statement in devices:
        statement.tokens[2] = BREAK_NODE
    if not any(net.lower() in _nodes(statement) for statement in statements[start:end]):
        raise LoopError(f"{net} reaches nothing but the gates of {', '.join(d.tokens[0] for d in devices)}, "
                        "so the break would float")

    # Netlist with the break
    replaced = {statement.first: " ".join(statement.tokens) for statement in devices}
    dropped = {number for statement in devices for number in statement.continued}
    ends = statements[end].first
    out = []
    for number, line in enumerate(lines):
        if number == ends:
            out.append(f"{BREAK_SOURCE} {net} {BREAK_NODE} dc 0 ac 1")
        if number in dropped:
            continue
        out.append(replaced.get(number, line))
    return "\n".join(out) + "\n", Break(net, [statement.tokens[0] for statement in devices])


# Deck
def vectors(net):
    return [f"xdut.{net.lower()}", f"xdut.{BREAK_NODE}"]


def deck(corner, header, netlist, net):
    columns = " ".join(f"re(v({name})) im(v({name}))" for name in vectors(net))
    return "\n".join([
        f"* {CELL} loop break at {corner}: {BREAK_SOURCE} in series with the gates on {net}",
        f".include {header}",
        f".include {netlist}",
        f"xdut rfin rfout vcc 0 {CELL}",
        "vdd vcc 0 {vdd}",
        "rin rfin 0 50",
        "rout rfout 0 50",
        ".control",
        "set num_threads=1",
        "op",
        "let solved = 0",
        "let solved = abs(v(vcc) - @vdd[dc]) lt 1e-6",
        "if solved = 0",
        '  echo "Error: the operating point did not converge"',
        "  quit 1",
        "end",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {TABLE} {columns}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


# The wrdata table
def read_table(path, names):
    """Frequency and the complex voltage of each named vector from columns of real and imaginary parts."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no table from ngspice")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise LoopError(f"{path}: empty")

    expected = ["frequency"] + [f"{part}(v({name}))" for name in names for part in ("re", "im")]
    header = lines[0].lower().split()
    if header != [name.lower() for name in expected]:
        raise LoopError(f"{path}:1: columns {lines[0].split()}, not {expected}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != len(expected):
            raise LoopError(f"{path}:{number}: {len(values)} columns, not {len(expected)}")
        rows.append(values)
    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: a value that is not finite")
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise LoopError(f"{path}: frequency is not positive and rising")
    voltages = [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(len(names))]
    return data[:, 0], voltages


# Figures
def return_ratio(sense, broken):
    """Middlebrook's voltage injection, T = -v(sense) / v(sense_break).

    The load side of the break is MOS gates, whose impedance is far above the 20 kohm source
    well below about 100 MHz, and there T is the loop gain.
    """
    with np.errstate(divide="ignore", invalid="ignore"):
        return -np.asarray(sense) / np.asarray(broken)


def _crossing(frequency, gain, index):
    """Frequency in log scale where gain passes 0 dB after point index, and the share of the step there."""
    share = gain[index] / (gain[index] - gain[index + 1])
    logs = np.log10(frequency[index:index + 2])
    return 10 ** (logs[0] + share * (logs[1] - logs[0])), share


def figures(frequency, ratio):
    """Loop gain at 1 kHz, and the crossover and phase margin of the one crossing of 0 dB.

    The gain must be above 0 dB at 1 kHz and cross 0 dB exactly once below 100 MHz. A loop
    that falls through 0 dB and rises back has two or more crossings, where the margin at any
    one of them says nothing of the others, so it fails rather than take one of them.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.shape != ratio.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise LoopError("frequency and T are not two arrays of the same length of at least two")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ratio))):
        raise LoopError("a frequency or a value of T that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency does not rise at every point")
    if not math.isclose(frequency[0], START_HZ, rel_tol=1e-6):
        raise LoopError(f"the sweep starts at {frequency[0]:g} Hz, not {START_HZ:g} Hz")
    if np.any(ratio == 0):
        raise LoopError("T is zero at some frequency")

    # Gain and unwrapped phase
    gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if gain[0] <= 0:
        raise LoopError(f"the loop gain at {START_HZ:g} Hz is {gain[0]:.3g} dB, not above 0 dB")
    low, high = START_PHASE_DEG
    if not low < phase[0] < high:
        raise LoopError(f"the phase of T at {START_HZ:g} Hz is {phase[0]:.1f} degrees, not between "
                        f"{low:g} and {high:g}; the loop's sign is wrong or it lags too much already")

    # Crossings below the limit
    kept = int(np.searchsorted(frequency, CROSSOVER_LIMIT_HZ * (1 + 1e-9), side="right"))
    above = gain[:kept] > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        raise LoopError(f"no crossover: |T| is {gain[kept - 1]:.3g} dB at {frequency[kept - 1]:g} Hz")
    if len(crossings) > 1:
        places = ", ".join(f"{_crossing(frequency, gain, index)[0]:.4g} Hz" for index in crossings)
        raise LoopError(f"|T| crosses 0 dB {len(crossings)} times below {CROSSOVER_LIMIT_HZ:g} Hz, at "
                        f"{places}; the phase margin is ambiguous")

    index = crossings[0]
    crossover, share = _crossing(frequency, gain, index)
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    found = {
        "loop_gain_db": float(gain[0]),
        "crossover_khz": float(crossover / 1e3),
        "phase_margin_deg": float(180 + crossing_phase),
    }
    for name, value in found.items():
        if not math.isfinite(value):
            raise LoopError(f"{name} is {value}")
    return found


# Running
def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise LoopError(f"{', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    spiceinit = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not folder.is_dir():
        raise LoopError(f"{folder}: no run folder")
    for path, what in ((header, "header"), (netlist, "netlist"), (spiceinit, ".spiceinit")):
        if not path.is_file():
            raise LoopError(f"{path}: no {what}")
    return folder.resolve(), header.resolve(), netlist, spiceinit


def simulate(folder, text, spiceinit):
    program = shutil.which("ngspice")
    if not program:
        raise LoopError("no ngspice on PATH")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / TABLE).unlink(missing_ok=True)
    (folder / DECK).write_text(text)

    # The shell's PDK names another kit, and the .spiceinit loads the OSDI models from $PDK.
    # The run's time is bounded by signoff's own limit on a bench.
    result = subprocess.run([program, "-b", DECK], cwd=folder, env=dict(os.environ, PDK=KIT),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    if result.returncode != 0 or failures:
        said = f", {failures[0]!r}" if failures else ""
        raise LoopError(f"ngspice exit {result.returncode}{said}; see {folder / LOG}")


def run():
    folder, header, netlist, spiceinit = environment()
    broken, cut = break_loop(netlist.read_text())
    (folder / NETLIST).write_text(broken)
    print(f"break: {BREAK_SOURCE} from {cut.net} to {BREAK_NODE}, "
          f"before the gates of {', '.join(cut.devices)}")

    simulate(folder, deck(os.environ["SIGNOFF_CORNER"], header, folder / NETLIST, cut.net), spiceinit)
    frequency, (sense, broken_side) = read_table(folder / TABLE, vectors(cut.net))
    return figures(frequency, return_ratio(sense, broken_side))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.loop",
                                     description="a signoff bench: reads SIGNOFF_DIR, _HEADER and _NETLIST")
    parser.parse_args(argv)

    try:
        found = run()
    except (LoopError, OSError) as error:
        print(f"lagtune.loop: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

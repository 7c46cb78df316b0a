import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "low", "high")

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set norefvalue
set numdgt=10
"""

# any of these in the log or on stderr makes the run worthless
_FAILURE = re.compile(
    r"error|fatal|abort|no such|can't|cannot|unable to|not found|timestep too small|singular matrix|"
    r"is not a valid|undefined|unknown|too (few|many) parameters|no convergence|failed|not available|warning",
    re.I,
)
_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the sky130A models can't be found")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SpiceError(f"model library {path} is missing")
    return path


def _section(path, name):
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise SpiceError(f"{path} has no section .lib {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(process, temp, res="typ", cap="typ"):
    if process not in PROCESSES:
        raise SpiceError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    for part, corner in (("res", res), ("cap", cap)):
        if corner not in PASSIVE_CORNERS:
            raise SpiceError(f"{part} corner {corner!r} is not one of {', '.join(PASSIVE_CORNERS)}")
    if (res == "typ") != (cap == "typ"):
        raise SpiceError(f"res {res} with cap {cap} has no model file in sky130A, so move both off typ or neither")

    lines = list(_section(library(), process))

    # the library pairs passive corners with typical transistors only, so they are swapped in here
    if res != "typ":
        text = "\n".join(lines)
        if "res_nom" not in text or "cap_nom" not in text or "res_typical__cap_typical" not in text:
            raise SpiceError(f"section {process} of {library()} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
        lines = text.split("\n")

    for line in lines:
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise SpiceError(f"model file {line.split(None, 1)[1]} is missing")
    return lines + [f".temp {temp:g}"]


def run(deck, folder, name="deck", timeout=None):
    """Run a whole deck (title line to .end) in its own folder; returns the log text. A run longer than timeout
    seconds, when one is given, is stopped and fails."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran longer than {timeout} s in {folder} and was stopped") from None
    (folder / f"{name}.log").write_text(done.stdout)
    (folder / f"{name}.err").write_text(done.stderr)

    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} in {folder}; see {name}.log")
    for stream in (done.stdout, done.stderr):
        for line in stream.split("\n"):
            if _FAILURE.search(line):
                raise SpiceError(f"ngspice failed in {folder}: {line.strip()[:200]}")
    return done.stdout


def printed(text, names):
    """Every value that a log prints as 'name = number' for the given names, in the order printed."""
    found = {name.lower(): [] for name in names}
    for line in text.split("\n"):
        match = _VALUE.match(line)
        if match and match[1].lower() in found:
            try:
                number = float(match[2])
            except ValueError:
                raise SpiceError(f"{match[1]} = {match[2]} is not a number") from None
            if not np.isfinite(number):
                raise SpiceError(f"{match[1]} = {match[2]} is not finite")
            found[match[1].lower()].append(number)
    return {name: found[name.lower()] for name in names}


def values(text, names):
    """The printed 'name = number' lines of a log, for exactly the given names."""
    result = {}
    for name, numbers in printed(text, names).items():
        if not numbers:
            raise SpiceError(f"the log prints no value of {name}")
        if len(numbers) > 1:
            raise SpiceError(f"the log prints {name} {len(numbers)} times")
        result[name] = numbers[0]
    return result


def _vector_name(name):
    # ngspice wraps saved device parameters as v(@...) or i(@...)
    match = re.fullmatch(r"[vi]\((@.*)\)", name)
    return (match[1] if match else name).lower()


def read_raw(path):
    """Vectors of a real binary ngspice raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SpiceError(f"{path} is not a binary raw file")
    lines = data[:mark].decode("ascii", "replace").split("\n")

    fields = {}
    names = []
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [row.split()[1] for row in lines[index + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path} has a garbled header") from None
    if fields.get("Flags") != "real" or len(names) != count:
        raise SpiceError(f"{path} holds {len(names)} names for {count} real vectors")

    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpiceError(f"{path} holds {len(body)} bytes for {points} points of {count} vectors")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{path} holds values that are not finite")
    return {_vector_name(name): table[:, column].copy() for column, name in enumerate(names)}


def read_columns(path, count, least=3):
    """The columns of an ngspice wrdata file, which writes the scale before every vector."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path.name} is garbled: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < least:
        raise SpiceError(f"{path.name} does not hold {count} vectors of {least} points or more")
    if not all(np.allclose(data[:, 0], data[:, column]) for column in range(2, 2 * count, 2)):
        raise SpiceError(f"{path.name} holds vectors on different scales")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name} holds values that are not finite")
    return data[:, 0], [data[:, column] for column in range(1, 2 * count, 2)]

import functools
import math
import os
import re
import shutil
import subprocess
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from herds.errors import HerdsError
from herds.kit import kit_path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "wcs", "bcs")
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

_FIGURE = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@#()-]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
_TROUBLE = re.compile(r"(^|\W)(error|failed|fatal|abort(ed)?|singular matrix|timestep too small"
                      r"|could not find|unknown (device|model|subckt|parameter))(\W|$)", re.IGNORECASE)
_HARMLESS = ("Note:", "warning: the .probe")
_SINGULAR = re.compile(r"^Warning: singular matrix:")
_RECOVERED = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]


class SpiceError(HerdsError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str = "tt"
    temp: float = 27.0
    res: str = "typ"
    cap: str = "typ"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise SpiceError(f"unknown process corner {self.process!r}")
        for name in (self.res, self.cap):
            if name not in PASSIVE_CORNERS:
                raise SpiceError(f"unknown passive corner {name!r}")
        if not math.isfinite(self.temp):
            raise SpiceError(f"temperature {self.temp!r} is not a number")

    @property
    def name(self):
        return f"{self.process}_{self.temp:g}C"


def with_netlist(deck_text, netlist, corner, vdd, kit="ihp-sg13g2"):
    """A bench deck made runnable on its own: its title, the kit's models at the corner, the supply
    parameter and an include of the netlist, then the rest of the deck."""
    title, *rest = deck_text.split("\n")
    return "\n".join([title, *model_lines(corner, kit), f".param vdd={vdd:g}", f".include {Path(netlist).resolve()}",
                      *rest])


def model_lines(corner, kit="ihp-sg13g2", mismatch=False):
    models = kit_path(kit) / "libs.tech" / "ngspice" / "models"
    suffix = "_mismatch" if mismatch else ""
    return [
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}{suffix}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}{suffix}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}{suffix}",
        f".temp {corner.temp:g}",
    ]


def spiceinit_text(kit="ihp-sg13g2", osdi=()):
    """Settings and compiled models for every run: the kit's and any own ones."""
    folder = kit_path(kit) / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set noaskquit", "set nomoremode"]
    for path in [folder / name for name in OSDI_MODELS] + [Path(path).resolve() for path in osdi]:
        if not path.is_file():
            raise SpiceError(f"compiled model {path} is missing")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def prepare_folder(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def recovered(lines, index):
    """A singular matrix in an operating point that gmin stepping then solved, as the notes after it report
    it; the analysis goes on from that solution. ngspice prints a run of such warnings from a DC sweep before
    their notes, so a run of n warnings needs n pairs of notes after it."""
    if not _SINGULAR.match(lines[index].strip()):
        return False
    rest = [line.strip() for line in lines if line.strip()]
    position = sum(1 for line in lines[:index] if line.strip())
    first = position
    while first > 0 and _SINGULAR.match(rest[first - 1]):
        first -= 1
    last = position
    while last + 1 < len(rest) and _SINGULAR.match(rest[last + 1]):
        last += 1
    # ngspice prints some singular points twice in a row, with one gmin stepping after them
    count = sum(1 for number in range(first, last + 1) if number == first or rest[number] != rest[number - 1])
    return rest[last + 1:last + 1 + 2 * count] == _RECOVERED * count


def trouble_lines(text):
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if _TROUBLE.search(line) and not any(word in line for word in _HARMLESS) and not recovered(lines, index):
            found.append(line.strip())
    return found


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def log_figures(folder, names=()):
    """The figures a run printed into the run.log of its folder; a missing log or a missing named figure
    raises SpiceError."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise SpiceError(f"{folder} holds no run.log")
    figures = parse_figures(log.read_text())
    missing = [name for name in names if name.lower() not in figures]
    if missing:
        raise SpiceError(f"{log} gives no {', '.join(missing)}")
    return figures


def run(deck, folder, expect=(), kit="ihp-sg13g2", osdi=()):
    """Runs one ngspice deck in its own folder and returns the figures it printed.

    A non-zero exit, an error or failed measure in the log, or an expected figure
    that is missing or not finite raises SpiceError.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = prepare_folder(folder)
    (folder / ".spiceinit").write_text(spiceinit_text(kit, osdi))
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}; see run.log")
    trouble = trouble_lines(log)
    if trouble:
        raise SpiceError(f"ngspice reported trouble in {folder}: {trouble[0]}")
    figures = parse_figures(log)
    for name in expect:
        value = figures.get(name.lower())
        if value is None:
            raise SpiceError(f"ngspice printed no figure {name} in {folder}")
        if not math.isfinite(value):
            raise SpiceError(f"figure {name} is {value} in {folder}")
    return figures


def workers():
    """Cores this process may use, one ngspice run on each."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


@functools.cache
def version():
    """The ngspice version line, such as 'ngspice-45', for the record of a run."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    match = re.search(r"(ngspice-\S+)", result.stdout)
    if result.returncode != 0 or match is None:
        raise SpiceError("ngspice did not report its version")
    return match.group(1)


def read_table(path, columns):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no table {path}")
    with path.open() as handle, warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SpiceError(f"table {path} holds a line that is not numbers: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != len(header):
        raise SpiceError(f"table {path} is empty or ragged")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"table {path} holds values that are not finite")
    index = {name.lower(): number for number, name in enumerate(header)}
    missing = [name for name in columns if name.lower() not in index]
    if missing:
        raise SpiceError(f"table {path} lacks the columns {missing}")
    return {name: data[:, index[name.lower()]] for name in columns}

import csv
import io
import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from herds import constellation, output, spice
from herds.errors import HerdsError
from herds.spec import read_toml
from herds.vm import symbol, twotone, weights

FIGURE_BYTES = 200_000
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# the inputs that a collection copies or extracts from a signoff run folder
TABLE = "table.md"
VALUES = "values.csv"
CURRENTS = "weights_currents.txt"
SPECTRUM = "twotone_spectrum.csv"
PHASES = "twotone_phases.csv"
RECORD = "collected.json"
INPUT_FILES = (TABLE, VALUES, CURRENTS, SPECTRUM, PHASES, RECORD)

FIGURES = {"constellation": "vm_constellation.png", "spectrum": "vm_twotone_spectrum.png",
           "histogram": "vm_weight_error_histogram.png", "phases": "vm_lo_phases.png"}

# each plot shows the point where its row comes closest to its limit
PLOTTED = {"constellation": ("weights", "sic"), "spectrum": ("twotone", "iip3"), "phases": ("twotone", "lo_duty")}
MISMATCH_ROW = "weight_error"
SPECTRUM_BINS = range(-8, 9)

# a recomputed figure must agree with the one that signoff recorded for the same point
SIC_AGREEMENT_DB = 1e-3
IIP3_AGREEMENT_DB = 1e-2


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    sample: int = 0

    def folder(self):
        return f"{self.corner}_temp_{self.temp:g}"

    def text(self):
        words = f"{self.corner} {self.temp:g} °C"
        return f"{words}, sample {self.sample}" if self.sample else words


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    unit: str
    low: float
    high: float
    points: frozenset

    def limit_text(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return ", ".join(parts) or "no limit"

    def limited(self):
        return self.low is not None or self.high is not None

    def worse(self, value, other):
        """Whether value lies nearer the limit than other, the lower for a row with only a least value."""
        if self.low is not None and self.high is None:
            return value < other
        return value > other

    def worst(self, entries):
        """The first entry nearest the limit, as signoff's table picks it; None for a row without a limit."""
        if not self.limited():
            return None
        found = entries[0]
        for entry in entries[1:]:
            if self.worse(entry.value, found.value):
                found = entry
        return found


@dataclass(frozen=True)
class Value:
    point: Point
    value: float
    where: str


def parse_where(text):
    """A point of values.csv, such as 'tt temp=27' or 'tt temp=-40 sample 26'."""
    text = " ".join(text.split())
    found = re.fullmatch(r"([a-z]+) temp=(-?\d+(?:\.\d+)?)(?: sample[= ](\d+))?", text)
    if found is None:
        raise HerdsError(f"the point {text!r} is not a corner, a temperature and perhaps a sample")
    corner, temp, sample = found.groups()
    return Point(corner, float(temp), int(sample) if sample else 0)


def spec_rows(limits):
    """Every row of the limits file with the points at which signoff judges it."""
    table = read_toml(limits)
    corners = table.get("corner", [])
    if not corners:
        raise HerdsError(f"{limits} names no corner")
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    rows = {}
    for entry in table.get("spec", []):
        name = entry["name"]
        samples = int(entry.get("samples", 0))
        if "." in entry["figure"] and entry["figure"].split(".")[1] == "area_um2":
            points = frozenset([None])
        else:
            names = entry.get("corners") or (typical if samples else [corner["name"] for corner in corners])
            temps = entry.get("at", {}).get("temp")
            points = frozenset(
                Point(corner["name"], float(temp), sample)
                for corner in corners if corner["name"] in names
                for temp in (temps if temps is not None else [corner["temp"]])
                for sample in (range(1, samples + 1) if samples else [0]))
        rows[name] = Row(name, entry.get("about", name), entry.get("unit", ""), entry.get("min"), entry.get("max"),
                         points)
    if not rows:
        raise HerdsError(f"{limits} holds no row")
    return rows


def read_values(path, rows):
    """values.csv, every row of the specification at every one of its points, each figure a finite number."""
    path = Path(path)
    if not path.is_file():
        raise HerdsError(f"{path} is missing")
    lines = list(csv.reader(io.StringIO(path.read_text())))
    if not lines or lines[0] != VALUES_HEADER:
        raise HerdsError(f"{path} does not start with the columns {','.join(VALUES_HEADER)}")
    found = {name: {} for name in rows}
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise HerdsError(f"{path}, line {number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, _ = line
        if name not in rows:
            raise HerdsError(f"{path}, line {number}: {name!r} is no row of the specification")
        try:
            value = float(text)
        except ValueError:
            raise HerdsError(f"{path}, line {number}: the figure {text!r} of {name} is not a number") from None
        if not math.isfinite(value):
            raise HerdsError(f"{path}, line {number}: the figure of {name} is {text}")
        # a figure of the layout has no corner, and signoff names the cell in its place
        point = None if rows[name].points == {None} else parse_where(where)
        if point not in rows[name].points:
            raise HerdsError(f"{path}, line {number}: {name} is not judged at {where!r}")
        if point in found[name]:
            raise HerdsError(f"{path}, line {number}: {name} at {where!r} is given twice")
        if unit != rows[name].unit:
            raise HerdsError(f"{path}, line {number}: {name} is in {unit!r}, not {rows[name].unit!r}")
        found[name][point] = Value(point, value, " ".join(where.split()))
    for name, row in rows.items():
        missing = row.points - set(found[name])
        if missing:
            shown = ", ".join(sorted(point.text() if point else "the layout" for point in missing)[:3])
            raise HerdsError(f"{path}: {name} lacks {len(missing)} of its {len(row.points)} points ({shown})")
    return {name: list(found[name].values()) for name in rows}


def read_table(path):
    """The rows of signoff's table.md, as dictionaries of its columns."""
    path = Path(path)
    if not path.is_file():
        raise HerdsError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if not cells or cells[0] != TABLE_HEADER or len(cells) < 2 or set("".join(cells[1])) - set("-:"):
        raise HerdsError(f"{path} is not a table with the columns {', '.join(TABLE_HEADER)}")
    found = []
    for line in cells[2:]:
        if len(line) != len(TABLE_HEADER):
            raise HerdsError(f"{path}: the line {' | '.join(line)!r} has {len(line)} columns")
        found.append(dict(zip(TABLE_HEADER, line)))
    return found


def printed_agrees(text, value):
    """Whether a figure that signoff rounded for its table is value, within half of its last printed digit."""
    found = re.fullmatch(r"-?(\d+)(?:\.(\d+))?(?:e([-+]?\d+))?", text)
    if found is None:
        raise HerdsError(f"{text!r} in the table is not a number")
    decimals = len(found.group(2) or "")
    exponent = int(found.group(3) or 0)
    return abs(float(text) - value) <= 0.5 * 10 ** (exponent - decimals) * (1 + 1e-9) + 1e-15 * abs(value)


@dataclass(frozen=True)
class Summary:
    row: Row
    least: Value
    greatest: Value
    worst: Value
    status: str


def summaries(rows, values, table, table_path="table.md"):
    """Least, greatest and worst of each row, held to the table that signoff wrote from the same run."""
    lines = {}
    for line in table:
        lines.setdefault((line["Row"], line["Limit"]), []).append(line)
    found = []
    for name, row in rows.items():
        matching = lines.get((row.about, row.limit_text()), [])
        if len(matching) != 1:
            raise HerdsError(f"{table_path} holds {len(matching)} lines for the row {name} ({row.limit_text()})")
        line = matching[0]
        least = min(values[name], key=lambda entry: entry.value)
        greatest = max(values[name], key=lambda entry: entry.value)
        worst = row.worst(values[name])
        checked = [("Least", least), ("Greatest", greatest)] + ([("Worst", worst)] if worst else [])
        for column, entry in checked:
            if not printed_agrees(line[column], entry.value):
                raise HerdsError(f"{table_path}: {column.lower()} of {name} reads {line[column]}, but values.csv gives "
                                 f"{entry.value:g}, so the two files come from different runs")
        found.append(Summary(row, least, greatest, worst, line["Status"]))
    return found


@dataclass(frozen=True)
class Statistics:
    label: str
    count: int
    mean: float
    sigma: float
    worst: Value


def statistics(row, entries):
    """Mean, sample sigma and worst of a Monte Carlo row, over every sample and at each temperature."""
    groups = [("all temperatures", entries)]
    for temp in sorted({entry.point.temp for entry in entries}):
        groups.append((f"{temp:g} °C", [entry for entry in entries if entry.point.temp == temp]))
    found = []
    for label, group in groups:
        figures = np.array([entry.value for entry in group])
        worst = row.worst(group)
        sigma = float(np.std(figures, ddof=1)) if figures.size > 1 else math.nan
        found.append(Statistics(label, figures.size, float(np.mean(figures)), sigma, worst))
    return found


# collection from a signoff run folder

def worst_point(rows, values, name):
    worst = rows[name].worst(values[name])
    if worst is None:
        raise HerdsError(f"the row {name} has no limit, so it has no worst point")
    return worst.point


def run_folder(spec_folder, bench, point):
    folder = Path(spec_folder) / bench / point.folder()
    if not folder.is_dir():
        raise HerdsError(f"the run holds no folder {folder}")
    return folder


def phase_extract(time, probed, lo_hz, divider):
    """The last whole LO cycle of the measured window, and half the mean supply over that window."""
    *gates, supply = probed
    period = 1 / lo_hz
    stop = (twotone.SETTLE_CYCLES + divider) * period
    start = twotone.SETTLE_CYCLES * period
    time = np.asarray(time, dtype=float)
    window = (time >= start - period * 1e-6) & (time <= stop + period * 1e-6)
    if not window.any():
        raise HerdsError("the twotone record does not reach its measured cycles")
    level = float(np.mean(np.asarray(supply)[window])) / 2
    last = (time >= stop - period * (1 + 1e-6)) & (time <= stop + period * 1e-6)
    if np.count_nonzero(last) < twotone.SAMPLES_PER_CYCLE:
        raise HerdsError(f"the twotone record holds {np.count_nonzero(last)} samples in its last LO cycle")
    return time[last] - (stop - period), [np.asarray(gate)[last] for gate in gates], level


def parasitics(config, cell="vm"):
    data = read_toml(config)
    entries = [entry for entry in data.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1:
        raise HerdsError(f"{config} holds {len(entries)} cells named {cell}")
    value = entries[0].get("parasitics", "c")
    if value.startswith("$"):
        value = data.get("vars", {}).get(value[1:])
        if value not in ("c", "rc"):
            raise HerdsError(f"{config}: the parasitics of {cell} name {entries[0]['parasitics']!r}, "
                             "which [vars] does not set to c or rc")
    return value


def collect(folder, inputs, run, commit, limits, config):
    """Copies table.md and values.csv of a finished signoff run and extracts what the plots need."""
    folder = Path(folder)
    inputs = Path(inputs)
    written = {name: output.clear(inputs / name) for name in INPUT_FILES}
    report = folder / "report.json"
    if not report.is_file():
        raise HerdsError(f"{folder} holds no report.json, so its run has not ended")
    verdict = json.loads(report.read_text()).get("verdict")
    if not isinstance(verdict, str) or not verdict:
        raise HerdsError(f"{report} gives no verdict")
    spec_folder = folder / "spec"
    rows = spec_rows(limits)
    values = read_values(spec_folder / VALUES, rows)
    summaries(rows, values, read_table(spec_folder / TABLE), spec_folder / TABLE)
    points = {plot: worst_point(rows, values, name) for plot, (_, name) in PLOTTED.items()}
    folders = {plot: run_folder(spec_folder, bench, points[plot]) for plot, (bench, _) in PLOTTED.items()}

    # weights currents as the bench wrote them
    currents_path = folders["constellation"] / "currents.txt"
    read_currents(currents_path)

    # spectrum at the worst IIP3 and one LO cycle at the narrowest duty
    settings, time, currents = twotone.read(folders["spectrum"])
    amplitudes, _ = twotone.spectrum(time, currents, settings["lo_hz"], int(settings["delta_divider"]))
    spectrum_text = "multiple,amplitude_a\n" + "".join(
        f"{multiple},{twotone.bin_of(amplitudes, multiple):.9g}\n" for multiple in SPECTRUM_BINS)
    phase_settings, time, _, probed = twotone.read(folders["phases"], probes=True)
    moments, gates, level = phase_extract(time, probed, phase_settings["lo_hz"], int(phase_settings["delta_divider"]))
    phase_text = "time_ps," + ",".join(f"ph_{phase}_v" for phase in range(len(gates))) + "\n" + "".join(
        f"{moment * 1e12:.4f}," + ",".join(f"{gate[index]:.6g}" for gate in gates) + "\n"
        for index, moment in enumerate(moments))

    # the folder is named as signoff places it in a checkout, wherever the copy was read
    named = Path(*folder.resolve().parts[-3:]).as_posix()
    record = {"written_by": f"herds datasheet vm --collect {named} --commit {commit}", "run": run,
              "commit": commit, "verdict": f"SIGNOFF {verdict}", "parasitics": parasitics(config),
              "points": {plot: {"corner": point.corner, "temp": point.temp} for plot, point in points.items()},
              "lo_hz": settings["lo_hz"], "tone_dbm": settings["tone_dbm"],
              "delta_divider": int(settings["delta_divider"]), "half_supply_v": level}
    output.write_text(written[TABLE], (spec_folder / TABLE).read_text())
    output.write_text(written[VALUES], (spec_folder / VALUES).read_text())
    output.write_text(written[CURRENTS], currents_path.read_text())
    output.write_text(written[SPECTRUM], spectrum_text)
    output.write_text(written[PHASES], phase_text)
    output.write_text(written[RECORD], json.dumps(record, indent=1) + "\n")
    return written


# inputs of the plots

def read_currents(path):
    """The segment count and the currents of the weights bench's settings."""
    path = Path(path)
    table = spice.read_table(path, ["v-sweep"] + weights.COLUMNS)
    steps = table["v-sweep"]
    counts = {len(weights.settings(segments)): segments for segments in range(1, 9)}
    if steps.size not in counts or not np.allclose(steps, np.arange(steps.size), atol=1e-6):
        raise HerdsError(f"{path}: {steps.size} steps are not the settings of the weights bench in order")
    currents = np.column_stack([table[column] for column in weights.COLUMNS])
    return counts[steps.size], weights.check_currents(currents)


def read_csv(path, header):
    path = Path(path)
    if not path.is_file():
        raise HerdsError(f"{path} is missing")
    lines = list(csv.reader(io.StringIO(path.read_text())))
    if not lines or lines[0] != header:
        raise HerdsError(f"{path} does not start with the columns {','.join(header)}")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:] if line], dtype=float)
    except ValueError as error:
        raise HerdsError(f"{path} holds a field that is not a number: {error}") from None
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise HerdsError(f"{path} is empty, ragged or holds values that are not finite")
    return data


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise HerdsError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
        points = {plot: Point(entry["corner"], float(entry["temp"])) for plot, entry in record["points"].items()}
        for key in ("run", "commit", "verdict", "parasitics"):
            if not isinstance(record[key], str) or not record[key]:
                raise HerdsError(f"{path}: {key} is empty")
        for key in ("lo_hz", "tone_dbm", "delta_divider", "half_supply_v"):
            if not math.isfinite(float(record[key])):
                raise HerdsError(f"{path}: {key} is not finite")
    except (ValueError, KeyError, TypeError) as error:
        raise HerdsError(f"{path} is not a collection record: {error!r}") from None
    if set(points) != set(PLOTTED):
        raise HerdsError(f"{path} names the points of {sorted(points)}, not of {sorted(PLOTTED)}")
    return record, points


def value_at(values, name, point):
    for entry in values[name]:
        if entry.point == point:
            return entry.value
    raise HerdsError(f"values.csv holds no {name} at {point.text()}")


def agree(what, computed, recorded, tolerance, unit):
    if not abs(computed - recorded) <= tolerance:
        raise HerdsError(f"{what} {computed:.4f} {unit}, but values.csv gives {recorded:.4f} {unit} at the same point")


def constellation_data(path, sic_db):
    segments, currents = read_currents(path)
    segment_weights = weights.segment_weights(segments, currents)
    figures = constellation.evaluate(segment_weights)
    if figures.degenerate:
        raise HerdsError(f"{path}: the weights give no common gain")
    agree(f"{path} gives a cancellation of", figures.sic_db, sic_db, SIC_AGREEMENT_DB, "dB")
    actual = constellation.code_points(segment_weights) / figures.common_gain
    slices = 2 ** segments - 1
    phasor = figures.worst_phasor
    codes = [(code_i, code_q) for code_i in constellation._codes_of(phasor.real, slices)
             for code_q in constellation._codes_of(phasor.imag, slices)]
    taken = max(codes, key=lambda code: abs(phasor - actual[code]))
    return actual, figures, actual[taken], slices


def spectrum_data(path, tone_dbm, iip3_dbm):
    data = read_csv(path, ["multiple", "amplitude_a"])
    multiples = data[:, 0].astype(int)
    if list(multiples) != list(SPECTRUM_BINS) or not np.all(data[:, 1] > 0):
        raise HerdsError(f"{path} must hold a positive amplitude at each multiple of delta from "
                         f"{SPECTRUM_BINS[0]} to {SPECTRUM_BINS[-1]}")
    amplitudes = np.zeros(2 * len(SPECTRUM_BINS))
    for multiple, amplitude in zip(multiples, data[:, 1]):
        amplitudes[multiple % amplitudes.size] = amplitude
    agree(f"{path} gives an IIP3 of", twotone.iip3_dbm(amplitudes, tone_dbm), iip3_dbm, IIP3_AGREEMENT_DB, "dBm")
    return multiples, data[:, 1]


def phase_data(path):
    header = ["time_ps"] + [f"ph_{phase}_v" for phase in range(4)]
    data = read_csv(path, header)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise HerdsError(f"{path}: the time does not rise")
    return data[:, 0], data[:, 1:].T


def port_rows(readme):
    """The rows of the README's VM port table as written."""
    symbol.port_table(readme)
    text = Path(readme).read_text()
    section = re.search(r"^## VM ports\n(.*?)(?=^## )", text, re.MULTILINE | re.DOTALL).group(1)
    found = []
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 3 and cells[0] not in ("Port", "---"):
            found.append(cells)
    return found


# plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def run_label(record, point=None):
    where = f", {point.text()}" if point is not None else ""
    return f"{record['run']} at {record['commit']}{where}"


def save(plt, figure, path, label):
    figure.text(0.01, 0.01, label, fontsize=7, color="0.35")
    figure.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > FIGURE_BYTES:
        raise HerdsError(f"{path} takes {size} bytes, more than {FIGURE_BYTES}")


def plot_constellation(plt, path, data, label):
    actual, figures, taken, slices = data
    radius = slices + 1
    figure, axes = plt.subplots(figsize=(5.6, 5.8))
    axes.plot(actual.real.ravel(), actual.imag.ravel(), ".", markersize=2.5, color="tab:blue",
              label=f"{actual.size} codes")
    circle = np.exp(1j * np.linspace(0, 2 * np.pi, 361)) * radius
    axes.plot(circle.real, circle.imag, color="0.5", linewidth=0.8, label=f"disc of radius {radius}")
    phasor = figures.worst_phasor
    axes.plot([0, phasor.real], [0, phasor.imag], color="tab:red", linewidth=1)
    axes.plot([phasor.real], [phasor.imag], "x", color="tab:red", markersize=8,
              label=f"worst phasor, residual {figures.worst_residual:.3f}")
    axes.plot([phasor.real, taken.real], [phasor.imag, taken.imag], color="tab:red", linewidth=2.5)
    axes.set_aspect("equal")
    axes.set_xlim(-radius - 2, radius + 2)
    axes.set_ylim(-radius - 2, radius + 2)

    # the residual is a step or two long, so an inset shows it at scale
    inset = axes.inset_axes((0.69, 0.07, 0.29, 0.29))
    inset.plot(actual.real.ravel(), actual.imag.ravel(), ".", markersize=5, color="tab:blue")
    inset.plot([phasor.real, taken.real], [phasor.imag, taken.imag], color="tab:red", linewidth=2)
    inset.plot([phasor.real], [phasor.imag], "x", color="tab:red", markersize=8)
    inset.set_xlim(phasor.real - 3, phasor.real + 3)
    inset.set_ylim(phasor.imag - 3, phasor.imag + 3)
    inset.set_aspect("equal")
    inset.tick_params(labelsize=6)
    inset.xaxis.set_major_locator(plt.MaxNLocator(4, integer=True))
    inset.yaxis.set_major_locator(plt.MaxNLocator(4, integer=True))
    inset.set_facecolor("white")
    axes.set_xlabel("I, half steps (45° frame)")
    axes.set_ylabel("Q, half steps (45° frame)")
    axes.set_title(f"Extracted constellation, sic {figures.sic_db:.2f} dB")
    axes.legend(loc="upper left", fontsize=7, framealpha=0.9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, path, label)


def plot_spectrum(plt, path, multiples, amplitudes, label):
    reference = max(amplitudes[list(multiples).index(wanted)] for wanted in twotone.WANTED)
    levels = 20 * np.log10(amplitudes / reference)
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    floor = levels.min() - 10
    axes.vlines(multiples, floor, levels, color="0.6", linewidth=1.2)
    marks = {"wanted": (twotone.WANTED, "tab:blue"), "product": (twotone.PRODUCTS, "tab:red"),
             "image": (twotone.IMAGES, "tab:orange")}
    for name, (bins, colour) in marks.items():
        chosen = [list(multiples).index(multiple) for multiple in bins]
        axes.vlines(multiples[chosen], floor, levels[chosen], color=colour, linewidth=2.2, label=name)
        for index in chosen:
            axes.annotate(f"{levels[index]:.1f}", (multiples[index], levels[index]), textcoords="offset points",
                          xytext=(0, 3), ha="center", fontsize=7)
    axes.set_ylim(floor, 10)
    axes.set_xticks(list(multiples))
    axes.set_xlabel("baseband frequency, multiples of δ = f_LO/16")
    axes.set_ylabel("dB against the wanted tone")
    axes.set_title("Twotone spectrum of the complex baseband current")
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(plt, figure, path, label)


def plot_histogram(plt, path, entries, stats, row, label):
    figures = [entry.value for entry in entries]
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.hist(figures, bins=24, color="tab:blue", alpha=0.8)
    axes.axvline(stats.mean, color="tab:red", linewidth=1.5, label=f"mean {stats.mean:.4f} {row.unit}")
    for sign in (-1, 1):
        axes.axvline(stats.mean + sign * stats.sigma, color="tab:red", linestyle="--", linewidth=1,
                     label=f"mean ± sigma, sigma {stats.sigma:.4f} {row.unit}" if sign > 0 else None)
    axes.set_xlabel(f"weight error ({row.unit})")
    axes.set_ylabel("samples")
    axes.set_title(f"Monte Carlo weight error, {stats.count} samples")
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(plt, figure, path, label)


def plot_phases(plt, path, time, gates, level, label):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for phase, gate in enumerate(gates):
        axes.plot(time, gate, linewidth=1.3, label=f"ph_{phase}")
    axes.axhline(level, color="0.3", linestyle="--", linewidth=1, label=f"half supply, {level:.3f} V")
    axes.set_xlim(time[0], time[-1])
    axes.set_ylim(-0.1, 1.45)
    axes.set_xlabel("time in the last LO cycle (ps)")
    axes.set_ylabel("mixer gate (V)")
    axes.set_title("LO phases at the mixer gates, one period")
    axes.legend(loc="upper right", fontsize=7, ncol=5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(plt, figure, path, label)


# the sheet

def number(value, digits=4):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    if abs(value) < 1e-3:
        return f"{value:.2e}"
    return f"{value:.{digits}g}"


def unit_text(unit):
    return {"um2": "µm²"}.get(unit, unit)


def place(entry):
    return entry.point.text() if entry.point is not None else entry.where


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    text.append("")
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text)


def corner_lines(limits, rows):
    table = read_toml(limits)
    temps = sorted({point.temp for row in rows.values() for point in row.points if point is not None})
    found = []
    for corner in table["corner"]:
        passives = ", ".join(f"{kind} {corner[kind]}" for kind in ("res", "cap") if kind in corner) or "typical"
        found.append([corner["name"], corner["process"], passives, ", ".join(f"{temp:g}" for temp in temps),
                      f"{corner['vdd']:g}"])
    return found


def sheet_text(context):
    record, summaries_found, stats, ports, corners, figures, mismatch = (
        context[key] for key in ("record", "summaries", "statistics", "ports", "corners", "figures", "mismatch"))
    run = f"``{record['run']}`` at commit {record['commit']}"
    points = context["points"]
    missed = [summary for summary in summaries_found if summary.status == "missed"]
    missed_text = "".join(
        f" It missed the binding row {summary.row.name} at {place(summary.worst)} ({number(summary.worst.value, 5)} "
        f"{unit_text(summary.row.unit)} against {summary.row.limit_text()})." for summary in missed)
    wiring = ("with the capacitance and resistance of its wiring" if record["parasitics"] == "rc"
              else "with the capacitance of its wiring and without its resistance")
    spec_lines = [[summary.row.name, summary.row.about, summary.row.limit_text(), number(summary.least.value, 5),
                   number(summary.greatest.value, 5), unit_text(summary.row.unit),
                   place(summary.worst) if summary.worst else "no limit", summary.status]
                  for summary in summaries_found]
    stat_lines = [[entry.label, str(entry.count), number(entry.mean), number(entry.sigma), number(entry.worst.value),
                   place(entry.worst)] for entry in stats]
    parts = [
        f".. written by herds datasheet vm from the inputs in {context['inputs']}; rebuild instead of editing",
        "",
        "VM datasheet",
        "============",
        "",
        "The vector-modulator downmixer (VM) is a four-phase passive mixer of 31 equal slices on IHP SG13G2 with "
        "1.2 V sg13_lv devices. Each slice holds two rppd resistors, eight mixer switches and its own rotator, which "
        "steers the slice's four baseband currents into the virtual grounds vg_ip, vg_qp, vg_in and vg_qn of the "
        "transimpedance amplifier that follows. The slices form five binary segments of 1, 2, 4, 8 and 16 slices. "
        "Four LO drivers form the 25% pulses at the mixer gates from the 50% quadrature LO, and en low holds every "
        "pulse low.",
        "",
        f"Every measured figure of this sheet comes from one run, {run}, whose verdict was "
        f"``{record['verdict']}``.{missed_text} The benches ran on the netlist that signoff extracted from the layout of the VM, "
        f"{wiring} (parasitics = \"{record['parasitics']}\"). The testbenches are described in VM benches.",
        "",
        "Ports",
        "-----",
        "",
        list_table(["Port", "Direction", "Description"], ports, (30, 12, 58)),
        "",
        "Codes",
        "-----",
        "",
        "Segment b takes its select from bit b of code_i and code_q. With select r asserted the segment's current "
        "is turned by j^r. In the frame turned by 45° the output is (2 code_i - 31) + j (2 code_q - 31) unit "
        "weights, a square of 32 by 32 points.",
        "",
        list_table(["code_i[b], code_q[b]", "Select", "Factor"],
                   [["1, 1", "0", "1"], ["0, 1", "1", "j"], ["0, 0", "2", "-1"], ["1, 0", "3", "-j"]]),
        "",
        "Conditions",
        "----------",
        "",
        "Every row is judged at each corner below and each of its temperatures, except the area, which is a "
        "figure of the layout, and the Monte Carlo row, which is judged at each temperature of the typical corner. "
        "In every testbench the virtual "
        "grounds are ideal sources at the common-mode level, and the twotone bench drives the LO inputs with ideal "
        "50% quadrature clocks.",
        "",
        list_table(["Corner", "Process", "Resistors and capacitors", "Temperatures (°C)", "Supply (V)"], corners),
        "",
        "Specification",
        "-------------",
        "",
        "Least and greatest are taken over every point at which the row is judged, and the worst point is the one "
        "nearest the limit. A stretch row gates nothing.",
        "",
        list_table(["Row", "Figure", "Limit", "Least", "Greatest", "Unit", "Worst at", "Status"], spec_lines,
                   (12, 34, 10, 9, 9, 6, 12, 8)),
        "",
        "Monte Carlo",
        "-----------",
        "",
        f"The {mismatch.name} row is judged on {stats[0].count} Monte Carlo samples with fixed seeds, "
        f"{stats[-1].count} at each temperature of the typical corner. Sigma is the sample standard deviation.",
        "",
        list_table(["Temperature", "Samples", f"Mean ({mismatch.unit})", f"Sigma ({mismatch.unit})",
                    f"Worst ({mismatch.unit})", "Worst sample"], stat_lines),
        "",
        "Views",
        "-----",
        "",
        "The VM is handed over with an xschem symbol (``views/vm.sym``), a LEF abstract (``views/vm.lef``) and a "
        "Verilog-A model (``views/vm.va``), described in VM views. The model gives the static currents and the "
        "conversion gain of the extracted VM. It has no noise, no third-order distortion, so no IIP3, and no LO "
        "current.",
        "",
        "Figures",
        "-------",
        "",
        f"The figures below are drawn by ``herds datasheet vm`` from {run}. Each shows the point at which its row "
        "comes nearest its limit.",
        "",
    ]
    captions = {
        "constellation": f"Constellation of the 1024 codes at {points['constellation'].text()}, from the weights "
                         "bench's static currents with the common complex gain divided out, in half constellation "
                         "steps. The cross marks the self-interference phasor with the largest residual, and the "
                         "thick segment joins it to the point of the code that an ideal VM would use.",
        "spectrum": f"Twotone spectrum at {points['spectrum'].text()}, the bins of the complex baseband current over "
                    f"one period of δ with two tones of {record['tone_dbm']:g} dBm at f_LO + 2δ and f_LO + 3δ. The "
                    "wanted tones land at -2δ and -3δ, their third-order products at -δ and -4δ and their images at "
                    "+2δ and +3δ.",
        "histogram": f"{mismatch.name} of the {stats[0].count} Monte Carlo samples, with their mean and the mean "
                     "plus and minus one sigma.",
        "phases": f"ph_0 to ph_3 at the mixer gates over the last LO cycle of the twotone run at "
                  f"{points['phases'].text()}, with half the mean vdd_lo level, which sets the duty and overlap.",
    }
    benches = {"constellation": "weights", "spectrum": "twotone", "histogram": "mismatch", "phases": "twotone"}
    for name, path in figures.items():
        parts += [f".. figure:: {path}", "   :width: 90%", "",
                  f"   {captions[name]} From the {benches[name]} bench of {run}.", ""]
    return "\n".join(parts)


def remove(path):
    """An earlier output and its partial copy, removed before any input is read; no folder is made."""
    if path.is_dir():
        raise HerdsError(f"{path} is a folder, not an output file")
    path.unlink(missing_ok=True)
    output.partial(path).unlink(missing_ok=True)


def write_sheet(inputs, sheet, figure_folder, limits, readme):
    """The datasheet and its figures from the committed inputs; a refused input leaves neither."""
    inputs = Path(inputs)
    sheet = Path(sheet)
    paths = {name: Path(figure_folder) / file for name, file in FIGURES.items()}
    for path in (sheet, *paths.values()):
        remove(path)
    rows = spec_rows(limits)
    values = read_values(inputs / VALUES, rows)
    found = summaries(rows, values, read_table(inputs / TABLE), inputs / TABLE)
    record, points = read_record(inputs / RECORD)
    if MISMATCH_ROW not in rows:
        raise HerdsError(f"{limits} holds no row {MISMATCH_ROW}")
    for plot, (_, name) in PLOTTED.items():
        if points[plot] != worst_point(rows, values, name):
            raise HerdsError(f"{inputs / RECORD} shows the {plot} at {points[plot].text()}, but values.csv puts the "
                             f"worst {name} at {worst_point(rows, values, name).text()}")
    mismatch = rows[MISMATCH_ROW]
    stats = statistics(mismatch, values[MISMATCH_ROW])
    multiples, amplitudes = spectrum_data(inputs / SPECTRUM, record["tone_dbm"],
                                          value_at(values, "iip3", points["spectrum"]))
    time, gates = phase_data(inputs / PHASES)
    constellation_input = constellation_data(inputs / CURRENTS, value_at(values, "sic", points["constellation"]))
    context = {"inputs": inputs.as_posix(), "record": record, "summaries": found, "statistics": stats,
               "ports": port_rows(readme), "corners": corner_lines(limits, rows), "mismatch": mismatch, "points": points,
               "figures": {name: Path(os.path.relpath(path, sheet.parent)).as_posix() for name, path in paths.items()}}
    text = sheet_text(context)

    # figures under their partial names, renamed only when all four are drawn
    plt = pyplot()
    drawn = {name: output.partial(path) for name, path in paths.items()}
    Path(figure_folder).mkdir(parents=True, exist_ok=True)
    sheet.parent.mkdir(parents=True, exist_ok=True)
    try:
        plot_constellation(plt, drawn["constellation"], constellation_input,
                           run_label(record, points["constellation"]))
        plot_spectrum(plt, drawn["spectrum"], multiples, amplitudes, run_label(record, points["spectrum"]))
        plot_histogram(plt, drawn["histogram"], values[MISMATCH_ROW], stats[0], mismatch, run_label(record))
        plot_phases(plt, drawn["phases"], time, gates, record["half_supply_v"], run_label(record, points["phases"]))
    except BaseException:
        for path in drawn.values():
            path.unlink(missing_ok=True)
        raise
    for name, path in drawn.items():
        path.replace(paths[name])
    output.write_text(sheet, text + "\n")
    return sheet, paths

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from herds import constellation, spice, theory
from herds.constellation import SELECT
from herds.errors import HerdsError
from herds.vm.cells import LO_INPUTS, VIRTUAL_GROUNDS, vm_ports

PHASES = 4
DIFFERENTIAL_V = 0.01
COLUMNS = [f"i(v{ground})" for ground in VIRTUAL_GROUNDS]
BITS = {select: bits for bits, select in SELECT.items()}

# the baseband current of a tone at f_LO through phase k is the k-th window's Fourier coefficient,
# conjugated because the wanted sideband lands at -delta (plan, Topology)
WINDOW = np.array([np.conj(1j ** phase * (1 + 1j) / (2 * math.pi)) for phase in range(PHASES)])
GROUND_SENSE = np.array([1j ** ground for ground in range(PHASES)])


# rf_p and rf_n against VCM, in units of the swing: both apart, or one side alone
DRIVES = {"both": (0.5, -0.5), "p": (0.5, 0.0), "n": (0.0, -0.5)}
DESIGN_SEED = 7
DESIGN_TRIALS = 2000


@dataclass(frozen=True)
class Setting:
    phase: int
    selects: tuple
    segment: int = -1
    drive: str = "both"

    def codes(self):
        code_i = sum(BITS[select][0] << bit for bit, select in enumerate(self.selects))
        code_q = sum(BITS[select][1] << bit for bit, select in enumerate(self.selects))
        return code_i, code_q


def selects_of(code_i, code_q, segments):
    return tuple(SELECT[(code_i >> bit) & 1, (code_q >> bit) & 1] for bit in range(segments))


def identifying(segments):
    """The segment under test one select beyond the others, so that its current reaches other grounds (D7)."""
    found = []
    for phase in range(PHASES):
        for segment in range(segments):
            for select in range(PHASES):
                selects = [(select - 1) % PHASES] * segments
                selects[segment] = select
                found.append(Setting(phase, tuple(selects), segment))
    return found


def superposition_codes(segments):
    """The four full-code points and the codes on the axes of the constellation."""
    full = 2 ** segments - 1
    half = full // 2
    corners = [(full, full), (0, full), (0, 0), (full, 0)]
    axes = [(half, 0), (half + 1, 0), (half, full), (half + 1, full),
            (0, half), (0, half + 1), (full, half), (full, half + 1)]
    return corners + axes


def spread_states(segments):
    """Select assignments that spread the segments over every select, so that for each select the
    segments found there over the states identify every segment's conductance."""
    if segments <= PHASES:
        return [tuple((segment + shift) % PHASES for segment in range(segments)) for shift in range(PHASES)]
    # assignments that leave no select empty, drawn with a fixed seed until the states identify every weight
    spread = [state for state in itertools.product(range(PHASES), repeat=segments) if len(set(state)) == PHASES]
    generator = np.random.default_rng(DESIGN_SEED)
    for _ in range(DESIGN_TRIALS):
        states = [spread[index] for index in generator.choice(len(spread), segments, replace=False)]
        if full_rank(states, segments):
            return states
    raise HerdsError(f"no spread of {segments} segments over {DESIGN_TRIALS} trials identifies every weight")


def incidence(states, segments, select):
    return np.array([[float(state[segment] == select) for segment in range(segments)] for state in states])


def full_rank(states, segments):
    return all(np.linalg.matrix_rank(incidence(states, segments, select)) == segments for select in range(PHASES))


def spread_settings(segments):
    """Each state of every phase with rf_p alone and rf_n alone, so that each ground sees one side."""
    return [Setting(phase, state, drive=drive) for phase in range(PHASES) for state in spread_states(segments)
            for drive in ("p", "n")]


def settings(segments, codes=True):
    """The identifying settings, then the superposition codes phase by phase. The DC sweeps step through
    them in order, and a step that changes the LO phase costs ngspice far more iterations than one that
    changes only the selects. Taking the codes phase by phase changes the phase 7 times instead of 51, which
    took a run of the extracted VM at tt 27 C in one sweep from 6,849 Newton iterations to 3,667."""
    found = identifying(segments)
    if codes:
        found += [Setting(phase, selects_of(*code, segments)) for phase in range(PHASES)
                  for code in superposition_codes(segments)]
    return found


def segments_of(folder):
    """The segment count that the deck printed into its log."""
    count = spice.log_figures(folder).get("segments")
    if count is None or count != int(count) or not 1 <= count <= 8:
        raise HerdsError(f"{Path(folder) / 'run.log'} gives no segment count")
    return int(count)


def pwl(levels):
    points = ", ".join(f"{index}, {level:g}" for index, level in enumerate(levels))
    return f"pwl(v(step), {points})"


def deck(chosen, segments, title, vcm):
    """The bench deck: every setting a step of a DC sweep, one sweep for each run of settings with the same
    LO phase, so that each operating point starts from the last one. A fresh operating point for each
    setting took about four times as long."""
    ports = vm_ports(segments)
    lines = [f"* {title}", f"* written by herds benches for {segments} segments; rebuild instead of editing", "",
             f".param vcm={vcm:g} swing={DIFFERENTIAL_V:g}", "",
             f"xdut {' '.join(ports)} vm", "vvdd vdd 0 {vdd}", "vvdd_lo vdd_lo 0 {vdd}", "vvss vss 0 0",
             "ven en 0 {vdd}"]
    lines += [f"v{ground} {ground} 0 {{vcm}}" for ground in VIRTUAL_GROUNDS]

    # every input follows the setting index on the swept source; the whole steps are the settings
    lines.append("vstep step 0 0")
    for side, name in enumerate(("rf_p", "rf_n")):
        levels = [DRIVES[setting.drive][side] for setting in chosen]
        lines.append(f"b{name} {name} 0 v = {{vcm}} + {{swing}} * {pwl(levels)}")
    for phase, name in enumerate(LO_INPUTS):
        levels = [int(setting.phase in (phase, (phase + 1) % PHASES)) for setting in chosen]
        lines.append(f"b{name} {name} 0 v = {{vdd}} * {pwl(levels)}")
    for bit in range(segments):
        for axis, position in (("i", 0), ("q", 1)):
            levels = [BITS[setting.selects[bit]][position] for setting in chosen]
            lines.append(f"bcode_{axis}{bit} code_{axis}{bit} 0 v = {{vdd}} * {pwl(levels)}")

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option klu rshunt=1e12"]
    for number, (first, last) in enumerate(phase_runs(chosen)):
        # later sweeps add their rows to the same table, without a second header
        if number == 1:
            lines += ["set appendwrite", "unset wr_vecnames"]
        lines += [f"dc vstep {first} {last} 1", f"wrdata currents.txt {' '.join(COLUMNS)}"]
    lines += [f"let segments = {segments}", "print segments", ".endc", ".end", ""]
    return "\n".join(lines)


def phase_runs(chosen):
    """The first and last step of each run of settings with the same LO phase. Each run is a DC sweep of its
    own that starts from a fresh operating point: in a mismatch sample of the extracted VM at tt -40 C a step
    that changed the LO phase took ngspice up to 274 iterations, a fresh operating point 76, and a step of the
    selects about 32."""
    runs = []
    for index, setting in enumerate(chosen):
        if runs and chosen[runs[-1][0]].phase == setting.phase:
            runs[-1][1] = index
        else:
            runs.append([index, index])
    return [tuple(run) for run in runs]


def weights_deck(segments, vcm):
    return deck(settings(segments), segments, "weights bench of the VM: static currents into the virtual grounds", vcm)


def mismatch_deck(segments, vcm):
    return deck(spread_settings(segments), segments,
                "mismatch bench of the VM: one Monte Carlo sample, each side of the input alone", vcm)


def noise_deck(segments, vcm):
    """Full code in select 0 with phase 0 held on: the DC resistance of one side of the whole VM."""
    ports = vm_ports(segments)
    # phase 0 is on while lo_0 and lo_270 are high
    levels = {name: int(0 in (index, (index + 1) % PHASES)) for index, name in enumerate(LO_INPUTS)}
    lines = ["* noise bench of the VM: DC resistance per side at full code, for the receiver's noise model",
             f"* written by herds benches for {segments} segments; rebuild instead of editing", "",
             f".param vcm={vcm:g} swing={DIFFERENTIAL_V:g}", "",
             f"xdut {' '.join(ports)} vm", "vvdd vdd 0 {vdd}", "vvdd_lo vdd_lo 0 {vdd}", "vvss vss 0 0",
             "ven en 0 {vdd}", "vrf_p rf_p 0 {vcm + swing / 2}", "vrf_n rf_n 0 {vcm - swing / 2}"]
    lines += [f"v{ground} {ground} 0 {{vcm}}" for ground in VIRTUAL_GROUNDS]
    lines += [f"v{name} {name} 0 {{{levels[name]} * vdd}}" for name in LO_INPUTS]
    lines += [f"vcode_{axis}{bit} code_{axis}{bit} 0 {{vdd}}" for bit in range(segments) for axis in "iq"]
    lines += ["", ".control", "option klu rshunt=1e12", "op",
              f"let side_ohm = {DIFFERENTIAL_V / 2:g} / i(vvg_ip)", "print side_ohm",
              f"let other_side_ohm = {-DIFFERENTIAL_V / 2:g} / i(vvg_in)", "print other_side_ohm",
              ".endc", ".end", ""]
    return "\n".join(lines)


def noise_figures(folder):
    """added_nf_db from the larger of the two sides' resistance, in the noise model of the receiver study."""
    figures = spice.log_figures(folder)
    sides = [figures.get(name) for name in ("side_ohm", "other_side_ohm")]
    if any(side is None or not math.isfinite(side) or side <= 0 for side in sides):
        raise HerdsError(f"{Path(folder) / 'run.log'} gives no positive resistance of both sides: {sides}")
    series = max(sides)
    return [f"vm_series_ohm = {series:.6g}", f"added_nf_db = {theory.added_nf_db(vm_series=series):.6g}"]


def read_currents(folder, plan):
    """The segment count and the currents of each setting, one row a step of the sweep."""
    segments = segments_of(folder)
    path = Path(folder) / "currents.txt"
    table = spice.read_table(path, ["v-sweep"] + COLUMNS)
    steps = table["v-sweep"]
    expected = len(plan(segments))
    if steps.size != expected or not np.allclose(steps, np.arange(steps.size), atol=1e-6):
        raise HerdsError(f"{path}: the sweep holds {steps.size} steps, not the {expected} settings in order")
    currents = np.column_stack([table[column] for column in COLUMNS])
    return segments, check_currents(currents)


def point(setting_currents):
    """Complex baseband output of one code from its currents in the four phases, per volt of input."""
    return sum(WINDOW[phase] * np.dot(GROUND_SENSE, currents) for phase, currents in enumerate(setting_currents))


def segment_weights(segments, currents):
    weights = np.zeros((segments, PHASES), dtype=complex)
    for index, setting in enumerate(identifying(segments)):
        select = setting.selects[setting.segment]
        own = [(setting.phase + select) % PHASES, (setting.phase + select + 2) % PHASES]
        contribution = sum(GROUND_SENSE[ground] * currents[index][ground] for ground in own)
        weights[setting.segment, select] += WINDOW[setting.phase] * contribution
    return weights / DIFFERENTIAL_V


def code_points(segments, currents):
    """Measured points of the superposition codes, keyed by code."""
    offset = len(identifying(segments))
    row = {setting: offset + index for index, setting in enumerate(settings(segments)[offset:])}
    found = {}
    for code in superposition_codes(segments):
        rows = [currents[row[Setting(phase, selects_of(*code, segments))]] for phase in range(PHASES)]
        found[code] = point(rows) / DIFFERENTIAL_V
    return found


def superposition_error_lsb(weights, points):
    """Greatest distance of a measured code point from the sum of its segment weights, in unit weights."""
    weights = constellation.check_weights(weights)
    segments = weights.shape[0]
    unit = abs(weights[:, 0].sum()) / (2 ** segments - 1)
    if unit == 0:
        return math.inf
    worst = 0.0
    for code, measured in points.items():
        summed = sum(weights[bit, select] for bit, select in enumerate(selects_of(*code, segments)))
        worst = max(worst, abs(measured - summed) / unit)
    return worst


def check_currents(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[1] != PHASES or not np.all(np.isfinite(currents)):
        raise HerdsError("the currents must be finite, four a setting")
    return currents


def spread_weights(segments, currents):
    """Segment weights from the spread states: per phase, select and side, the grounds' currents over the
    states solve for each segment's conductance."""
    states = spread_states(segments)
    weights = np.zeros((segments, PHASES), dtype=complex)
    rows = iter(currents)
    measured = {}
    for phase in range(PHASES):
        for number in range(len(states)):
            for drive in ("p", "n"):
                measured[phase, number, drive] = next(rows)
    for phase in range(PHASES):
        for select in range(PHASES):
            matrix = incidence(states, segments, select)
            p_side = [measured[phase, number, "p"][(phase + select) % PHASES] for number in range(len(states))]
            n_side = [measured[phase, number, "n"][(phase + select + 2) % PHASES] for number in range(len(states))]
            conductance = np.linalg.solve(matrix.T @ matrix, matrix.T @ (np.array(p_side) - np.array(n_side)))
            weights[:, select] += WINDOW[phase] * GROUND_SENSE[(phase + select) % PHASES] * conductance
    return weights / DIFFERENTIAL_V


def weights_figures(folder):
    segments, currents = read_currents(folder, settings)
    weights = segment_weights(segments, currents)
    figures = constellation.evaluate(weights)
    lines = [f"sic_db = {figures.sic_db:.6g}", f"nearest_sic_db = {figures.nearest_sic_db:.6g}",
             f"gain_spread_db = {figures.gain_spread_db:.6g}", f"weight_error_lsb = {figures.weight_error_lsb:.6g}",
             f"superposition_error_lsb = {superposition_error_lsb(weights, code_points(segments, currents)):.6g}"]
    for segment in range(segments):
        for select in range(PHASES):
            weight = weights[segment, select]
            lines += [f"weight_{segment}_{select}_real = {weight.real:.9g}",
                      f"weight_{segment}_{select}_imag = {weight.imag:.9g}"]
    return lines


def mismatch_figures(folder):
    segments, currents = read_currents(folder, spread_settings)
    weights = spread_weights(segments, currents)
    return [f"weight_error_lsb = {constellation.weight_error_lsb(weights):.6g}"]


def decks(segments, vcm):
    """The generated static bench decks of the VM, by file name."""
    return {"weights.sp": weights_deck(segments, vcm), "mismatch.sp": mismatch_deck(segments, vcm),
            "noise.sp": noise_deck(segments, vcm)}

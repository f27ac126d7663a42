import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from herds import output, spice
from herds.errors import HerdsError
from herds.kit import kit_path

KIT = "ihp-sg13g2"
CORNER = spice.Corner()
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
POLARITY = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"
KIT_TERMS = ("delvto", "factuo", "dw", "dl")

# sizes and seeds, one ngspice run each
SIZES_UM = ((0.5, 0.13), (1.0, 0.26), (2.0, 0.5), (4.0, 1.0), (10.0, 2.0))
SEEDS = {
    "sg13_lv_nmos": (1101, 1102, 1103, 1104, 1105),
    "sg13_lv_pmos": (2101, 2102, 2103, 2104, 2105),
}
DEVICES_PER_RUN = 400

# fit limits
MIN_SIZES = 4
MIN_SAMPLES = 100
MIN_AREA_SPAN = 10.0

# bias magnitudes, pmos with negative gate and drain
VDS_V = 0.05
VGS_FIRST_V = 0.6
VOV_V = 0.3

DEFINITION = ("pair coefficients, sigma(X1 - X2) = A / sqrt(W L) for two matched devices, "
              "a single device's sigma is A / sqrt(2 W L)")
PAIRING = ("fit points are sqrt(2) times the sample standard deviation (ddof 1) of all devices of a size, "
           "difference_sigma is the sample standard deviation of device 2k minus device 2k+1, kept as a check")
VTH_METHOD = "PSP operating-point vth of each instance, first op at |VGS| = vgs_first_v and |VDS| = vds_v"
BETA_METHOD = ("drain current ids of each instance in a second op with its own gate at |VGS| = vth + vov_v "
               "and |VDS| = vds_v, so its vth shift is removed, dbeta/beta = ids / mean(ids) - 1")


@dataclass(frozen=True)
class Samples:
    device: str
    width_um: float
    length_um: float
    seed: int
    vth: np.ndarray
    current: np.ndarray


@dataclass(frozen=True)
class Spread:
    vt_pair_mv: float
    vt_difference_mv: float
    beta_pair_percent: float
    beta_difference_percent: float
    standard_error: float


@dataclass(frozen=True)
class Fit:
    coefficient: float
    fitted: np.ndarray
    residuals: np.ndarray


def probe(device, index, parameter):
    return f"@n.x{index}.n{device}[{parameter}]"


def deck(device, width_um, length_um, count, seed, kit=KIT):
    sign = POLARITY[device]
    lines = [f"* {device} mismatch samples, w {width_um:g} um, l {length_um:g} um",
             *spice.model_lines(CORNER, kit, mismatch=True),
             f".option seed={seed}",
             f"vdrain drain 0 {sign * VDS_V:g}"]
    for index in range(count):
        lines += [f"vgate{index} gate{index} 0 {sign * VGS_FIRST_V:g}",
                  f"x{index} drain gate{index} 0 0 {device} w={width_um:g}u l={length_um:g}u ng=1 m=1"]

    # the first op finds every vth, the second sets each gate vov above its own vth.
    # psp reports the pmos vth and ids as positive magnitudes, so the gate takes the sign
    lines += [".control", "op"]
    for index in range(count):
        lines += [f"let vth{index} = {probe(device, index, 'vth')}",
                  f"print vth{index}",
                  f"alter vgate{index} dc = {sign} * (vth{index} + {VOV_V:g})"]
    lines.append("op")
    for index in range(count):
        lines += [f"let id{index} = {probe(device, index, 'ids')}", f"print id{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(device, width_um, length_um, count, seed, folder, kit=KIT):
    folder = Path(folder)
    names = [f"vth{index}" for index in range(count)] + [f"id{index}" for index in range(count)]
    figures = spice.run(deck(device, width_um, length_um, count, seed, kit), folder, expect=names, kit=kit)
    vth = np.array([figures[f"vth{index}"] for index in range(count)])
    current = np.array([figures[f"id{index}"] for index in range(count)])
    if np.any(vth <= 0) or np.any(current <= 0):
        raise HerdsError(f"{device} in {folder} shows a vth or drain current that is not positive")
    return Samples(device, width_um, length_um, seed, vth, current)


def spread(vth, current):
    vth = np.asarray(vth, dtype=float)
    current = np.asarray(current, dtype=float)
    if vth.ndim != 1 or vth.shape != current.shape:
        raise HerdsError(f"vth and current samples differ in shape, {vth.shape} and {current.shape}")
    if vth.size < MIN_SAMPLES or vth.size % 2:
        raise HerdsError(f"{vth.size} samples, the fit needs an even count of at least {MIN_SAMPLES}")
    if not np.all(np.isfinite(vth)) or not np.all(np.isfinite(current)):
        raise HerdsError("the samples hold values that are not finite")
    if np.any(current <= 0):
        raise HerdsError("the samples hold a drain current that is not positive")
    beta = current / current.mean() - 1
    return Spread(
        vt_pair_mv=math.sqrt(2) * np.std(vth, ddof=1) * 1e3,
        vt_difference_mv=np.std(vth[0::2] - vth[1::2], ddof=1) * 1e3,
        beta_pair_percent=math.sqrt(2) * np.std(beta, ddof=1) * 100,
        beta_difference_percent=np.std(beta[0::2] - beta[1::2], ddof=1) * 100,
        standard_error=1 / math.sqrt(2 * (vth.size - 1)),
    )


def fit_through_origin(areas_um2, sigmas):
    """Least-squares A of sigma = A / sqrt(W L), and each size's residual."""
    areas = np.asarray(areas_um2, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if areas.ndim != 1 or areas.shape != sigmas.shape:
        raise HerdsError(f"{areas.size} sizes against {sigmas.size} sigmas")
    if areas.size < MIN_SIZES:
        raise HerdsError(f"{areas.size} sizes, the fit needs at least {MIN_SIZES}")
    if not np.all(np.isfinite(areas)) or not np.all(np.isfinite(sigmas)):
        raise HerdsError("the sizes or sigmas hold values that are not finite")
    if np.any(areas <= 0) or np.any(sigmas <= 0):
        raise HerdsError("every area and sigma must be positive")
    if areas.max() / areas.min() < MIN_AREA_SPAN:
        raise HerdsError(f"the areas span {areas.max() / areas.min():.3g} times, "
                         f"the fit needs at least {MIN_AREA_SPAN:g}")
    x = 1 / np.sqrt(areas)
    coefficient = float(np.dot(x, sigmas) / np.dot(x, x))
    fitted = coefficient * x
    return Fit(coefficient, fitted, sigmas - fitted)


def worst(fit):
    """Index of the size whose residual is greatest against its fitted sigma."""
    return int(np.argmax(np.abs(fit.residuals) / fit.fitted))


def kit_mismatch(text, device):
    prefix = device.replace("sg13_", "sg13g2_", 1)
    values = {}
    for term in KIT_TERMS:
        match = re.search(rf"^\s*\.param\s+{prefix}_{term}_mm\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if match is None:
            raise HerdsError(f"the kit's mismatch file sets no {prefix}_{term}_mm")
        try:
            values[term] = float(match.group(1))
        except ValueError:
            raise HerdsError(f"{prefix}_{term}_mm is {match.group(1)!r}, not a number") from None
    return values


def library_of(model_line):
    parts = model_line.split()
    if len(parts) != 3 or parts[0].lower() != ".lib":
        raise HerdsError(f"unexpected model line {model_line!r}")
    return parts[1], parts[2]


def check_plan():
    for device in DEVICES:
        if len(SEEDS[device]) != len(SIZES_UM):
            raise HerdsError(f"{device} lists {len(SEEDS[device])} seeds for {len(SIZES_UM)} sizes")
    if DEVICES_PER_RUN < MIN_SAMPLES or DEVICES_PER_RUN % 2:
        raise HerdsError(f"{DEVICES_PER_RUN} devices a run, the fit needs an even count of at least {MIN_SAMPLES}")


def run_folder(out, device, width_um, length_um):
    return Path(out) / "pelgrom" / f"{device}_{width_um:g}x{length_um:g}"


def device_report(runs, kit_values):
    spreads = [spread(samples.vth, samples.current) for samples, _ in runs]
    areas = [samples.width_um * samples.length_um for samples, _ in runs]
    vt = fit_through_origin(areas, [item.vt_pair_mv for item in spreads])
    beta = fit_through_origin(areas, [item.beta_pair_percent for item in spreads])

    sizes = []
    for number, ((samples, folder), item) in enumerate(zip(runs, spreads)):
        sizes.append({
            "w_um": samples.width_um,
            "l_um": samples.length_um,
            "wl_um2": areas[number],
            "seed": samples.seed,
            "samples": int(samples.vth.size),
            "folder": str(folder),
            "vth_mean_v": float(samples.vth.mean()),
            "id_mean_a": float(samples.current.mean()),
            "sigma_vt_pair_mv": item.vt_pair_mv,
            "fit_vt_pair_mv": float(vt.fitted[number]),
            "residual_vt_pair_mv": float(vt.residuals[number]),
            "difference_sigma_vt_mv": item.vt_difference_mv,
            "sigma_beta_pair_percent": item.beta_pair_percent,
            "fit_beta_pair_percent": float(beta.fitted[number]),
            "residual_beta_pair_percent": float(beta.residuals[number]),
            "difference_sigma_beta_percent": item.beta_difference_percent,
            "standard_error_relative": item.standard_error,
        })

    def worst_entry(fit, unit):
        index = worst(fit)
        return {"w_um": sizes[index]["w_um"], "l_um": sizes[index]["l_um"],
                f"residual_{unit}": float(fit.residuals[index]),
                "relative": float(fit.residuals[index] / fit.fitted[index])}

    kit_vt = kit_values["delvto"] * 1e3 * math.sqrt(2)
    kit_beta = kit_values["factuo"] * 100 * math.sqrt(2)
    return {
        "a_vt_pair_mv_um": vt.coefficient,
        "a_beta_pair_percent_um": beta.coefficient,
        "worst_vt_residual": worst_entry(vt, "mv"),
        "worst_beta_residual": worst_entry(beta, "percent"),
        "kit": {
            "delvto_mm_v_um": kit_values["delvto"],
            "factuo_mm_um": kit_values["factuo"],
            "dw_mm_m": kit_values["dw"],
            "dl_mm_m": kit_values["dl"],
            "a_vt_pair_mv_um": kit_vt,
            "a_beta_pair_percent_um": kit_beta,
            "fit_over_kit_vt": vt.coefficient / kit_vt,
            "fit_over_kit_beta": beta.coefficient / kit_beta,
        },
        "sizes": sizes,
    }


def print_report(report, cpu_spice, cpu_python, runs, path):
    bias = report["bias"]
    print(f"Pelgrom fits, {bias['corner']} {bias['temp_c']:g} C with the kit's mismatch models, "
          f"{report['samples_per_size']} devices a size, pair coefficients")
    print(f"vth from the PSP op at |VGS| {bias['vgs_first_v']:g} V and |VDS| {bias['vds_v']:g} V, "
          f"beta from ids at |VGS| = vth + {bias['vov_v']:g} V")
    print(f"{'device':<13} {'W':>5} {'L':>5} {'WL':>6}  {'sigma dVth pair (mV)':^22}  {'sigma dbeta/beta pair (%)':^25}")
    print(f"{'':<13} {'um':>5} {'um':>5} {'um2':>6}  {'sim':>6} {'fit':>6} {'resid':>7}  "
          f"{'sim':>7} {'fit':>7} {'resid':>8}")
    for device, entry in report["devices"].items():
        for size in entry["sizes"]:
            print(f"{device:<13} {size['w_um']:5.2f} {size['l_um']:5.2f} {size['wl_um2']:6.3f}  "
                  f"{size['sigma_vt_pair_mv']:6.2f} {size['fit_vt_pair_mv']:6.2f} {size['residual_vt_pair_mv']:+7.2f}  "
                  f"{size['sigma_beta_pair_percent']:7.3f} {size['fit_beta_pair_percent']:7.3f} "
                  f"{size['residual_beta_pair_percent']:+8.3f}")
    for device, entry in report["devices"].items():
        kit = entry["kit"]
        print(f"{device}: A_VT {entry['a_vt_pair_mv_um']:.2f} mV um (kit delvto alone {kit['a_vt_pair_mv_um']:.2f}), "
              f"A_beta {entry['a_beta_pair_percent_um']:.3f} % um (kit factuo alone {kit['a_beta_pair_percent_um']:.3f})")
        for name, label in (("worst_vt_residual", "Vth"), ("worst_beta_residual", "beta")):
            item = entry[name]
            print(f"{device}: greatest {label} residual {item['relative']:+.1%} of the fit at "
                  f"{item['w_um']:g} x {item['l_um']:g} um")
    print(f"cpu time: {cpu_spice:.1f} s in {runs} ngspice runs, {cpu_python:.1f} s in python")
    print(f"written: {path}")


def command(args):
    check_plan()
    out = Path(args.out)
    path = output.clear(out / "pelgrom.json")
    models = kit_path(KIT) / "libs.tech" / "ngspice" / "models"
    if not (models / MISMATCH_FILE).is_file():
        raise HerdsError(f"kit {KIT} has no mismatch library {models / MISMATCH_FILE}")
    mismatch_text = (models / MISMATCH_FILE).read_text()
    kit_values = {device: kit_mismatch(mismatch_text, device) for device in DEVICES}
    model_lines = spice.model_lines(CORNER, KIT, mismatch=True)
    library, section = library_of(model_lines[0])
    start = os.times()

    measured = {}
    for device in DEVICES:
        measured[device] = []
        for (width, length), seed in zip(SIZES_UM, SEEDS[device]):
            folder = run_folder(out, device, width, length)
            samples = measure(device, width, length, DEVICES_PER_RUN, seed, folder)
            np.savetxt(folder / "samples.txt", np.column_stack([samples.vth, samples.current]),
                       header="vth_v id_a", comments="")
            measured[device].append((samples, folder))
    devices = {device: device_report(runs, kit_values[device]) for device, runs in measured.items()}

    spent = os.times()
    cpu_spice = spent.children_user + spent.children_system - start.children_user - start.children_system
    cpu_python = spent.user + spent.system - start.user - start.system

    report = {
        "definition": DEFINITION,
        "pairing": PAIRING,
        "vth_method": VTH_METHOD,
        "beta_method": BETA_METHOD,
        "bias": {"corner": CORNER.process, "temp_c": CORNER.temp, "vds_v": VDS_V,
                 "vgs_first_v": VGS_FIRST_V, "vov_v": VOV_V, "vsb_v": 0.0},
        "samples_per_size": DEVICES_PER_RUN,
        "pairs_per_size": DEVICES_PER_RUN // 2,
        "sizes_um": [list(size) for size in SIZES_UM],
        "seeds": {device: list(SEEDS[device]) for device in DEVICES},
        "devices": devices,
        "run": {
            "ngspice": spice.version(),
            "library": library,
            "section": section,
            "model_lines": model_lines,
            "seed_statement": ".option seed=N in each deck",
            "samples_file": "samples.txt in each size's folder, columns vth_v and id_a",
            "command": "ngspice -b deck.sp",
            "folders": str(out / "pelgrom"),
            "runs": len(DEVICES) * len(SIZES_UM),
        },
        "cpu_s": {"ngspice": cpu_spice, "python": cpu_python},
    }
    output.write_text(path, json.dumps(report, indent=1) + "\n")
    print_report(report, cpu_spice, cpu_python, report["run"]["runs"], path)

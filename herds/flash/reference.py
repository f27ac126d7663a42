import hashlib
import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from herds import output, spice
from herds.errors import HerdsError
from herds.flash import ladder, offset, transfer

SAMPLES = 40
PREDICTIONS = ("offset_low_lsb", "offset_mid_lsb", "offset_high_lsb", "preamp_gain", "ladder_settle_s",
               "ladder_segment_ohm")


def level_linearity(levels):
    """Worst DNL and INL of a row of transition levels: each code width over the mean width between the first
    and last level, and each level against the line through those two. These lines stand apart from
    transfer.linearity, which takes its levels from a ramp's codes."""
    levels = np.asarray(levels, dtype=float)
    width = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not width > 0:
        raise HerdsError("the transition levels do not rise")
    dnl = np.diff(levels) / width - 1
    inl = (levels - (levels[0] + width * np.arange(len(levels)))) / width
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def fingerprint(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def command(args):
    out = Path(args.out)
    report = output.clear(out / "flash.json")
    record = json.loads(Path(args.sizing).read_text())
    netlist = Path(args.netlist).resolve()
    design = record["design"]
    corner = spice.Corner()
    start = os.times()

    def as_run(text, seed=None):
        title, *rest = text.split("\n")
        header = [title, *spice.model_lines(corner, mismatch=seed is not None), f".param vdd={design['vdd_v']:g}",
                  f".include {netlist}"]
        if seed is not None:
            header.append(f".option seed={seed}")
        return "\n".join(header + rest)

    def run(job):
        kind, seed = job
        if kind == "transfer":
            spice.run(as_run(transfer.deck(record)), out / "flash_transfer")
            return spice.parse_figures("\n".join(transfer.figures(out / "flash_transfer")))
        if kind == "sweep":
            spice.run(as_run(transfer.threshold_deck(record)), out / "flash_sweep", expect=["comparators"])
            return transfer.thresholds(out / "flash_sweep")
        if kind == "settle":
            spice.run(as_run(ladder.settle_deck(record)), out / "flash_settle")
            return ladder.simulated_settle(out / "flash_settle", record["predictions"]["lsb_v"]["value"] / 16)
        folder = out / f"flash_offset_{seed:02d}"
        figures = spice.run(as_run(offset.deck(record), seed), folder, expect=["lsb"])
        return offset.trips(figures)

    # the transfer run is the longest, so it starts first
    jobs = [("transfer", None), ("settle", None), ("sweep", None)] + [("offset", seed) for seed in range(1, SAMPLES + 1)]
    with ThreadPoolExecutor(max_workers=min(spice.workers(), len(jobs))) as pool:
        ramp, settle, (levels, gains), *samples = pool.map(run, jobs)
    spent = os.times()

    lsb = record["predictions"]["lsb_v"]["value"]
    threshold_dnl, threshold_inl = level_linearity(levels)
    positions, row = offset.positions(record)
    offsets = {}
    for position, number in positions.items():
        trips = [sample[position][1] for sample in samples]
        offsets[position] = {"comparator": number, "predicted_lsb": record["predictions"][f"offset_{position}_lsb"]["value"],
                             "sigma_lsb": float(np.std(trips, ddof=1)), "mean_lsb": float(np.mean(trips)),
                             "trips_lsb": [round(trip, 6) for trip in trips],
                             "swept_gain": float(gains[number - 1])}
    result = {
        "generator": "herds reference flash, by make reference",
        "netlist": str(args.netlist), "netlist_sha256": fingerprint(netlist), "corner": "tt 27 C",
        "predictions": {name: record["predictions"][name]["value"] for name in PREDICTIONS},
        "transfer": {**ramp, "threshold_dnl_lsb": threshold_dnl, "threshold_inl_lsb": threshold_inl,
                     "threshold_levels_lsb": [round(float(level) / lsb, 6) for level in levels],
                     "threshold_gains": [round(float(gain), 4) for gain in gains]},
        "settling": {"predicted_s": record["predictions"]["ladder_settle_s"]["value"], "simulated_s": settle,
                     "allowed_s": 1 / design["fs_hz"] / 4},
        "offset": {"samples": SAMPLES, "seeds": [1, SAMPLES], "row": row, **offsets},
        "cpu_s": spent.children_user + spent.children_system - start.children_user - start.children_system,
        "ngspice": spice.version(),
    }
    output.write_text(report, json.dumps(result, indent=1) + "\n")
    print(f"flash reference at tt 27 C, {result['cpu_s'] / 60:.1f} core-minutes")
    print(f"transfer bench: dnl {ramp['dnl_lsb']:.3f} LSB, inl {ramp['inl_lsb']:.3f} LSB, missing codes "
          f"{ramp['missing_codes']:g}; DC thresholds: dnl {threshold_dnl:.3f} LSB, inl {threshold_inl:.3f} LSB")
    print(f"ladder settling: {settle * 1e12:.0f} ps in the transient, {result['settling']['predicted_s'] * 1e12:.0f} ps "
          f"predicted, {result['settling']['allowed_s'] * 1e12:.0f} ps allowed")
    for position, entry in offsets.items():
        print(f"comparator {entry['comparator']:2d} ({position}): offset sigma {entry['sigma_lsb']:.3f} LSB over "
              f"{SAMPLES} samples, {entry['predicted_lsb']:.3f} LSB predicted; preamp gain {entry['swept_gain']:.3f} "
              "in the DC sweep" + (", the offset_sigma row" if position == row else ""))
    print(f"written: {report}")

import json
import math
from pathlib import Path

import pytest

from herds import spice
from herds.constellation import SELECT
from herds.vm.cells import VIRTUAL_GROUNDS
from vm_decks import CORNERS, SUPPLY, deck, expected_names, vm_bench, vm_setting

ROOT = Path(__file__).resolve().parents[1]
DIFFERENTIAL = 0.01
TOLERANCE = 0.05
GROUND_NAMES = ("ip", "qp", "in", "qn")
CURRENTS = {f"i_{name}": f"i(v{ground})" for name, ground in zip(GROUND_NAMES, VIRTUAL_GROUNDS)}


@pytest.fixture(scope="module", params=[3, 31], ids=["3 slices", "31 slices"])
def built(request):
    if request.param == 3:
        return request.getfixturevalue("three_slice_vm")
    folder = ROOT / "build" / "vm"
    assert (folder / "sizing.json").is_file(), "run make build first: build/vm/sizing.json is missing"
    return json.loads((folder / "sizing.json").read_text()), folder / "vm.spice"


def run_vm(record, netlist, settings, folder):
    segments, vcm = record["design"]["segments"], record["design"]["vcm_v"]
    lines = vm_bench(segments, vcm)
    tagged = [(tag, vm_setting(segments, *setting, DIFFERENTIAL, vcm)) for tag, setting in settings]
    figures = spice.run(deck(netlist, CORNERS["tt"], lines, tagged, CURRENTS), folder,
                        expect=expected_names(tagged, CURRENTS))
    return {tag: [figures[f"{name}_{tag}"] for name in CURRENTS] for tag, _ in settings}


def slice_current(record):
    return record["design"]["slices"] * (DIFFERENTIAL / 2) / record["predictions"]["slice_ohm_tt"]["value"]


def pending_rows(prefix):
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return [line for line in lines if line.startswith(prefix)]


# whole VM at DC

def test_full_code_current_against_the_slice_resistance(built, tmp_path):
    record, netlist = built
    slices = record["design"]["slices"]
    full = slices
    settings = [(f"p{phase}", (phase, full, full)) for phase in range(4)]
    currents = run_vm(record, netlist, settings, tmp_path / "run")
    predicted = slice_current(record)

    # select 0: phase k sends rf_p into vg_k and rf_n into vg_(k+2)
    errors = []
    for phase in range(4):
        measured = currents[f"p{phase}"]
        assert measured[phase] > 0 and measured[(phase + 2) % 4] < 0
        for ground in ((phase + 1) % 4, (phase + 3) % 4):
            assert abs(measured[ground]) < 0.01 * predicted
        errors += [measured[phase] / predicted - 1, -measured[(phase + 2) % 4] / predicted - 1]

    worst = max(errors, key=abs)
    listed = pending_rows("herds:accuracy:slice_resistance")
    if abs(worst) <= TOLERANCE:
        assert listed == [], f"{slices} slices within {TOLERANCE:.0%}, yet listed as a miss"
    else:
        assert len(listed) == 1 and f"{slices} slices" in listed[0], f"{worst:+.1%} at {slices} slices is unlisted"


@pytest.mark.parametrize("codes, select", [((0, "full"), 1), (("full", 0), 3)])
def test_code_moves_the_current_to_the_grounds_of_its_select(built, tmp_path, codes, select):
    record, netlist = built
    full = record["design"]["slices"]
    code_i, code_q = (full if code == "full" else code for code in codes)
    assert SELECT[(code_i & 1, code_q & 1)] == select
    currents = run_vm(record, netlist, [("p0", (0, code_i, code_q))], tmp_path / "run")["p0"]
    predicted = slice_current(record)

    # select r sends bb_k to vg_(k+r): phase 0 puts rf_p on bb_0 and rf_n on bb_2
    assert currents[select % 4] == pytest.approx(predicted, rel=TOLERANCE)
    assert currents[(select + 2) % 4] == pytest.approx(-predicted, rel=TOLERANCE)
    for ground in ((select + 1) % 4, (select + 3) % 4):
        assert abs(currents[ground]) < 0.01 * predicted


# decoder and rotator alone

@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_decoder_gives_exactly_the_select_of_the_table(built, tmp_path, corner):
    _, netlist = built
    lines = ["xdec i q sel_0 sel_1 sel_2 sel_3 vdd vss vm_decoder", "vi i 0 0", "vq q 0 0",
             f"vvdd vdd 0 {SUPPLY:g}", "vvss vss 0 0"]
    settings = [(f"c{bit_i}{bit_q}", {"vi": SUPPLY * bit_i, "vq": SUPPLY * bit_q}) for bit_i, bit_q in SELECT]
    prints = {f"sel{select}": f"v(sel_{select})" for select in range(4)}
    figures = spice.run(deck(netlist, CORNERS[corner], lines, settings, prints), tmp_path / "run",
                        expect=expected_names(settings, prints))
    for (bit_i, bit_q), chosen in SELECT.items():
        levels = [figures[f"sel{select}_c{bit_i}{bit_q}"] for select in range(4)]
        high = [select for select, level in enumerate(levels) if level > 0.9 * SUPPLY]
        low = [select for select, level in enumerate(levels) if level < 0.1 * SUPPLY]
        assert high == [chosen], levels
        assert len(low) == 3, levels


def test_rotator_sends_each_branch_to_its_select_ground(built, tmp_path):
    record, netlist = built
    vcm = record["design"]["vcm_v"]
    lines = ["xrot bb_0 bb_1 bb_2 bb_3 sel_0 sel_1 sel_2 sel_3 vg_0 vg_1 vg_2 vg_3 vss vm_rotator", "vvss vss 0 0"]
    lines += [f"vsel{select} sel_{select} 0 0" for select in range(4)]
    lines += [f"vg{ground} vg_{ground} 0 {vcm:g}" for ground in range(4)]
    lines += [f"ibb{branch} 0 bb_{branch} dc 0" for branch in range(4)]
    injected = 10e-6
    settings = []
    for select in range(4):
        for branch in range(4):
            values = {f"vsel{other}": SUPPLY * (other == select) for other in range(4)}
            values.update({f"ibb{other}": injected * (other == branch) for other in range(4)})
            settings.append((f"r{select}k{branch}", values))
    prints = {f"vg{ground}": f"i(vg{ground})" for ground in range(4)}
    figures = spice.run(deck(netlist, CORNERS["tt"], lines, settings, prints), tmp_path / "run",
                        expect=expected_names(settings, prints))
    for select in range(4):
        for branch in range(4):
            currents = [figures[f"vg{ground}_r{select}k{branch}"] for ground in range(4)]
            target = (branch + select) % 4
            assert currents[target] == pytest.approx(injected, rel=1e-3)
            assert all(abs(current) < 1e-3 * injected for ground, current in enumerate(currents) if ground != target)


# second sources of the sizing's other predictions

def test_mixer_gate_capacitance_against_an_ac_run(built, tmp_path):
    record, netlist = built
    switch, vcm = record["devices"]["mixer_switch"], record["design"]["vcm_v"]
    lines = [f"xm d g s 0 sg13_lv_nmos w={switch['w_um']:g}u l={switch['l_um']:g}u ng=1 m=1",
             f"vg g 0 dc {SUPPLY:g} ac 1", f"vd d 0 {vcm:g}", f"vs s 0 {vcm:g}"]
    text = "\n".join(["* mixer gate", *spice.model_lines(CORNERS["tt"]), *lines, ".control", "ac lin 1 1e8 1e8",
                      "let cin = imag(-i(vg)) / (2 * pi * 1e8)", "print cin", ".endc", ".end", ""])
    figures = spice.run(text, tmp_path / "run", expect=["cin"])
    assert record["predictions"]["mixer_gate_f"]["value"] == pytest.approx(figures["cin"], rel=0.05, abs=0)


def test_decoder_output_resistance_at_its_worst_corner(built, tmp_path):
    record, netlist = built
    lines = ["xdec i q sel_0 sel_1 sel_2 sel_3 vdd vss vm_decoder", f"vi i 0 {SUPPLY:g}", f"vq q 0 {SUPPLY:g}",
             f"vvdd vdd 0 {SUPPLY:g}", "vvss vss 0 0", "iload sel_0 0 dc 0"]
    settings = [("none", {"iload": 0.0}), ("load", {"iload": 10e-6})]
    prints = {"level": "v(sel_0)"}
    figures = spice.run(deck(netlist, CORNERS["ss_hot"], lines, settings, prints), tmp_path / "run",
                        expect=expected_names(settings, prints))
    resistance = (figures["level_none"] - figures["level_load"]) / 10e-6
    assert record["predictions"]["decoder_output_ohm"]["value"] == pytest.approx(resistance, rel=0.1)
    assert math.isfinite(resistance) and resistance > 0

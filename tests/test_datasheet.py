import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from herds import cli
from herds.errors import HerdsError
from herds.vm import datasheet, twotone
from herds.vm.datasheet import Point, Row, Value

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "vm_datasheet"
LIMITS = CASE / "limits.toml"


def case_copy(tmp_path, values=None):
    inputs = tmp_path / "inputs"
    shutil.copytree(CASE, inputs)
    if values is not None:
        shutil.copy(CASE / values, inputs / "values.csv")
    return inputs


def sheet_command(tmp_path, inputs, limits=LIMITS):
    return ["datasheet", "vm", "--inputs", str(inputs), "--limits", str(limits), "--readme", str(ROOT / "README.md"),
            "--out", str(tmp_path / "sheet" / "vm_datasheet.rst"), "--figures", str(tmp_path / "sheet" / "figures")]


def written(tmp_path):
    folder = tmp_path / "sheet"
    return sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*") if path.is_file())


def edit_values(inputs, change):
    path = inputs / "values.csv"
    path.write_text(change(path.read_text()))


def test_the_case_gives_the_sheet_and_four_small_figures(tmp_path):
    assert cli.main(sheet_command(tmp_path, case_copy(tmp_path))) == 0
    text = (tmp_path / "sheet" / "vm_datasheet.rst").read_text()
    for name in datasheet.FIGURES.values():
        path = tmp_path / "sheet" / "figures" / name
        assert 0 < path.stat().st_size <= datasheet.FIGURE_BYTES
        assert f".. figure:: figures/{name}" in text
    record = json.loads((CASE / "collected.json").read_text())
    assert text.count(f"bench of ``{record['run']}`` at commit {record['commit']}.") == 4
    assert "   * - vg_ip, vg_qp, vg_in, vg_qn\n     - inout\n" in text
    assert "   * - iip3\n     - in-band IIP3" in text
    assert "     - at least 10\n     - 14.883\n     - 16\n     - dBm\n     - tt 27 °C\n     - met\n" in text


def test_the_monte_carlo_statistics_of_the_case():
    rows = datasheet.spec_rows(LIMITS)
    values = datasheet.read_values(CASE / "values.csv", rows)
    stats = datasheet.statistics(rows["weight_error"], values["weight_error"])
    samples = [0.00904806, 0.0159371, 0.0156424, 0.0211, 0.0072, 0.0134]
    assert [entry.count for entry in stats] == [6, 3, 3]
    assert stats[0].mean == pytest.approx(np.mean(samples))
    assert stats[0].sigma == pytest.approx(np.std(samples, ddof=1))
    assert stats[0].worst.point == Point("tt", 27.0, 1)
    assert stats[1].worst.point == Point("tt", -40.0, 2)


@pytest.mark.parametrize("values, message", [("values_row_missing.csv", "lo_duty lacks 1 of its 4 points"),
                                             ("values_unparsable.csv", "'15.3x' of iip3 is not a number")])
def test_a_broken_values_file_is_refused_and_nothing_is_written(tmp_path, capsys, values, message):
    # earlier outputs go first, so that no old sheet survives a refused run
    (tmp_path / "sheet" / "figures").mkdir(parents=True)
    (tmp_path / "sheet" / "vm_datasheet.rst").write_text("old sheet\n")
    (tmp_path / "sheet" / "figures" / "vm_constellation.png").write_text("old figure\n")
    assert cli.main(sheet_command(tmp_path, case_copy(tmp_path, values))) == 1
    assert message in capsys.readouterr().err
    assert written(tmp_path) == []


def test_a_refused_run_makes_no_folder(tmp_path):
    assert cli.main(sheet_command(tmp_path, case_copy(tmp_path, "values_row_missing.csv"))) == 1
    assert not (tmp_path / "sheet").exists()


@pytest.mark.parametrize("change, message", [
    (lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("lo_duty,")),
     "lo_duty lacks 4 of its 4 points"),
    (lambda text: text.replace("iip3,ss temp=27,15.3,", "iip3,ss temp=27,nan,"), "the figure of iip3 is nan"),
    (lambda text: text.replace("iip3,ss temp=27,15.3,", "iip3,ss temp=-40,15.3,"), "given twice"),
    (lambda text: text + "iip3,ff temp=27,15.3,dBm,layout\n", "not judged at 'ff temp=27'"),
    (lambda text: text + "slew,tt temp=27,1.0,V/ns,layout\n", "'slew' is no row"),
    (lambda text: text.replace("iip3,ss temp=27,15.3,dBm,", "iip3,ss temp=27,15.3,dB,"), "is in 'dB', not 'dBm'"),
    (lambda text: text.replace("iip3,ss temp=27,15.3,dBm,layout", "iip3,ss temp=27,15.3,dBm"), "4 fields, not 5"),
    (lambda text: text.replace("row,where,", "row,point,"), "does not start with the columns"),
    (lambda text: text.replace("iip3,ss temp=27,", "iip3,ss at 27,"), "is not a corner, a temperature"),
])
def test_a_garbled_values_file_is_refused(tmp_path, change, message):
    inputs = case_copy(tmp_path)
    edit_values(inputs, change)
    rows = datasheet.spec_rows(LIMITS)
    with pytest.raises(HerdsError, match=message):
        datasheet.read_values(inputs / "values.csv", rows)


def test_a_missing_input_is_refused(tmp_path):
    for name in datasheet.INPUT_FILES:
        inputs = case_copy(tmp_path / name)
        (inputs / name).unlink()
        with pytest.raises(HerdsError):
            datasheet.write_sheet(inputs, tmp_path / name / "vm_datasheet.rst", tmp_path / name / "figures", LIMITS,
                                  ROOT / "README.md")
        assert not (tmp_path / name / "figures").exists()


def test_a_table_of_another_run_is_refused(tmp_path):
    inputs = case_copy(tmp_path)
    table = inputs / "table.md"
    table.write_text(table.read_text().replace("| 14.883 | 16 | met |", "| 14.884 | 16 | met |"))
    with pytest.raises(HerdsError, match="least of iip3 reads 14.884"):
        datasheet.write_sheet(inputs, tmp_path / "vm_datasheet.rst", tmp_path / "figures", LIMITS, ROOT / "README.md")


def test_a_table_line_that_no_row_matches_is_refused(tmp_path):
    inputs = case_copy(tmp_path)
    table = inputs / "table.md"
    table.write_text(table.read_text().replace("virtual grounds | at least 20 |", "virtual grounds | at least 18 |"))
    with pytest.raises(HerdsError, match="0 lines for the row iip3_stretch"):
        datasheet.write_sheet(inputs, tmp_path / "vm_datasheet.rst", tmp_path / "figures", LIMITS, ROOT / "README.md")


def test_a_printed_figure_agrees_within_half_its_last_digit():
    assert datasheet.printed_agrees("14.883", 14.8835 - 1e-7)
    assert not datasheet.printed_agrees("14.883", 14.8835 + 1e-7)
    assert datasheet.printed_agrees("14.883", 14.8825 + 1e-7)
    assert not datasheet.printed_agrees("14.883", 14.8825 - 1e-7)
    assert datasheet.printed_agrees("1.0261e-06", 1.02615e-06 - 1e-13)
    assert not datasheet.printed_agrees("1.0261e-06", 1.02615e-06 + 1e-13)
    with pytest.raises(HerdsError, match="is not a number"):
        datasheet.printed_agrees("n/a", 1.0)


def test_the_worst_entry_in_both_orders():
    low, high = Value(Point("tt", 27.0), 1.0, "tt temp=27"), Value(Point("ss", 85.0), 2.0, "ss temp=85")
    least_row = Row("iip3", "", "dBm", 10, None, frozenset())
    most_row = Row("lo_current", "", "mA", None, 10, frozenset())
    open_row = Row("added_noise", "", "dB", None, None, frozenset())
    for entries in ([low, high], [high, low]):
        assert least_row.worst(entries) is low
        assert most_row.worst(entries) is high
        assert open_row.worst(entries) is None
        stats = datasheet.statistics(most_row, entries)
        assert stats[0].worst is high


def test_the_least_and_greatest_in_both_orders():
    rows = datasheet.spec_rows(LIMITS)
    values = datasheet.read_values(CASE / "values.csv", rows)
    table = datasheet.read_table(CASE / "table.md")
    forward = {summary.row.name: summary for summary in datasheet.summaries(rows, values, table)}
    backward = {summary.row.name: summary
                for summary in datasheet.summaries(rows, {name: entries[::-1] for name, entries in values.items()}, table)}
    for found in (forward, backward):
        assert found["iip3"].least.value == 14.8829 and found["iip3"].greatest.value == 16.0
        assert found["lo_current"].worst.point == Point("tt", -40.0)
        assert found["lo_duty"].worst.point == Point("tt", 27.0)


def test_the_plotted_points_must_be_the_worst(tmp_path):
    inputs = case_copy(tmp_path)
    record = json.loads((inputs / "collected.json").read_text())
    record["points"]["phases"] = {"corner": "ss", "temp": 27.0}
    (inputs / "collected.json").write_text(json.dumps(record))
    with pytest.raises(HerdsError, match="shows the phases at ss 27 °C"):
        datasheet.write_sheet(inputs, tmp_path / "vm_datasheet.rst", tmp_path / "figures", LIMITS, ROOT / "README.md")


def test_a_recomputed_figure_agrees_within_its_tolerance():
    for offset in (0.0009, -0.0009):
        datasheet.agree("sic", 27.0925 + offset, 27.0925, datasheet.SIC_AGREEMENT_DB, "dB")
    for offset in (0.0011, -0.0011):
        with pytest.raises(HerdsError, match="but values.csv gives 27.0925 dB"):
            datasheet.agree("sic", 27.0925 + offset, 27.0925, datasheet.SIC_AGREEMENT_DB, "dB")


def test_the_constellation_holds_to_the_recorded_cancellation():
    with pytest.raises(HerdsError, match="gives a cancellation of 27.0925 dB"):
        datasheet.constellation_data(CASE / "weights_currents.txt", 27.0925 + 0.0011)


def test_the_spectrum_holds_to_the_recorded_iip3():
    record = json.loads((CASE / "collected.json").read_text())
    iip3 = 14.8829
    for offset in (0.009, -0.009):
        datasheet.spectrum_data(CASE / "twotone_spectrum.csv", record["tone_dbm"], iip3 + offset)
    for offset in (0.011, -0.011):
        with pytest.raises(HerdsError, match="gives an IIP3"):
            datasheet.spectrum_data(CASE / "twotone_spectrum.csv", record["tone_dbm"], iip3 + offset)


def test_a_short_weights_record_is_refused(tmp_path):
    lines = (CASE / "weights_currents.txt").read_text().splitlines(True)
    (tmp_path / "currents.txt").write_text("".join(lines[:-1]))
    with pytest.raises(HerdsError, match="are not the settings of the weights bench"):
        datasheet.read_currents(tmp_path / "currents.txt")


def twotone_run(folder, lo_hz=2.4e9, divider=16, amplitude=1e-3):
    """A synthetic twotone run: one tone at -2 delta in the complex baseband current, four square phases."""
    folder.mkdir(parents=True)
    period = 1 / lo_hz
    step = period / twotone.SAMPLES_PER_CYCLE
    time = np.arange((twotone.SETTLE_CYCLES + divider) * twotone.SAMPLES_PER_CYCLE + 1) * step
    angle = 2 * np.pi * (-2 * lo_hz / divider) * time
    baseband = amplitude * np.exp(1j * angle)
    columns = [baseband.real / 2, baseband.imag / 2, -baseband.real / 2, -baseband.imag / 2, np.full(time.size, -5e-3)]
    quarter = np.floor((time % period) / (period / 4) + 1e-9) % 4
    gates = [1.2 * (quarter == phase) for phase in range(4)]
    table = np.column_stack([time, *columns, *gates, np.full(time.size, 1.2)])
    header = ["time"] + twotone.COLUMNS + twotone.PROBES
    np.savetxt(folder / "wave.txt", table, header=" ".join(header), comments="", fmt="%.12e")
    (folder / "run.log").write_text(f"lo_hz = {lo_hz:g}\ntone_dbm = -20\nsource_ohm = 100\ndelta_divider = {divider}\n")


def signoff_run(tmp_path):
    """A run folder of the case's figures, with the weights currents and synthetic twotone records."""
    folder = tmp_path / "build" / "signoff" / "vm"
    (folder / "spec" / "weights" / "tt_temp_27").mkdir(parents=True)
    shutil.copy(CASE / "values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASE / "table.md", folder / "spec" / "table.md")
    shutil.copy(CASE / "weights_currents.txt", folder / "spec" / "weights" / "tt_temp_27" / "currents.txt")
    twotone_run(folder / "spec" / "twotone" / "tt_temp_27")
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    return folder


def test_a_collection_copies_the_tables_and_extracts_the_plots_inputs(tmp_path):
    folder = signoff_run(tmp_path)
    inputs = tmp_path / "inputs"
    datasheet.collect(folder, inputs, "signoff run signoff/vm.toml", "0000000", LIMITS, ROOT / "signoff" / "vm.toml")
    assert (inputs / "values.csv").read_text() == (CASE / "values.csv").read_text()
    assert (inputs / "weights_currents.txt").read_text() == (CASE / "weights_currents.txt").read_text()
    record = json.loads((inputs / "collected.json").read_text())
    assert record["written_by"] == "herds datasheet vm --collect build/signoff/vm --commit 0000000"
    assert record["verdict"] == "SIGNOFF OPEN"
    assert record["points"]["spectrum"] == {"corner": "tt", "temp": 27.0}
    assert record["half_supply_v"] == pytest.approx(0.6)
    spectrum = datasheet.read_csv(inputs / "twotone_spectrum.csv", ["multiple", "amplitude_a"])
    assert spectrum[list(spectrum[:, 0]).index(-2), 1] == pytest.approx(1e-3, rel=1e-6)
    assert spectrum[list(spectrum[:, 0]).index(2), 1] < 1e-12
    time, gates = datasheet.phase_data(inputs / "twotone_phases.csv")
    assert time[-1] - time[0] == pytest.approx(1e12 / 2.4e9, abs=1e-3)
    assert all(math.isclose(np.mean(gate > 0.6), 0.25, abs_tol=0.01) for gate in gates)


def test_a_run_that_has_not_ended_is_refused(tmp_path):
    folder = signoff_run(tmp_path)
    (folder / "report.json").unlink()
    inputs = tmp_path / "inputs"
    with pytest.raises(HerdsError, match="holds no report.json"):
        datasheet.collect(folder, inputs, "signoff run signoff/vm.toml", "0000000", LIMITS, ROOT / "signoff" / "vm.toml")
    assert list(inputs.iterdir()) == []


def test_a_collection_needs_the_commit(tmp_path, capsys):
    assert cli.main(["datasheet", "vm", "--collect", str(signoff_run(tmp_path))]) == 1
    assert "--commit" in capsys.readouterr().err


def test_the_committed_sheet_is_the_build_of_its_inputs(tmp_path, in_root):
    sheet, figures = datasheet.write_sheet(Path("doc/signoff/vm"), tmp_path / "doc" / "vm_datasheet.rst",
                                           tmp_path / "doc" / "figures", Path("signoff/vm.limits.toml"),
                                           Path("README.md"))
    assert sheet.read_text() == (ROOT / "doc" / "vm_datasheet.rst").read_text()
    for name in datasheet.FIGURES.values():
        assert (ROOT / "doc" / "figures" / name).stat().st_size <= datasheet.FIGURE_BYTES


@pytest.mark.parametrize("value, expected", [("c", "c"), ("rc", "rc"), (None, None), ("x", None)])
def test_the_extraction_mode_is_read_through_the_vars_of_the_configuration(tmp_path, value, expected):
    config = tmp_path / "vm.toml"
    vars_table = f'[vars]\nparasitics = "{value}"\n\n' if value else ""
    config.write_text(f'{vars_table}[[cell]]\nname = "vm"\nparasitics = "$parasitics"\n')
    if expected is None:
        with pytest.raises(HerdsError, match="does not set"):
            datasheet.parasitics(config)
    else:
        assert datasheet.parasitics(config) == expected

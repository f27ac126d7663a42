import pytest

from herds import spice
from herds.spice import SpiceError

DIVIDER = "\n".join(["* divider", "v1 a 0 1.2", "r1 a b 1k", "r2 b 0 2k",
                     ".control", "op", "let half = v(b)", "print half", ".endc", ".end", ""])


def test_figures_come_back_by_name(tmp_path):
    figures = spice.run(DIVIDER, tmp_path / "run", expect=["half"])
    assert figures["half"] == pytest.approx(0.8, rel=1e-9)
    assert (tmp_path / "run" / ".spiceinit").read_text().startswith("set num_threads=1")


def test_missing_figure_raises(tmp_path):
    with pytest.raises(SpiceError, match="quarter"):
        spice.run(DIVIDER, tmp_path / "run", expect=["half", "quarter"])


def test_deck_error_raises(tmp_path):
    with pytest.raises(SpiceError):
        spice.run(DIVIDER.replace("r2 b 0 2k", "x2 b 0 no_such_cell"), tmp_path / "run", expect=["half"])


def test_nonzero_exit_raises(tmp_path):
    # quit with a code prints nothing that the trouble check would catch
    deck = DIVIDER.replace("print half", "print half\nquit 3")
    with pytest.raises(SpiceError, match="exited with 3"):
        spice.run(deck, tmp_path / "run", expect=["half"])


def test_error_printed_with_a_zero_exit_raises(tmp_path):
    deck = DIVIDER.replace("print half", "let twice = nothing * 2\nprint half")
    with pytest.raises(SpiceError, match="invalid"):
        spice.run(deck, tmp_path / "run", expect=["half"])


def test_alter_of_a_missing_vector_raises(tmp_path):
    # the old bias would give the same figure, so only the error tells
    deck = DIVIDER.replace("op\n", "op\nalter v1 dc = gatex\nop\n", 1)
    with pytest.raises(SpiceError, match="no such vector gatex"):
        spice.run(deck, tmp_path / "run", expect=["half"])


def test_failed_measure_raises(tmp_path):
    deck = "\n".join(["* failed measure", "v1 a 0 pulse(0 1 0 1n 1n 5n 10n)", "r1 a 0 1k", ".control",
                      "tran 0.1n 20n", "meas tran cross when v(a)=5 rise=1", "let half = 0.5", "print half",
                      ".endc", ".end", ""])
    with pytest.raises(SpiceError, match="failed"):
        spice.run(deck, tmp_path / "run", expect=["half"])


def test_figure_that_is_not_finite_raises(tmp_path):
    deck = DIVIDER.replace("let half = v(b)", "let half = 1/0")
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path / "run", expect=["half"])


def test_run_folder_is_emptied_first(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.txt").write_text("old")
    spice.run(DIVIDER, folder, expect=["half"])
    assert not (folder / "stale.txt").exists()


@pytest.mark.parametrize("line", ["Error: unknown subckt: x2 b 0 no_such_cell", "measure tdelay failed!",
                                  "Error: no such vector gatex",
                                  "doAnalyses: TRAN:  Timestep too small", "Fatal error in model",
                                  "Warning: singular matrix:  check node ph_0"])
def test_trouble_lines_are_found(line):
    assert spice.trouble_lines(f"ok\n{line}\nok") == [line]


@pytest.mark.parametrize("line", ["Note: No compatibility mode selected!", "Using SPARSE 1.3 as Direct Linear Solver",
                                  "abstol = 1e-15"])
def test_harmless_lines_pass(line):
    assert spice.trouble_lines(line) == []


SINGULAR = "Warning: singular matrix:  check nodes xlo2.pulse and vvdd_lo#branch"


def test_a_singular_matrix_that_gmin_stepping_solved_passes():
    log = f"{SINGULAR}\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nok"
    assert spice.trouble_lines(log) == []


def test_a_run_of_singular_matrices_that_gmin_stepping_solved_passes():
    # as a DC sweep prints them: the warnings first, then their notes
    notes = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    other = "Warning: singular matrix:  check node n.xdut.x1854.nsg13_lv_nmos#NOI"
    assert spice.trouble_lines(f"{SINGULAR}\n\n{other}\n\n{notes}{notes}ok") == []
    assert spice.trouble_lines(f"{SINGULAR}\n\n{other}\n\n{notes}ok") == [SINGULAR, other]


def test_a_singular_point_printed_twice_needs_one_gmin_stepping():
    # as the RC extraction's weights sweep printed it: the same warning twice, then one stepping
    notes = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert spice.trouble_lines(f"{SINGULAR}\n\n{SINGULAR}\n\n{notes}ok") == []
    assert spice.trouble_lines(f"{SINGULAR}\n\n{SINGULAR}\n\nok") == [SINGULAR, SINGULAR]


@pytest.mark.parametrize("after", ["", "\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed",
                                   "\nok\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"])
def test_a_singular_matrix_left_unsolved_is_trouble(after):
    assert SINGULAR in spice.trouble_lines(f"{SINGULAR}{after}")


def test_parse_figures_reads_measure_and_print_lines():
    text = "gain_db             =  2.345000e+01 at=  1.0e+06\n@n.x1.nsg13_lv_nmos[gm] = 4.1e-07\nnothing here"
    assert spice.parse_figures(text) == {"gain_db": 23.45, "@n.x1.nsg13_lv_nmos[gm]": 4.1e-07}


def test_table_errors(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1 2\n")
    assert list(spice.read_table(good, ["time", "v(a)"])["v(a)"]) == [1.0, 2.0]
    with pytest.raises(SpiceError, match="lacks"):
        spice.read_table(good, ["time", "v(b)"])
    with pytest.raises(SpiceError, match="no table"):
        spice.read_table(tmp_path / "absent.txt", ["time"])
    empty = tmp_path / "empty.txt"
    empty.write_text(" time v(a)\n")
    with pytest.raises(SpiceError):
        spice.read_table(empty, ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1 2x\n")
    with pytest.raises(SpiceError, match="not numbers"):
        spice.read_table(garbled, ["time"])
    broken = tmp_path / "broken.txt"
    broken.write_text(" time v(a)\n 0 nan\n")
    with pytest.raises(SpiceError, match="not finite"):
        spice.read_table(broken, ["time"])


@pytest.mark.parametrize("corner", [dict(process="nokit"), dict(res="hot"), dict(temp=float("nan"))])
def test_bad_corner_is_refused(corner):
    with pytest.raises(SpiceError):
        spice.Corner(**corner)


def test_version_names_ngspice():
    assert spice.version().startswith("ngspice-")


def test_a_bench_deck_made_runnable_keeps_its_title_first_and_includes_the_netlist(tmp_path):
    netlist = tmp_path / "vm.spice"
    text = spice.with_netlist("* the title\n.control\nop\n.endc\n.end", netlist, spice.Corner("ss", 85.0), 1.2)
    lines = text.split("\n")
    assert lines[0] == "* the title"
    assert lines[1:5] == spice.model_lines(spice.Corner("ss", 85.0))
    assert lines[5:7] == [".param vdd=1.2", f".include {netlist.resolve()}"]
    assert lines[7:] == [".control", "op", ".endc", ".end"]

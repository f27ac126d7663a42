import pytest

from herds.cli import main
from herds.errors import SpecError
from herds.spec import load_vm_spec


def test_project_spec_reads(in_root):
    spec = load_vm_spec("specs/vm.toml")
    assert spec.kit == "ihp-sg13g2"
    assert (spec.slices, spec.segments) == (31, 5)
    assert spec.slice_ohm == pytest.approx(1550.0)


@pytest.mark.parametrize("slices, segments", [(3, 2), (63, 6)])
def test_slice_counts_at_the_ends_of_the_range_are_taken(in_root, slices, segments):
    spec = load_vm_spec("specs/vm.toml", slices=slices)
    assert (spec.slices, spec.segments) == (slices, segments)


@pytest.mark.parametrize("slices", [1, 30, 32, 127])
def test_slice_count_that_is_not_two_to_the_k_minus_one_is_refused(in_root, slices):
    with pytest.raises(SpecError, match="not 2\\^k - 1") as caught:
        load_vm_spec("specs/vm.toml", slices=slices)
    assert caught.value.key == "--slices"


def test_overrides_replace_the_file(in_root):
    spec = load_vm_spec("specs/vm.toml", slices=3, lo_hz=1.8e9)
    assert (spec.slices, spec.lo_hz) == (3, 1.8e9)


@pytest.mark.parametrize("name, key, words", [
    ("spec_thirty_slices.toml", "slices", "not 2^k - 1"),
    ("spec_no_slices.toml", "slices", "missing"),
    ("spec_zero_resistance.toml", "r_total_ohm", "must be positive"),
    ("spec_negative_resistance.toml", "r_total_ohm", "must be positive"),
    ("spec_share_above_one.toml", "switch_share", "between 0 and 1"),
    ("spec_share_negative.toml", "rotator_share", "between 0 and 1"),
    ("spec_shares_fill_slice.toml", "switch_share", "no share of the slice resistance"),
    ("spec_text_share.toml", "switch_share", "finite number"),
    ("spec_garbled.toml", "(file)", "not valid TOML"),
    ("no_such_spec.toml", "(file)", "no such file"),
])
def test_bad_spec_names_file_and_key(cases, name, key, words):
    with pytest.raises(SpecError) as caught:
        load_vm_spec(cases / name)
    assert caught.value.key == key
    assert name in str(caught.value) and words in str(caught.value)


def test_spec_that_is_not_utf8_gives_one_line(cases, tmp_path, capsys):
    assert main(["size", "vm", "--spec", str(cases / "spec_latin1.toml"), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "not UTF-8" in error and "Traceback" not in error and len(error.strip().splitlines()) == 1


def test_spec_path_that_is_a_folder_gives_one_line(cases, tmp_path, capsys):
    assert main(["size", "vm", "--spec", str(cases), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "is a folder" in error and len(error.strip().splitlines()) == 1


@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_out_that_is_a_folder_gives_one_line(in_root, tmp_path, capsys, command):
    assert main([command, "vm_slice", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "is a folder" in error and len(error.strip().splitlines()) == 1
    assert tmp_path.is_dir()


@pytest.mark.parametrize("command, suffix", [("netlist", "spice"), ("layout", "gds")])
def test_failed_sizing_leaves_no_earlier_output(tmp_path, capsys, command, suffix):
    out = tmp_path / f"vm_slice.{suffix}"
    out.write_text("from an earlier run")
    assert main([command, "vm_slice", "--sizing", str(tmp_path / "absent.json"), "--out", str(out)]) == 1
    assert "herds size vm" in capsys.readouterr().err
    assert not out.exists()

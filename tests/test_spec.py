import pytest

from herds.cli import main
from herds.errors import SpecError
from herds.spec import load_vm_spec


def test_project_spec_reads(in_root):
    spec = load_vm_spec("specs/vm.toml")
    assert spec.kit == "ihp-sg13g2"
    assert spec.slices == 31
    assert spec.slice.switch_w_um == pytest.approx(1.9)


def test_one_slice_is_the_smallest_count(cases):
    assert load_vm_spec(cases / "spec_smallest.toml").slices == 1


@pytest.mark.parametrize("name, key", [
    ("spec_missing_switch_w.toml", "slice.switch_w_um"),
    ("spec_text_width.toml", "slice.switch_w_um"),
    ("spec_zero_length.toml", "slice.rm_l_um"),
    ("spec_no_slices.toml", "slices"),
    ("spec_garbled.toml", "(file)"),
    ("no_such_spec.toml", "(file)"),
])
def test_bad_spec_names_file_and_key(cases, name, key):
    with pytest.raises(SpecError) as caught:
        load_vm_spec(cases / name)
    assert caught.value.key == key
    assert name in str(caught.value)
    assert key in str(caught.value)


def test_command_line_reports_bad_spec(cases, tmp_path, capsys):
    status = main(["netlist", "vm_slice", "--spec", str(cases / "spec_missing_switch_w.toml"),
                   "--out", str(tmp_path / "out.spice")])
    assert status == 1
    error = capsys.readouterr().err
    assert "spec_missing_switch_w.toml" in error and "slice.switch_w_um" in error
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("name, key, allowed", [
    ("spec_short_switch.toml", "slice.switch_l_um", "0.13 to 10 um"),
    ("spec_narrow_resistor.toml", "slice.rm_w_um", "0.5 to 20 um"),
    ("spec_wide_switch.toml", "slice.switch_w_um", "0.15 to 10 um"),
])
def test_size_just_outside_what_the_kit_draws_is_refused(cases, name, key, allowed):
    with pytest.raises(SpecError) as caught:
        load_vm_spec(cases / name)
    assert caught.value.key == key
    assert allowed in str(caught.value)


def test_sizes_at_the_lower_limits_are_taken(cases):
    sizes = load_vm_spec(cases / "spec_at_lower_limits.toml").slice
    assert (sizes.rm_w_um, sizes.rm_l_um, sizes.switch_w_um, sizes.switch_l_um) == (0.5, 0.5, 0.15, 0.13)


def test_spec_that_is_not_utf8_gives_one_line(cases, tmp_path, capsys):
    assert main(["netlist", "vm_slice", "--spec", str(cases / "spec_latin1.toml"),
                 "--out", str(tmp_path / "out.spice")]) == 1
    error = capsys.readouterr().err
    assert "not UTF-8" in error and "Traceback" not in error and len(error.strip().splitlines()) == 1


def test_spec_path_that_is_a_folder_gives_one_line(cases, tmp_path, capsys):
    assert main(["netlist", "vm_slice", "--spec", str(cases), "--out", str(tmp_path / "out.spice")]) == 1
    error = capsys.readouterr().err
    assert "is a folder" in error and len(error.strip().splitlines()) == 1


@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_out_that_is_a_folder_gives_one_line(in_root, tmp_path, capsys, command):
    assert main([command, "vm_slice", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "is a folder" in error and len(error.strip().splitlines()) == 1
    assert tmp_path.is_dir()


@pytest.mark.parametrize("command, suffix", [("netlist", "spice"), ("layout", "gds")])
def test_failed_spec_leaves_no_earlier_output(cases, tmp_path, capsys, command, suffix):
    out = tmp_path / f"vm_slice.{suffix}"
    out.write_text("from an earlier run")
    assert main([command, "vm_slice", "--spec", str(cases / "spec_zero_length.toml"), "--out", str(out)]) == 1
    assert not out.exists()

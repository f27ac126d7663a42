import pytest

from herds.cli import main
from herds.errors import KitError
from herds.kit import kit_path


def test_installed_kit_is_found():
    assert (kit_path("ihp-sg13g2") / "libs.tech").is_dir()


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        kit_path("nokit")


def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_path("ihp-sg13g2")


def test_kit_missing_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        kit_path("ihp-sg13g2")


def test_sizing_refuses_unknown_kit(in_root, cases, tmp_path, capsys):
    status = main(["size", "vm", "--spec", str(cases / "spec_nokit.toml"), "--out", str(tmp_path)])
    assert status == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "sizing.json").exists()

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERDS = [sys.executable, "-c", "import sys; from herds.cli import main; sys.exit(main())"]


def last_line(text):
    return [line for line in text.splitlines() if line.strip()][-1]


def test_a_passing_run_passes_signoff_through(in_root, tmp_path):
    # --only rebuilt compares the build with the committed files in a second; signoff calls that a partial run and
    # exits 0. --only lock judges nothing outside the workspace, which signoff fails. Each run has its own
    # folder, because CI runs the whole signoff of the VM beside the tests and every run empties its folder.
    direct = subprocess.run(["signoff", "run", "signoff/vm.toml", "--only", "rebuilt", "--out",
                             str(tmp_path / "direct")], capture_output=True, text=True)
    ours = subprocess.run([*HERDS, "signoff", "vm", "--only", "rebuilt", "--out", str(tmp_path / "ours")],
                          capture_output=True, text=True)
    assert ours.returncode == direct.returncode == 0
    assert last_line(ours.stdout) == last_line(direct.stdout)
    assert last_line(ours.stdout).startswith("SIGNOFF PARTIAL vm")


def test_a_failing_run_passes_its_status_and_verdict_through(tmp_path):
    # a copy of the project with the noise bench removed, outside the workspace, so that signoff finds no
    # locked specification beside it; the whole spec check of that copy would cost a quarter of an hour
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "signoff", copy / "signoff")
    config = copy / "signoff" / "vm.toml"
    text = config.read_text()
    start = text.index('[[bench]]\nname = "noise"')
    config.write_text(text[:start] + text[text.index("[[bench]]", start + 9):])
    direct = subprocess.run(["signoff", "run", "signoff/vm.toml", "--only", "lock"], cwd=copy, capture_output=True,
                            text=True)
    ours = subprocess.run([*HERDS, "signoff", "vm", "--only", "lock"], cwd=copy, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "PYTHONPATH": str(ROOT)})
    assert ours.returncode == direct.returncode == 1
    assert last_line(ours.stdout) == last_line(direct.stdout)
    assert last_line(ours.stdout).startswith("SIGNOFF FAIL vm")


def test_without_signoff_on_the_path_the_command_fails(tmp_path):
    result = subprocess.run([*HERDS, "signoff", "vm"], cwd=tmp_path, capture_output=True, text=True,
                            env={"PATH": str(tmp_path), "PYTHONPATH": str(ROOT)})
    assert result.returncode == 1
    assert "signoff is not on PATH" in result.stderr

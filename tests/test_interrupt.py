import os
import signal
import subprocess
import sys
import time

import pytest

from herds import cli, spice, theory
from herds.vm import sizing
from herds.cli import main

COMMANDS = {
    "size vm": ["size", "vm"],
    "size flash": ["size", "flash"],
    "netlist": ["netlist", "vm_slice"],
    "layout": ["layout", "vm_slice"],
    "sic": ["sic", "--slices", "31"],
    "delay": ["delay", "--sic", "20", "--bw", "16.25e6"],
    "iip3": ["iip3", "--rs", "50", "--rtotal", "50", "--vod", "0.8", "--rsw", "25"],
    "gmid build": ["gmid", "build", "--corners", "tt"],
    "gmid pelgrom": ["gmid", "pelgrom"],
}


def interrupt(*args, **kwargs):
    raise KeyboardInterrupt


@pytest.mark.parametrize("name", sorted(COMMANDS))
def test_interrupt_gives_one_line_and_no_traceback(in_root, tmp_path, monkeypatch, capsys, name):
    for target in (cli, theory, sizing):
        for function in ("load_vm_spec", "load_flash_spec", "sic_db", "group_delay_s", "read"):
            if hasattr(target, function):
                monkeypatch.setattr(target, function, interrupt)
    monkeypatch.setattr(spice, "run", interrupt)
    extra = ["--out", str(tmp_path / "out")] if name not in ("sic", "delay") else []
    assert main(COMMANDS[name] + extra) == 130
    error = capsys.readouterr().err
    assert error.strip() == "herds: interrupted"


def test_sigint_during_a_table_build_leaves_no_tables(in_root, tmp_path):
    out = tmp_path / "gmid"
    out.mkdir()
    for name in ("tt.npz", "accuracy_ron.json"):
        (out / name).write_text("from an earlier run")
    command = [sys.executable, "-c", "import sys; from herds.cli import main; sys.exit(main())",
               "gmid", "build", "--corners", "tt", "--out", str(out)]

    # a job started in the background inherits an ignored SIGINT, which Python then keeps
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))

    # wait, by count, for ngspice to start on the deck
    deck = out / "run_tt" / "deck.sp"
    for _ in range(600):
        if deck.is_file() or process.poll() is not None:
            break
        time.sleep(0.05)
    assert deck.is_file(), "the build did not reach ngspice"
    time.sleep(0.5)
    os.killpg(process.pid, signal.SIGINT)
    _, error = process.communicate(timeout=60)

    assert process.returncode == 130
    assert error.strip() == "herds: interrupted"
    assert not (out / "tt.npz").exists() and not (out / "accuracy_ron.json").exists()

import json
import os
import subprocess
from pathlib import Path

from herds.netlist.spice import Instance, Subcircuit

GENERATOR = Path(__file__).with_name("hdl21_vm.py")
ROOT = Path(__file__).resolve().parents[2]
VENV_VARIABLE = "HERDS_HDL21_VENV"


class PathFailed(Exception):
    pass


def venv():
    return Path(os.environ.get(VENV_VARIABLE) or ROOT / ".venv-hdl21")


def parse(text):
    """Subcircuits from the generator's JSON, refusing anything that is not a whole device list."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise PathFailed(f"its output is not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("cells"), list) or not data["cells"]:
        raise PathFailed("its output holds no cells")
    cells = []
    for cell in data["cells"]:
        try:
            name, ports, instances = cell["name"], cell["ports"], cell["instances"]
            subcircuit = Subcircuit(_word(name), tuple(_word(port) for port in ports))
            for instance in instances:
                params = tuple((_word(key), _number(value)) for key, value in instance["params"])
                subcircuit.instances.append(Instance(_word(instance["name"]),
                                                     tuple(_word(net) for net in instance["nets"]),
                                                     _word(instance["model"]), params))
        except (KeyError, TypeError, ValueError) as error:
            raise PathFailed(f"its output has a malformed cell ({error!r})") from None
        if not subcircuit.instances:
            raise PathFailed(f"its cell {name} holds no instances")
        cells.append(subcircuit)
    return cells, str(data.get("hdl21", "unknown"))


def _word(value):
    if not isinstance(value, str) or not value or any(character.isspace() for character in value):
        raise ValueError(f"{value!r} is not a netlist name")
    return value


def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{value!r} is not a number")
    return value


def run(record):
    python = venv() / "bin" / "python"
    if not python.is_file():
        raise PathFailed(f"there is no Hdl21 venv at {venv()}")
    try:
        # isolated, so that neither this package nor the environment shadows the venv's hdl21
        result = subprocess.run([str(python), "-I", str(GENERATOR)], input=json.dumps(record), capture_output=True,
                                text=True)
    except OSError as error:
        raise PathFailed(f"the Hdl21 generator did not start ({error})") from None
    if result.returncode != 0:
        lines = [line for line in result.stderr.splitlines() if line.strip()]
        raise PathFailed(f"the Hdl21 generator exited with {result.returncode}: "
                         f"{lines[-1].strip() if lines else 'no message'}")
    return parse(result.stdout)


def vm_cells(record, plain):
    """The VM's cells from the Hdl21 generator, or from the plain generator plain(record) where that path
    fails, and which ran."""
    try:
        cells, version = run(record)
    except PathFailed as failure:
        return plain(record), {"path": "plain", "reason": f"the Hdl21 path failed: {failure}"}
    names = [cell.name for cell in cells]
    expected = [cell.name for cell in plain(record)]
    if sorted(names) != sorted(expected):
        return plain(record), {"path": "plain", "reason": f"the Hdl21 path gave the cells {names}, not {expected}"}
    return cells, {"path": "hdl21", "reason": f"hdl21 {version} in {venv()}"}

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GROUPS = ("vm:", "flash:", "unbuilt:", "herds:")


def rows():
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return [line for line in lines if line.strip() and not line.lstrip().startswith("#")]


def test_every_row_is_in_a_group_of_the_specification():
    strays = [row for row in rows() if not row.startswith(GROUPS)]
    assert strays == []


def test_every_row_has_a_key_and_a_reason():
    for row in rows():
        assert re.match(r"^\S+\s+\S", row), row

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from herds.errors import SpecError


# what the kit's PCells draw: sg13_lv_nmos W 0.15 to 10 um and L 0.13 to 10 um a finger, rppd w and l
# from 0.5 um; the upper bounds of the resistor keep a slice within a sane size
SLICE_RANGES_UM = {
    "rm_w_um": (0.5, 20.0),
    "rm_l_um": (0.5, 200.0),
    "switch_w_um": (0.15, 10.0),
    "switch_l_um": (0.13, 10.0),
}


@dataclass(frozen=True)
class SliceSizes:
    rm_w_um: float
    rm_l_um: float
    switch_w_um: float
    switch_l_um: float


@dataclass(frozen=True)
class VmSpec:
    path: Path
    kit: str
    slices: int
    lo_hz: float
    vcm_v: float
    slice: SliceSizes


def read_toml(path):
    path = Path(path)
    if path.is_dir():
        raise SpecError(path, "(file)", "is a folder, not a specification file")
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SpecError(path, "(file)", "no such file") from None
    except UnicodeDecodeError as error:
        raise SpecError(path, "(file)", f"not UTF-8 text (byte {error.start})") from None
    except OSError as error:
        raise SpecError(path, "(file)", f"cannot be read ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(path, "(file)", f"not valid TOML: {error}") from None


def _take(table, key, path, prefix, kind):
    name = f"{prefix}{key}"
    if key not in table:
        raise SpecError(path, name, "missing")
    value = table[key]
    if kind is str:
        if not isinstance(value, str) or not value:
            raise SpecError(path, name, f"must be a non-empty string, not {value!r}")
        return value
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SpecError(path, name, f"must be a positive integer, not {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(path, name, f"must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise SpecError(path, name, f"must be positive and finite, not {value!r}")
    return value


def load_vm_spec(path="specs/vm.toml"):
    path = Path(path)
    data = read_toml(path)
    table = data.get("slice")
    if not isinstance(table, dict):
        raise SpecError(path, "slice", "missing table")
    sizes = {}
    for key, (low, high) in SLICE_RANGES_UM.items():
        value = _take(table, key, path, "slice.", float)
        if not low <= value <= high:
            raise SpecError(path, f"slice.{key}", f"{value:g} um lies outside the drawable range {low:g} to {high:g} um")
        sizes[key] = value
    sizes = SliceSizes(**sizes)
    return VmSpec(
        path=path,
        kit=_take(data, "kit", path, "", str),
        slices=_take(data, "slices", path, "", int),
        lo_hz=_take(data, "lo_hz", path, "", float),
        vcm_v=_take(data, "vcm_v", path, "", float),
        slice=sizes,
    )

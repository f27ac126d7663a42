import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from herds.errors import SpecError

SEGMENTS = range(2, 7)
SUPPLY_V = 1.2


@dataclass(frozen=True)
class VmSpec:
    path: Path
    kit: str
    slices: int
    lo_hz: float
    vcm_v: float
    r_total_ohm: float
    switch_share: float
    rotator_share: float
    lo_driver: str

    @property
    def segments(self):
        return self.slices.bit_length()

    @property
    def slice_ohm(self):
        return self.r_total_ohm * self.slices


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


def _take(table, key, path, kind):
    if key not in table:
        raise SpecError(path, key, "missing")
    value = table[key]
    if kind is str:
        if not isinstance(value, str) or not value:
            raise SpecError(path, key, f"must be a non-empty string, not {value!r}")
        return value
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecError(path, key, f"must be an integer, not {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(path, key, f"must be a finite number, not {value!r}")
    return float(value)


def check_slices(slices, path, key="slices"):
    allowed = [2 ** segments - 1 for segments in SEGMENTS]
    if isinstance(slices, bool) or not isinstance(slices, int) or slices not in allowed:
        raise SpecError(path, key, f"{slices!r} is not 2^k - 1 for k from {SEGMENTS[0]} to {SEGMENTS[-1]} "
                                   f"({', '.join(map(str, allowed))})")
    return slices


def check(spec):
    path = spec.path
    check_slices(spec.slices, path)
    if not spec.lo_hz > 0:
        raise SpecError(path, "lo_hz", f"{spec.lo_hz:g} Hz must be positive")
    if not 0 < spec.vcm_v < SUPPLY_V:
        raise SpecError(path, "vcm_v", f"{spec.vcm_v:g} V must lie between 0 and {SUPPLY_V:g} V")
    if not spec.r_total_ohm > 0:
        raise SpecError(path, "r_total_ohm", f"{spec.r_total_ohm:g} Ohm must be positive")
    for key in ("switch_share", "rotator_share"):
        share = getattr(spec, key)
        if not 0 < share < 1:
            raise SpecError(path, key, f"{share:g} must lie between 0 and 1")
    if not spec.switch_share + spec.rotator_share < 1:
        raise SpecError(path, "switch_share", f"{spec.switch_share:g} and rotator_share {spec.rotator_share:g} "
                                              "leave no share of the slice resistance to the resistor")
    return spec


def load_vm_spec(path="specs/vm.toml", slices=None, lo_hz=None):
    """Reads the VM design point; slices and lo_hz, where given, override the file."""
    path = Path(path)
    data = read_toml(path)
    spec = VmSpec(
        path=path,
        kit=_take(data, "kit", path, str),
        slices=_take(data, "slices", path, int),
        lo_hz=_take(data, "lo_hz", path, float),
        vcm_v=_take(data, "vcm_v", path, float),
        r_total_ohm=_take(data, "r_total_ohm", path, float),
        switch_share=_take(data, "switch_share", path, float),
        rotator_share=_take(data, "rotator_share", path, float),
        lo_driver=_take(data, "lo_driver", path, str),
    )
    if slices is not None:
        check_slices(slices, path, "--slices")
        spec = replace(spec, slices=slices)
    if lo_hz is not None:
        if not (isinstance(lo_hz, (int, float)) and math.isfinite(lo_hz) and lo_hz > 0):
            raise SpecError(path, "--lo", f"{lo_hz!r} Hz must be positive")
        spec = replace(spec, lo_hz=float(lo_hz))
    return check(spec)


BITS = range(2, 7)


@dataclass(frozen=True)
class FlashSpec:
    path: Path
    kit: str
    bits: int
    fs_hz: float
    full_scale_v: float
    vcm_v: float
    vdd_v: float

    @property
    def lsb_v(self):
        return self.full_scale_v / 2 ** self.bits

    @property
    def comparators(self):
        return 2 ** self.bits - 1


def load_flash_spec(path="specs/flash.toml", bits=None, fs_hz=None):
    """Reads the flash ADC's design point; bits and fs_hz, where given, override the file."""
    path = Path(path)
    data = read_toml(path)
    spec = FlashSpec(
        path=path,
        kit=_take(data, "kit", path, str),
        bits=_take(data, "bits", path, int),
        fs_hz=_take(data, "fs_hz", path, float),
        full_scale_v=_take(data, "full_scale_v", path, float),
        vcm_v=_take(data, "vcm_v", path, float),
        vdd_v=_take(data, "vdd_v", path, float),
    )
    if bits is not None:
        spec = replace(spec, bits=bits)
    if fs_hz is not None:
        spec = replace(spec, fs_hz=fs_hz)
    if isinstance(spec.bits, bool) or spec.bits not in BITS:
        raise SpecError(path, "bits", f"{spec.bits!r} lies outside {BITS[0]} to {BITS[-1]}")
    for key in ("fs_hz", "full_scale_v", "vdd_v"):
        value = getattr(spec, key)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SpecError(path, key, f"{value!r} must be positive")
    if not 0 < spec.vcm_v < spec.vdd_v:
        raise SpecError(path, "vcm_v", f"{spec.vcm_v:g} V must lie between 0 and vdd_v {spec.vdd_v:g} V")
    if not spec.full_scale_v / 2 < min(spec.vcm_v, spec.vdd_v - spec.vcm_v):
        raise SpecError(path, "full_scale_v", f"{spec.full_scale_v:g} V swings beyond the rails around vcm_v "
                                              f"{spec.vcm_v:g} V")
    return spec

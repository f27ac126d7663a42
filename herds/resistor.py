import math
import re
from dataclasses import dataclass

from herds.errors import HerdsError
from herds.kit import kit_path

CORNER_FILE = "cornerRES.lib"
MODEL_FILE = "resistors_mod.lib"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


@dataclass(frozen=True)
class Rppd:
    """Sheet and contact model of the kit's rppd, R = rsh l / (w + dw) + 2 rz / w."""

    sheet_ohm: dict
    width_offset_um: float
    contact_ohm_um: float

    def resistance(self, w_um, l_um, corner="typ"):
        if corner not in self.sheet_ohm:
            raise HerdsError(f"rppd has no sheet resistance for the corner {corner!r}")
        if not (math.isfinite(w_um) and math.isfinite(l_um) and w_um > 0 and l_um > 0):
            raise HerdsError(f"rppd w {w_um!r} um and l {l_um!r} um must be positive")
        return self.sheet_ohm[corner] * l_um / (w_um + self.width_offset_um) + 2 * self.contact_ohm_um / w_um

    def length_um(self, w_um, resistance_ohm, corner="typ"):
        contacts = 2 * self.contact_ohm_um / w_um
        if not resistance_ohm > contacts:
            raise HerdsError(f"an rppd of w {w_um:g} um cannot reach {resistance_ohm:g} Ohm: "
                             f"its contacts alone are {contacts:g} Ohm")
        return (resistance_ohm - contacts) * (w_um + self.width_offset_um) / self.sheet_ohm[corner]

    def width_um(self, l_um, resistance_ohm, corner="typ", low=0.5, high=200.0, steps=60):
        """The width whose resistance at length l_um is resistance_ohm, by a fixed count of halvings."""
        if not self.resistance(high, l_um, corner) < resistance_ohm < self.resistance(low, l_um, corner):
            raise HerdsError(f"no rppd of l {l_um:g} um and w from {low:g} to {high:g} um gives {resistance_ohm:g} Ohm")
        for _ in range(steps):
            middle = (low + high) / 2
            if self.resistance(middle, l_um, corner) > resistance_ohm:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def _number(text, pattern, what, source):
    match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise HerdsError(f"{source} gives no {what}")
    return float(match.group(1))


def parse(corner_text, model_text, source="the kit"):
    sheets = {}
    for corner in ("typ", "bcs", "wcs"):
        section = re.search(rf"^\.LIB\s+res_{corner}\s*$(.*?)^\.ENDL", corner_text, re.MULTILINE | re.DOTALL)
        if section is None:
            raise HerdsError(f"{source} has no section res_{corner}")
        sheets[corner] = _number(section.group(1), rf"^\s*\.param\s+rsh_rppd\s*=\s*{NUMBER}\s*$",
                                 f"rsh_rppd in res_{corner}", source)

    body = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", model_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise HerdsError(f"{source} has no subcircuit rppd")
    body = body.group(1)

    # the subcircuit widens w by weff, and the r3_cmc model adds its own xw
    weff = _number(body, rf"^\+\s*weff\s*=\s*w\s*\+\s*{NUMBER}\s*$", "weff of rppd", source)
    xw = _number(body, rf"^\+\s*xw\s*=\s*{NUMBER}\s*$", "xw of res_rppd", source)
    contact = _number(body, rf"^\+\s*rzspec\s*=\s*{NUMBER}\s*$", "rzspec of rppd", source)
    model = Rppd(sheets, weff * 1e6 + xw, contact * 1e6)
    if min(sheets.values()) <= 0 or model.width_offset_um < 0 or model.contact_ohm_um < 0:
        raise HerdsError(f"{source} gives rppd values that are not positive: {model}")
    return model


def rppd(kit="ihp-sg13g2"):
    models = kit_path(kit) / "libs.tech" / "ngspice" / "models"
    texts = []
    for name in (CORNER_FILE, MODEL_FILE):
        if not (models / name).is_file():
            raise HerdsError(f"kit {kit} has no resistor library {models / name}")
        texts.append((models / name).read_text())
    return parse(*texts, source=str(models))

from herds import spice
from herds.vm.cells import VIRTUAL_GROUNDS, vm_ports

VCM = 0.2
SUPPLY = 1.2
CORNERS = {"tt": spice.Corner("tt", 27.0), "ss_hot": spice.Corner("ss", 85.0, "wcs", "wcs")}


def deck(netlist, corner, lines, settings, prints, title="vm test bench"):
    """One deck: the lines, then for each setting its source values, an op and the printed figures.

    settings is a list of (tag, {source: value}); prints maps a figure name to an expression,
    and each figure is printed as NAME_TAG.
    """
    control = []
    for tag, values in settings:
        control += [f"alter {source} dc = {value:.9g}" for source, value in values.items()]
        control.append("op")
        for name, expression in prints.items():
            control += [f"let {name}_{tag} = {expression}", f"print {name}_{tag}"]
    return "\n".join([f"* {title}", *spice.model_lines(corner), f".include {netlist}", *lines,
                      ".control", *control, ".endc", ".end", ""])


def expected_names(settings, prints):
    return [f"{name}_{tag}" for tag, _ in settings for name in prints]


def vm_bench(segments, vcm=VCM):
    """The whole VM with every input on a DC source and ideal virtual grounds at VCM."""
    ports = vm_ports(segments)
    lines = [f"xvm {' '.join(ports)} vm", f"vrfp rf_p 0 {vcm:g}", f"vrfn rf_n 0 {vcm:g}"]
    lines += [f"v{port} {port} 0 0" for port in ports if port.startswith(("lo_", "code_"))]
    lines += [f"ven en 0 {SUPPLY:g}", f"vvdd_lo vdd_lo 0 {SUPPLY:g}", f"vvdd vdd 0 {SUPPLY:g}", "vvss vss 0 0"]
    lines += [f"v{ground} {ground} 0 {vcm:g}" for ground in VIRTUAL_GROUNDS]
    return lines


def vm_setting(segments, phase, code_i, code_q, differential, vcm=VCM):
    """Sources that hold phase on at DC, put the codes on the bits and drive rf_p and rf_n apart."""
    lo = ("lo_0", "lo_90", "lo_180", "lo_270")
    high = {lo[phase], lo[(phase - 1) % 4]}
    values = {f"v{name}": SUPPLY if name in high else 0.0 for name in lo}
    for bit in range(segments):
        values[f"vcode_i{bit}"] = SUPPLY * ((code_i >> bit) & 1)
        values[f"vcode_q{bit}"] = SUPPLY * ((code_q >> bit) & 1)
    values["vrfp"] = vcm + differential / 2
    values["vrfn"] = vcm - differential / 2
    return values


def as_signoff_runs(text, netlist, corner):
    """A bench deck with what signoff puts before it: the models, the supply parameter and the cells."""
    title, *rest = text.split("\n")
    return "\n".join([title, *spice.model_lines(corner), f".param vdd={SUPPLY:g}", f".include {netlist}", *rest])

"""Closed forms of the reference paper's receiver study (Sections II and III)."""

import math

from herds.errors import HerdsError

SQRT3 = math.sqrt(3.0)


def check_positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise HerdsError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def sic_db(slices):
    """Worst-case quantisation-limited cancellation of n slices, equation (2)."""
    if isinstance(slices, bool) or not isinstance(slices, int) or slices < 1:
        raise HerdsError(f"the slice count must be an integer of at least 1, not {slices!r}")
    return 20 * math.log10(slices + 1) - 20 * math.log10(math.sqrt(2))


def group_delay_s(sic, bandwidth_hz, integrated=False):
    """Tolerable group delay of equation (1): the arcsine form and the small-angle form.

    With integrated=True both are multiplied by the square root of 3, for band-integrated
    cancellation instead of cancellation at the band edge.
    """
    bandwidth_hz = check_positive("the bandwidth", bandwidth_hz)
    if isinstance(sic, bool) or not isinstance(sic, (int, float)) or not math.isfinite(sic):
        raise HerdsError(f"the cancellation must be a number of dB, not {sic!r}")
    if not sic > 0:
        raise HerdsError(f"a cancellation of {sic:g} dB has no group delay: SIC must lie above 0 dB")
    residue = 10 ** (-sic / 20)
    exact = 2 / (math.pi * bandwidth_hz) * math.asin(residue / 2)
    small_angle = residue / (math.pi * bandwidth_hz)
    scale = SQRT3 if integrated else 1.0
    return exact * scale, small_angle * scale


def switch_coefficients(rs, rm, rsw, vod):
    """a1 and a3 of the square-law switch model of Section III-C.

    The text copy prints (Rsw + Rs) to the fifth power, which does not give a3 the unit A/V^3.
    The fourth power used here does, and it reproduces the paper's +20 dBm at Rsw = 25 Ohm.
    """
    rs = check_positive("Rs", rs)
    rsw = check_positive("Rsw", rsw)
    vod = check_positive("the overdrive", vod)
    if isinstance(rm, bool) or not isinstance(rm, (int, float)) or not math.isfinite(rm) or rm < 0:
        raise HerdsError(f"Rm must be zero or positive, not {rm!r}")
    a1 = 1 / (rs + rm + rsw)
    a3 = -rs * rsw ** 2 / (2 * vod ** 2 * (rsw + rs) ** 4)
    return a1, a3


def watts_to_dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def amplitude_to_dbm(amplitude_v, rs):
    """Power of a source amplitude referred to Rs, A^2 / (2 Rs), as the paper's Fig. 8(b) uses."""
    return watts_to_dbm(amplitude_v ** 2 / (2 * rs))


def switch_iip3_dbm(rs, rm, rsw, vod, relation="paper"):
    """IIP3 of the square-law model, referred to Rs.

    relation "paper" is the paper's sqrt(3/4 |a1/a3|); "two-tone" is the textbook
    sqrt(4/3 |a1/a3|), about 2.5 dB higher, which a two-tone simulation follows.
    """
    a1, a3 = switch_coefficients(rs, rm, rsw, vod)
    factor = {"paper": 3 / 4, "two-tone": 4 / 3}.get(relation)
    if factor is None:
        raise HerdsError(f"unknown IIP3 relation {relation!r}")
    return amplitude_to_dbm(math.sqrt(factor * abs(a1 / a3)), rs)


GAMMA = 2 / math.pi ** 2


def shunt_resistance(series):
    """Shunt of the LTI noise model for a 4-phase mixer, 4 gamma / (1 - 4 gamma) times its series resistance."""
    series = check_positive("the series resistance", series)
    return 4 * GAMMA / (1 - 4 * GAMMA) * series


def parallel(*resistances):
    return 1 / sum(1 / resistance for resistance in resistances)


def opamp_noise_resistance(gm_input=23.4e-3, gm_load=12.8e-3):
    """Input noise of the baseband op-amp as v_n,amp^2 / 4kT in Ohm, with the gm of one input device and one load.

    The two input devices and the two loads each add a drain noise of 4kT gm, and the differential
    input noise is twice that of one side. The text's 4kT(gm1 + gm2)/gm1^2 with gm1 = 46.8 mS and
    gm2 = 25.6 mS is a quarter of this and leaves Table I 1.1 to 2.2 dB low. This reading was
    picked because it reproduces the analysis column of Table I, so that column does not check
    this term on its own. Half of it, one side alone, gives 5.68, 8.78 and 10.95 dB.
    """
    gm_input = check_positive("the input gm", gm_input)
    gm_load = check_positive("the load gm", gm_load)
    return 2 * (gm_input + gm_load) / gm_input ** 2


def noise_factor(rs, series, shunt, rf, noise_resistance):
    """Noise factor of equation (3), with Rm + Rsw as series, Rsh or Req as shunt and v_n,amp^2 / 4kT in Ohm.

    The op-amp gain does not appear. Rb = Rf/(1 + A) only loads a noiseless amplifier whose noise
    is referred to its input, and a nodal solution of the LTI model gives the same factor for A
    from 10 to 1e9.
    """
    rs = check_positive("Rs", rs)
    series = check_positive("Rm + Rsw", series)
    shunt = check_positive("the shunt resistance", shunt)
    rf = check_positive("Rf", rf)
    noise_resistance = check_positive("the op-amp noise resistance", noise_resistance)
    total = rs + series

    switch = series / rs
    folding = total ** 2 / (rs * shunt)
    # the text copy prints gamma (Rf/Rs) (R/(gamma Rf)) without the square, which would make the
    # Rf noise independent of Rf. Referring the Rf noise current to the source gives the square.
    feedback = GAMMA * rf / rs * (total / (GAMMA * rf)) ** 2
    amplifier = GAMMA * noise_resistance / rs * (total / (GAMMA * rf) + (total + shunt) / shunt) ** 2
    return 1 + switch + folding + feedback + amplifier


def receiver_nf_db(vm_series=48.0, mixer_series=48.0, rs=50.0, rs2=50.0, rf=1500.0, noise_resistance=None):
    """Noise figures of Section III-B with the VM disabled, at full code and at minimum amplitude.

    vm_series is Rm2 + Rsw2 and mixer_series is Rm + Rsw. The three figures come back in dB in that order.
    """
    vm_series = check_positive("Rm2 + Rsw2", vm_series)
    mixer_series = check_positive("Rm + Rsw", mixer_series)
    rs = check_positive("Rs", rs)
    rs2 = check_positive("Rs2", rs2)
    if noise_resistance is None:
        noise_resistance = opamp_noise_resistance()

    # the text copy prints Rsh = 4 gamma/(1 - 4 gamma)(Rm + Rsw). Rs is added as in the cited LTI model
    # and in Rsh2 of situation 2, and only then does Rm + Rsw = Rs with an ideal amplifier give 3.9 dB.
    shunt = shunt_resistance(rs + mixer_series)

    # equations (4) and (5)
    full_code = parallel(shunt, shunt_resistance(rs2 + vm_series), rs2 + vm_series)
    minimum = parallel(shunt, shunt_resistance(vm_series), vm_series)

    return tuple(10 * math.log10(noise_factor(rs, mixer_series, resistance, rf, noise_resistance))
                 for resistance in (shunt, full_code, minimum))


def added_nf_db(vm_series=48.0, mixer_series=48.0, rs=50.0, rs2=50.0, rf=1500.0, noise_resistance=None):
    """Noise figure with the VM at full code minus that with the VM disabled."""
    disabled, full_code, _ = receiver_nf_db(vm_series, mixer_series, rs, rs2, rf, noise_resistance)
    return full_code - disabled

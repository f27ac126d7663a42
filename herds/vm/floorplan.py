from herds.errors import HerdsError
from herds.spec import read_toml
from herds.vm import cells

ROWS = 4
COLUMNS = 8
SITE_ROWS = ROWS + 2
SITE_COLUMNS = COLUMNS + 2
SELECTS = 4
DRIVERS = 4

# four phase lines of about 1 um with their spaces down the array's vertical centre line
SPINE_UM = 6.0
# ptap ring of 2 um with 1 um to the dummies
GUARD_RING_UM = 3.0
# one vertical line for each select track from the decoder column into the rows
SELECT_PITCH_UM = 0.41
# four virtual-ground trunks of 3 um on TopMetal1 and TopMetal2 with 2 um spaces, along one side
TRUNKS_UM = 4 * (3.0 + 2.0)
# rf_p and rf_n buses of 2 um on the lower metals with 1 um spaces, along the top
RF_BUSES_UM = 2 * (2.0 + 1.0)


def gate_width_um(cell):
    return sum(dict(instance.params)["w"] * dict(instance.params)["m"] for instance in cell.instances) * 1e6


def number(record, *keys):
    value = record
    try:
        for key in keys:
            value = value[key]
        value = float(value)
    except (KeyError, TypeError, ValueError):
        raise HerdsError(f"layout record has no number at {'.'.join(keys)}") from None
    if not value > 0:
        raise HerdsError(f"layout record gives {'.'.join(keys)} = {value}")
    return value


def predict(layout_record, sizing_record):
    """The VM's area from the drawn site and decoder: 60 sites in their guard ring, the spine, the decoder column,
    the LO drivers scaled from the decoder's area per um of gate, and the buses. Returns the terms in um and um2."""
    width = number(layout_record, "site", "width_um")
    height = number(layout_record, "site", "height_um")
    decoder_width = number(layout_record, "cells", "vm_decoder", "width_um")
    decoder_height = number(layout_record, "cells", "vm_decoder", "height_um")
    try:
        devices = sizing_record["devices"]
        segments = int(sizing_record["design"]["segments"])
        decoder_gate = gate_width_um(cells.decoder_cell(devices))
        driver_gate = gate_width_um(cells.lo_driver_cell(devices))
    except (KeyError, TypeError, ValueError) as error:
        raise HerdsError(f"sizing record cannot give the decoder and driver sizes ({error!r})") from None

    ring_width = SITE_COLUMNS * width + SPINE_UM + 2 * GUARD_RING_UM
    ring_height = SITE_ROWS * height + 2 * GUARD_RING_UM
    column_width = decoder_width + segments * SELECTS * SELECT_PITCH_UM
    if segments * decoder_height > ring_height:
        raise HerdsError(f"{segments} decoders of {decoder_height:g} um do not fit beside the array's "
                         f"{ring_height:g} um")
    driver_area = decoder_width * decoder_height / decoder_gate * driver_gate
    driver_row = DRIVERS * driver_area / ring_width
    total_width = column_width + ring_width + TRUNKS_UM
    total_height = driver_row + ring_height + RF_BUSES_UM
    return {
        "site_um2": width * height,
        "sites": SITE_ROWS * SITE_COLUMNS,
        "ring_um": [ring_width, ring_height],
        "decoder_column_um": column_width,
        "driver_um2": driver_area,
        "driver_row_um": driver_row,
        "buses_um": [TRUNKS_UM, RF_BUSES_UM],
        "outline_um": [total_width, total_height],
        "area_um2": total_width * total_height,
    }


def area_limit(path):
    """The area row of the locked limits: its figure and its bound."""
    limits = read_toml(path)
    for row in limits.get("spec", []):
        if row.get("name") == "area":
            try:
                return row["figure"], float(row["max"])
            except (KeyError, TypeError, ValueError):
                break
    raise HerdsError(f"{path} has no area row with a max")

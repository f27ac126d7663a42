# Run in KLayout's interpreter:
#   klayout -zz -r herds/vm/layout_vm.py -rd sizing=build/vm/sizing.json -rd out=FOLDER -rd segment=0
#       -rd selects=11,01,00,10 -rd segments=1,2,3,4
# with KLAYOUT_PATH set to the kit's klayout folder. Draws every cell of the VM in one session, from the cells'
# own scripts, into FOLDER/CELL.gds, and their records into FOLDER/cells.json.

import os
import sys

sys.path.append(os.path.dirname(os.path.abspath(__file__)))
from layout_common import new_layout, setting, write, write_report  # noqa: E402
import layout_array  # noqa: E402
import layout_decoder  # noqa: E402
import layout_driver  # noqa: E402
import layout_dummy  # noqa: E402
import layout_tile  # noqa: E402
import layout_unit  # noqa: E402


def main():
    sizing, folder = setting("sizing"), setting("out")
    segments = layout_unit.read_segments(sizing)
    segment = layout_unit.read_segment(setting("segment"), segments)
    rows = layout_tile.read_tile_segments(setting("segments"), segments)
    order = layout_decoder.read_selects(setting("selects"))
    decoder_sizes = layout_decoder.read_sizes(sizing)
    driver_sizes = layout_driver.read_sizes(sizing)

    layout = new_layout()
    site = layout_unit.plan(layout, sizing, segments)
    base = layout_unit.build_base(layout, site)
    unit, unit_record = layout_unit.build_unit(layout, site, base, segment)
    dummy, dummy_record = layout_dummy.build(layout, site)
    decoder, decoder_record = layout_decoder.build(layout, decoder_sizes, order)
    tile, tile_record = layout_tile.build(layout, site, base, dummy, rows)
    driver, driver_record = layout_driver.build(layout, driver_sizes)
    array, array_record = layout_array.build(layout, site, base, dummy, decoder, decoder_record, driver,
                                             driver_record)
    rotator = layout.cell("vm_rotator")

    cells = {"vm_slice": site["slice"], "vm_rotator": rotator, "vm_unit": unit, "vm_dummy": dummy,
             "vm_decoder": decoder, "vm_tile": tile, "vm_lo_driver": driver, "vm": array}
    os.makedirs(folder, exist_ok=True)
    for name, cell in cells.items():
        write(layout, cell, os.path.join(folder, f"{name}.gds"))
    write_report(os.path.join(folder, "cells.json"),
                 {"vm_unit": unit_record, "vm_dummy": dummy_record, "vm_decoder": decoder_record,
                  "vm_tile": tile_record, "vm_lo_driver": driver_record, "vm": array_record})
    print(f"site {site['width']:.3f} x {site['height']:.3f} um; {', '.join(cells)} written to {folder}")


if __name__ == "__main__":
    main()

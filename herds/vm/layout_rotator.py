# Run in KLayout's interpreter:
#   klayout -zz -r herds/vm/layout_rotator.py -rd sizing=build/vm/sizing.json -rd out=build/vm/vm_rotator.gds
# with KLAYOUT_PATH set to the kit's klayout folder.

import os
import sys

import klayout.db as db

sys.path.append(os.path.dirname(os.path.abspath(__file__)))
from layout_common import (ACTIV, ACTIV_SPACE, BOUNDARY, CONT, CONT_SIZE, GATPOLY, METAL1, METAL1_SPACE,  # noqa: E402
                           METAL1_VIA_SIDE, METAL2, METAL3, METAL_SPACE, METAL_WIDTH, VIA1, VIA2, VIA_ENDCAP,
                           VIA_SIDE, VIA_SIZE, VIA_SPACE, WIDE_METAL1_SPACE, WIDE_METAL_SPACE, Canvas, device_size,
                           fail, grid_up, mos_parameters, new_layout, pcell, read_devices, setting, shapes_of, snap,
                           via_row, via_span, write)

BRANCHES = 4
BB_VIAS = 2
VG_VIAS = 3
STUB_EDGE = 0.20
STUB_PITCH = 0.41
GATE_PAD = 0.30
GATE_BAR = 0.31
GROUP_GAP = 0.30
HUB_MARGIN = 0.25
PAD_AREA = 0.15
STRIP_GAP = 0.35
STRIP_WIDTH = 0.36
STRIP_EDGE = 0.20
STRIP_OUTSIDE = 0.17

# feeds of the branch hubs: lanes along the bottom side, one for each branch
LANE_LOW = 0.30
LANE_PITCH = 0.41


def read_size(path):
    size = device_size(read_devices(path, "rotator_switch"), "rotator_switch", path)
    if size["ng"] % 2:
        fail(f"{path}: neighbouring rotator switches share their outer rows, so each needs an even finger count, "
             f"not {size['ng']}")
    return size


def hub_width(vias):
    return snap(vias * VIA_SIZE + (vias - 1) * VIA_SPACE + 2 * VIA_SIDE)


def plan(layout, size, floor, channel):
    """Positions of the four groups in the unit's frame, below and above the phase-rail channel.

    floor is the top of the vss rail along the bottom side; channel is the y range of the phase rails."""
    switch = pcell(layout, "nmos", mos_parameters(size))
    columns = [(box.left + box.right) / 2 for box in shapes_of(layout, switch, METAL1)]
    fingers = shapes_of(layout, switch, GATPOLY)
    active = max(shapes_of(layout, switch, ACTIV), key=lambda box: box.area())
    fingers_per_switch = size["ng"]
    if len(columns) != fingers_per_switch + 1 or len(fingers) != fingers_per_switch:
        fail(f"nmos PCell drew {len(fingers)} gates and {len(columns)} contact rows for {fingers_per_switch} fingers")
    row_pitch = snap(columns[1] - columns[0])
    switch_pitch = snap(columns[-1] - columns[0])
    rows = BRANCHES * fingers_per_switch + 1
    group_length = snap(active.width() + (BRANCHES - 1) * switch_pitch)
    finger_width = snap(active.height())
    first_row = snap(columns[0] - active.left)
    endcap = snap(active.bottom - fingers[0].bottom)

    # one hub for each branch, one for the group's own virtual ground, across the rows
    hubs = [hub_width(BB_VIAS)] * BRANCHES + [hub_width(VG_VIAS)]
    gap = (finger_width - 2 * HUB_MARGIN - sum(hubs)) / (len(hubs) - 1)
    if gap < WIDE_METAL_SPACE:
        fail(f"rotator finger of {finger_width:g} um leaves no room for its {len(hubs)} hubs "
             f"({sum(hubs) + 2 * HUB_MARGIN + (len(hubs) - 1) * WIDE_METAL_SPACE:g} um needed)")

    # groups: the first under the channel, the others above it
    patch = METAL1_VIA_SIDE + VIA_SIZE / 2
    pad = VIA_SIDE + VIA_SIZE / 2
    lowest = grid_up(floor + WIDE_METAL1_SPACE + patch - first_row)
    last_row = first_row + (rows - 1) * row_pitch
    if lowest + last_row + pad > channel[0] - METAL_SPACE:
        fail(f"the phase rails at {channel[0]:g} um cross the rotator's first group, which needs "
             f"{lowest + last_row + pad + METAL_SPACE:g} um")
    second = grid_up(channel[1] + METAL_SPACE + pad - first_row)
    bottoms = [lowest, second]
    for _ in range(BRANCHES - 2):
        bottoms.append(snap(bottoms[-1] + group_length + GROUP_GAP))

    # columns from the left side: select stubs, gate contacts, fingers, substrate strip
    stubs = [snap(STUB_EDGE + METAL_WIDTH / 2 + index * STUB_PITCH) for index in range(BRANCHES)]
    contact_x = snap(stubs[-1] + STUB_PITCH)

    # the gate bar starts flush with its contact's pad and reaches the fingers' ends
    active_left = snap(contact_x - GATE_PAD / 2 + GATE_BAR + endcap)
    if active_left - (contact_x + GATE_PAD / 2) < METAL1_SPACE:
        fail("the gate pads come closer than the Metal1 space to the contact rows")
    active_right = snap(active_left + finger_width)
    hub_x = []
    x = active_left + HUB_MARGIN
    for width in hubs:
        hub_x.append(snap(x + width / 2))
        x += width + gap
    strip_left = snap(active_right + STRIP_GAP)
    width = snap(strip_left + STRIP_WIDTH + STRIP_OUTSIDE)

    return {
        "switch": switch, "columns": columns, "fingers": fingers, "active": active, "row_pitch": row_pitch,
        "switch_pitch": switch_pitch, "rows": rows, "group_length": group_length, "finger_width": finger_width,
        "first_row": first_row, "endcap": endcap, "bottoms": bottoms, "stubs": stubs, "contact_x": contact_x,
        "active_left": active_left, "active_right": active_right, "bb_hubs": hub_x[:BRANCHES],
        "vg_hub": hub_x[BRANCHES], "bb_hub_width": hubs[0], "vg_hub_width": hubs[-1], "strip_left": strip_left,
        "width": width,
        "top_activ": snap(bottoms[-1] + group_length),
        "top_metal1": snap(bottoms[-1] + last_row + patch),
    }


def minimum_height(geometry, vss_low):
    """Least height at which the last group keeps its rules to the vss rail and the first group of the unit
    above; the rail is wide, so its space is the wide one."""
    return grid_up(max(geometry["top_activ"] + ACTIV_SPACE - geometry["bottoms"][0],
                       geometry["top_metal1"] + WIDE_METAL1_SPACE - vss_low))


def row_y(geometry, group, row):
    return snap(geometry["bottoms"][group] + geometry["first_row"] + row * geometry["row_pitch"])


def hub_span(geometry, group):
    """y range of a group's virtual-ground hub."""
    pad = VIA_ENDCAP + VIA_SIZE / 2
    return (snap(row_y(geometry, group, 0) - pad), snap(row_y(geometry, group, geometry["rows"] - 1) + pad))


def draw_strip(canvas, left, height):
    """The ptap strip on vss along the right side, full height, so that it joins the strips above and below."""
    layout = canvas.layout
    tap = pcell(layout, "ptap1", {"w": f"{STRIP_WIDTH:g}u", "l": f"{snap(height - 2 * STRIP_EDGE):g}u"})
    canvas.place(tap, db.DTrans(db.DVector(left, STRIP_EDGE)))
    right = snap(left + STRIP_WIDTH + STRIP_OUTSIDE)
    canvas.box(METAL1, left, 0, right, height)
    return (left, 0, right, height)


def build(layout, size, geometry, height):
    """vm_rotator in the unit's frame: sixteen switches in four groups, one for each virtual ground."""
    top = layout.create_cell("vm_rotator")
    canvas = Canvas(layout, top)
    g = geometry
    switch = g["switch"]
    ng = size["ng"]
    turn = db.DTrans.R90
    stub_low = STUB_EDGE
    stub_high = snap(height - STUB_EDGE)

    for group in range(BRANCHES):
        bottom = g["bottoms"][group]

        # switches along the group, each switch p on branch p; it connects bb_p to this group's vg
        for branch in range(BRANCHES):
            y = snap(bottom - g["active"].left + branch * g["switch_pitch"])
            canvas.place(switch, db.DTrans(turn, db.DVector(g["active_right"] + g["active"].bottom, y)))

            # gates of the switch joined by a poly bar at the left end, with one contact
            low = snap(y + g["fingers"][0].left)
            high = snap(y + g["fingers"][-1].right)
            centre = row_y(g, group, branch * ng + ng // 2)
            bar_right = snap(g["active_left"] - g["endcap"])
            canvas.box(GATPOLY, bar_right - GATE_BAR, low, bar_right, high)
            canvas.square(CONT, g["contact_x"], centre, CONT_SIZE)
            canvas.square(METAL1, g["contact_x"], centre, GATE_PAD)
            canvas.square(VIA1, g["contact_x"], centre, VIA_SIZE)

            # jog on Metal2 to the stub of the select that gives this group's vg from bb_p
            select = (group - branch) % BRANCHES
            stub = g["stubs"][select]
            reach = VIA_SIZE / 2 + VIA_ENDCAP
            right = max(g["contact_x"] + reach, stub - reach + PAD_AREA / METAL_WIDTH)
            canvas.box(METAL2, stub - reach, centre - METAL_WIDTH / 2, right, centre + METAL_WIDTH / 2)
            canvas.square(VIA2, stub, centre, VIA_SIZE)

        # contact rows to their hubs: odd rows are bb of their switch, even rows this group's vg
        for row in range(g["rows"]):
            y = row_y(g, group, row)
            if row % 2:
                x, vias = g["bb_hubs"][row // ng], BB_VIAS
            else:
                x, vias = g["vg_hub"], VG_VIAS
            centres = via_row(x, vias)
            length = via_span(vias)
            canvas.box(METAL1, x - length / 2, y - VIA_SIZE / 2 - METAL1_VIA_SIDE, x + length / 2,
                       y + VIA_SIZE / 2 + METAL1_VIA_SIDE)
            length = max(length, snap(PAD_AREA / METAL_WIDTH))
            canvas.box(METAL2, x - length / 2, y - METAL_WIDTH / 2, x + length / 2, y + METAL_WIDTH / 2)
            canvas.vias(VIA1, centres, [y])
            canvas.vias(VIA2, centres, [y])

        low, high = hub_span(g, group)
        half = g["vg_hub_width"] / 2
        canvas.box(METAL3, g["vg_hub"] - half, low, g["vg_hub"] + half, high)

    # select stubs over the whole height, so that any track can take a via
    for stub in g["stubs"]:
        canvas.box(METAL3, stub - METAL_WIDTH / 2, stub_low, stub + METAL_WIDTH / 2, stub_high)

    draw_bb_hubs(canvas, g)
    draw_strip(canvas, g["strip_left"], height)
    canvas.box(BOUNDARY, 0, 0, g["width"], height)
    label_ports(canvas, g, height)
    return top


def lanes():
    return [snap(LANE_LOW + branch * LANE_PITCH) for branch in range(BRANCHES)]


def bb_hub_boxes(geometry):
    """Each branch hub from its lane at the bottom up to its row in the last group, so that every group hangs
    from its branch at the same distance whatever the branch."""
    g = geometry
    feeds = [snap(lane - VIA_SIZE / 2 - VIA_ENDCAP) for lane in lanes()]
    ng = g["rows"] // BRANCHES
    half = g["bb_hub_width"] / 2
    boxes = []
    for branch, feed in enumerate(feeds):
        top = row_y(g, BRANCHES - 1, branch * ng + ng // 2) + VIA_ENDCAP + VIA_SIZE / 2
        x = g["bb_hubs"][branch]
        boxes.append((snap(x - half), snap(feed), snap(x + half), snap(top)))
    return boxes


def draw_bb_hubs(canvas, geometry):
    for box in bb_hub_boxes(geometry):
        canvas.box(METAL3, *box)


def label_ports(canvas, geometry, height):
    g = geometry
    ports = {}
    for branch, box in enumerate(bb_hub_boxes(g)):
        ports[f"bb_{branch}"] = canvas.port("Metal3", f"bb_{branch}", *box)
    for select, stub in enumerate(g["stubs"]):
        ports[f"sel_{select}"] = canvas.port("Metal3", f"sel_{select}", stub - METAL_WIDTH / 2, STUB_EDGE,
                                             stub + METAL_WIDTH / 2, height - STUB_EDGE)
    half = g["vg_hub_width"] / 2
    for group in range(BRANCHES):
        low, high = hub_span(g, group)
        ports[f"vg_{group}"] = canvas.port("Metal3", f"vg_{group}", g["vg_hub"] - half, low, g["vg_hub"] + half,
                                           high)
    right = snap(g["strip_left"] + STRIP_WIDTH + STRIP_OUTSIDE)
    ports["vss"] = canvas.port("Metal1", "vss", g["strip_left"], 0, right, height)
    return ports


def main():
    import layout_slice

    sizing, out = setting("sizing"), setting("out")
    size = read_size(sizing)
    layout = new_layout()

    # the slice gives the phase-rail channel and the vss rail that the groups keep clear of
    slice_cell, slice_plan = layout_slice.build(layout, layout_slice.read_sizes(sizing))
    rails = slice_plan["rails"].values()
    channel = (min(low for low, _ in rails), max(high for _, high in rails))
    geometry = plan(layout, size, slice_plan["vss_y"][1], channel)
    height = minimum_height(geometry, slice_plan["vss_y"][0])
    top = build(layout, size, geometry, height)
    write(layout, top, out)
    print(f"vm_rotator {geometry['width']:.3f} x {height:.3f} um written to {out}")


if __name__ == "__main__":
    main()

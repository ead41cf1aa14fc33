# ----------------------------------------------------------------------------
# cb_core.py   drawn core: bias, divider and comparator
# ----------------------------------------------------------------------------
# klayout -zz -rd output=build/gds/cb_core.gds -r layout/cb_core.py
# With -rd block=bias (divider, comparator) one block is drawn alone, labelled, for its own LVS.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import Drawing, Gap, Mos, Resistor, RowCell, Tap  # noqa: E402

BLOCK_PORTS = {
    "bias":       ["VDDA", "AGND", "EN", "IBCMP", "IBSS", "BIASOK"],
    "divider":    ["VOUT", "SW", "FB", "AGND"],
    "comparator": ["VDDA", "AGND", "EN", "FB", "REF", "SS", "IBCMP", "CMP"],
}


# ============================================================================ bias

def bias(drawing):
    raise NotImplementedError("cb_bias is not drawn yet")


# ============================================================================ divider

# Unit lengths are the schematic's. Each unit is drawn as equal series segments, so that the
# divider row (54.1 um) and the ramp row (51.8 um) come out about equally tall.
DIVIDER_UNIT  = 105.8    # rhigh, w = 2 um
DIVIDER_PARTS = 2
RAMP_UNIT     = 253.0    # rppd, w = 1 um
RAMP_PARTS    = 5
CR_SIDE       = 58.0     # cap_cmim, four units
CC_SIDE       = 51.6     # cap_cmim, two units

MIM_MARGIN    = 0.6      # Metal5 around MIM (MIM.c)
CR_GAP        = 2.0      # between the two Cr columns, wider than a TopMetal1 notch
PLATE_GAP     = 7.0      # Cr to Cc, room for the node a strip and its TopVia1
TOP_SPACE     = 1.8      # node a strip to the Cc top plates (TM1.b)
ROWS_SPACE    = 3.0      # capacitors to the resistor rows
TOPVIA        = 0.42
TOPVIA_PITCH  = 0.84
STACK_PAD     = 0.8      # Metal2 to Metal5 pad around a 2 x 2 via array
ISLAND        = 3.4      # FB's Metal5 island, TopVia1 at its left and the stack at its right
ROW_SPACING   = 1.0      # between devices in a row


def _row_width(drawing, devices):
    return sum(right - left + ROW_SPACING for left, right, _, _ in (device.extent(drawing) for device in devices))


def _via_array(drawing, cell, cut, x, y, lower, upper):
    for dx in (-0.205, 0.205):
        for dy in (-0.205, 0.205):
            drawing.box(cell, cut, x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)
    half = STACK_PAD / 2
    drawing.box(cell, lower, x - half, y - half, x + half, y + half)
    drawing.box(cell, upper, x - half, y - half, x + half, y + half)


def _stack(drawing, cell, x, y):
    """Metal2 up to Metal5 at one point."""
    for cut, lower, upper in (("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4"),
                              ("Via4", "Metal4", "Metal5")):
        _via_array(drawing, cell, cut, x, y, lower, upper)


def _topvias(drawing, cell, x1, y1, x2, y2, pitch_y=TOPVIA_PITCH):
    """TopVia1 cuts filling a box that both Metal5 and TopMetal1 cover with margin."""
    columns = int((x2 - x1 - TOPVIA) / TOPVIA_PITCH) + 1
    rows = int((y2 - y1 - TOPVIA) / pitch_y) + 1
    for column in range(columns):
        for row in range(rows):
            x, y = x1 + column * TOPVIA_PITCH, y1 + row * pitch_y
            drawing.box(cell, "TopVia1", x, y, x + TOPVIA, y + TOPVIA)


def divider(drawing):
    unit = dict(w=2.0, l=DIVIDER_UNIT, segments=DIVIDER_PARTS)
    ramp = dict(w=1.0, l=RAMP_UNIT, segments=RAMP_PARTS)

    # divider row, top and bottom units alternating between end dummies
    units = [Resistor("XRDUM1", "rhigh", p="AGND", n="AGND", **unit)]
    for number in range(1, 9):
        units.append(Resistor(f"XRTOP{number}", "rhigh", **unit,
                              p="VOUT" if number == 1 else f"top{number - 1}",
                              n="FB" if number == 8 else f"top{number}"))
        units.append(Resistor(f"XRBOT{number}", "rhigh", **unit,
                              p="FB" if number == 1 else f"bottom{number - 1}",
                              n="AGND" if number == 8 else f"bottom{number}"))
    units.append(Resistor("XRDUM2", "rhigh", p="AGND", n="AGND", **unit))
    divider_tracks = (["AGND", "FB"] + [f"bottom{n}" for n in range(1, 8)] + ["VOUT"]
                      + [f"top{n}" for n in range(1, 8)])

    # ramp row, pushed right so that SW ends beside its column
    ramp_nets = ["a", "ramp4", "ramp3", "ramp2", "ramp1", "SW"]
    ramps = [Tap("TAP2", "ptap", "AGND")]
    ramps += [Resistor(f"XRR{5 - number}", "rppd", p=ramp_nets[number], n=ramp_nets[number + 1], **ramp)
              for number in range(5)]
    divider_row = [Tap("TAP1", "ptap", "AGND")] + units
    room = _row_width(drawing, divider_row) - _row_width(drawing, ramps) - ROW_SPACING

    block = RowCell(drawing, "cb_divider", rows=[
        (divider_row, divider_tracks),
        ([Gap(room)] + ramps, ["AGND"] + ramp_nets),
    ], spacing=ROW_SPACING, columns=["SW", "AGND", "FB", "VOUT"], ports=BLOCK_PORTS["divider"])
    cell = block.cell
    top = block.top
    needed = 2 * (CR_SIDE + 2 * MIM_MARGIN) + 3 * STACK_PAD
    if top < needed:
        raise RuntimeError(f"cb_divider: rows of {top:.1f} um are lower than the capacitors ({needed:.1f} um)")

    # capacitor columns, right to left: stacks, Cc, node a strip, Cr
    stack_x = -ROWS_SPACE - STACK_PAD / 2
    island_left = stack_x + STACK_PAD / 2 + 0.2 - ISLAND
    cc_right = island_left - 2 * MIM_MARGIN
    cc_left = cc_right - CC_SIDE
    cr_right = cc_left - PLATE_GAP
    cr_columns = [cr_right - 2 * CR_SIDE - CR_GAP, cr_right - CR_SIDE]
    cr_rows = [MIM_MARGIN, top - MIM_MARGIN - CR_SIDE]
    cc_rows = [MIM_MARGIN, top - MIM_MARGIN - CC_SIDE]

    cr = drawing.pcell("cmim", w=f"{CR_SIDE:g}u", l=f"{CR_SIDE:g}u")
    cc = drawing.pcell("cmim", w=f"{CC_SIDE:g}u", l=f"{CC_SIDE:g}u")
    for y in cr_rows:
        for x in cr_columns:
            cell.insert(pya.DCellInstArray(cr.cell_index(), pya.DTrans(x, y)))
    for y in cc_rows:
        cell.insert(pya.DCellInstArray(cc.cell_index(), pya.DTrans(cc_left, y)))

    # Cr bottom plates, one Metal5 sheet on VOUT
    drawing.box(cell, "Metal5", cr_columns[0] - MIM_MARGIN, 0, cr_right + MIM_MARGIN, top)

    # Cr top plates joined across the column gap
    for y in cr_rows:
        middle = y + CR_SIDE / 2
        drawing.box(cell, "TopMetal1", cr_columns[0] + CR_SIDE - 1, middle - 5,
                    cr_columns[1] + 1, middle + 5)

    # node a, Cr top plates down to the Cc bottom plates
    strap_right = cc_left - TOP_SPACE
    drawing.box(cell, "TopMetal1", cr_right - 1, cr_rows[0] + 1, strap_right, top - MIM_MARGIN - 1)
    drawing.box(cell, "Metal5", cr_right + MIM_MARGIN + 1.0, 0, cc_left, top)
    _topvias(drawing, cell, cr_right + MIM_MARGIN + 1.15, 2.5, strap_right - 0.42, top - 2.5, pitch_y=4.0)

    # FB, Cc top plates down to a Metal5 island and the FB track
    fb_y = block.tracks[(0, "FB")]
    drawing.box(cell, "Metal5", island_left, fb_y - 1.0, island_left + ISLAND, fb_y + 1.0)
    gap_low, gap_high = cc_rows[0] + CC_SIDE, cc_rows[1]
    drawing.box(cell, "TopMetal1", cc_right - 1, min(gap_low - 5, fb_y - 1.5),
                island_left + 1.4, max(gap_high + 5, fb_y + 1.5))
    _topvias(drawing, cell, island_left + 0.15, fb_y - 0.63, island_left + 0.57, fb_y + 0.63)
    _stack(drawing, cell, stack_x, fb_y)

    # node a, Cc bottom plate to the ramp row's a track
    a_y = block.tracks[(1, "a")]
    drawing.box(cell, "Metal5", cc_right, a_y - 0.6, stack_x + STACK_PAD / 2, a_y + 0.6)
    _stack(drawing, cell, stack_x, a_y)

    # VOUT, Cr bottom plates
    # Vias are kept out from under MIM, so this stack lands on the Metal5 between the Cr rows.
    vout_y = block.tracks[(0, "VOUT")]
    vout_x = cr_right - 10
    plate_y = (cr_rows[0] + CR_SIDE + cr_rows[1]) / 2
    _stack(drawing, cell, vout_x, plate_y)
    drawing.box(cell, "Metal2", vout_x - 0.15, min(plate_y, vout_y), vout_x + 0.15, max(plate_y, vout_y))

    # tracks carried left to their stacks
    for row, net, x in ((0, "FB", stack_x), (1, "a", stack_x), (0, "VOUT", vout_x)):
        y = block.tracks[(row, net)]
        start = block.spans[(row, net)][0]
        drawing.box(cell, "Metal2", x, y - 0.15, start, y + 0.15)

    # origin at the lower left
    shift = -(cr_columns[0] - MIM_MARGIN)
    cell.transform(pya.DTrans(shift, 0))
    block.right += shift
    block.column_x = {net: x + shift for net, x in block.column_x.items()}
    return block


# ============================================================================ comparator

def comparator(drawing):
    raise NotImplementedError("cb_comparator is not drawn yet")


# ============================================================================ top

def block_alone(drawing, name):
    block = {"bias": bias, "divider": divider, "comparator": comparator}[name](drawing)
    for net in BLOCK_PORTS[name]:
        drawing.label(block.cell, "Metal3", net, block.column_x[net], block.top - 0.2)
    return block.cell


def main():
    drawing = Drawing()
    name = globals().get("block")
    if name:
        block_alone(drawing, name)
    else:
        raise NotImplementedError("the top cell is not drawn yet")
    target = globals().get("output") or f"build/gds/{'cb_' + name if name else 'cb_core'}.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    drawing.layout.write(target)


if __name__ == "__main__":
    main()

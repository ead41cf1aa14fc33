# ----------------------------------------------------------------------------
# cb_core.py   drawn core: bias, divider and comparator
# ----------------------------------------------------------------------------
# klayout -zz -rd output=build/gds/cb_core.gds -r layout/cb_core.py
# With -rd block=bias (divider, comparator) one block is drawn alone, labelled, for its own LVS.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import Drawing, Gap, Mos, Resistor, RowCell, Tap, placements  # noqa: E402

BLOCK_PORTS = {
    "bias":       ["VDDA", "AGND", "EN", "IBCMP", "IBSS", "BIASOK"],
    "divider":    ["VOUT", "SW", "FB", "AGND"],
    "comparator": ["VDDA", "AGND", "EN", "FB", "REF", "SS", "IBCMP", "CMP"],
}


# ============================================================================ bias

def bias(drawing):
    def nmos(name, w, l, ng, d, g, s):
        return Mos(name, "nmos", w, l, ng, d=d, g=g, s=s, b="AGND")

    def pmos(name, w, l, ng, d, g, s, b="VDDA"):
        return Mos(name, "pmos", w, l, ng, d=d, g=g, s=s, b=b)

    def ptap(name):
        return Tap(name, "ptap", "AGND")

    def ntap(name, net="VDDA"):
        return Tap(name, "ntap", net, w=1.0, l=2.0)

    # mirror row, the K = 4 branch around the diode
    mirrors = [
        ptap("TMIRROR1"),
        nmos("XMNCA",  8, 4, 2, "IBCMP",          "nbias", "AGND"),
        nmos("XMN2A",  8, 4, 2, "pbias",          "nbias", "degeneration"),
        nmos("XMN2B",  8, 4, 2, "pbias",          "nbias", "degeneration"),
        nmos("XMNSS",  1, 4, 1, "softstart_bias", "nbias", "AGND"),
        ptap("TMIRROR2"),
        nmos("XMN1",   8, 4, 2, "nbias",          "nbias", "AGND"),
        nmos("XMN2C",  8, 4, 2, "pbias",          "nbias", "degeneration"),
        nmos("XMN2D",  8, 4, 2, "pbias",          "nbias", "degeneration"),
        nmos("XMNCB",  8, 4, 2, "IBCMP",          "nbias", "AGND"),
        ptap("TMIRROR3"),
        nmos("XMNDET", 8, 4, 2, "sense",          "nbias", "sense_source"),
        ptap("TMIRROR4"),
    ]
    mirror_tracks = ["AGND", "degeneration", "nbias", "pbias", "IBCMP", "softstart_bias", "sense",
                     "sense_source"]

    # logic row
    logic = [
        ptap("TLOGIC1"),
        nmos("XMNEN",   2, 0.6, 1, "en_n",           "EN",         "AGND"),
        nmos("XMNENB",  1, 0.6, 1, "en_buf",         "en_n",       "AGND"),
        nmos("XMNOFF1", 1, 0.6, 1, "nbias",          "en_n",       "AGND"),
        nmos("XMNOFF2", 1, 0.6, 1, "sense",          "en_n",       "AGND"),
        nmos("XMNK1",   1, 0.6, 1, "kick",           "en_n",       "AGND"),
        nmos("XMNK2",   1, 0.6, 1, "kick",           "sense",      "AGND"),
        nmos("XMNST",   1, 10,  1, "pbias",          "kick",       "nbias"),
        ptap("TLOGIC2"),
        nmos("XMNDIV",  1, 0.6, 1, "divider_bottom", "en_buf",     "AGND"),
        nmos("XMNLOW",  2, 2,   1, "low_supply",     "tap",        "AGND"),
        nmos("XMNSOK",  1, 0.6, 1, "supply_ok",      "low_supply", "AGND"),
        nmos("XMNOK1",  3, 0.6, 1, "biasok_n",       "en_buf",     "nand_mid1"),
        nmos("XMNOK2",  3, 0.6, 1, "nand_mid1",      "sense",      "nand_mid2"),
        nmos("XMNOK3",  3, 0.6, 1, "nand_mid2",      "supply_ok",  "AGND"),
        nmos("XMNOK4",  2, 0.6, 1, "BIASOK",         "biasok_n",   "AGND"),
        ptap("TLOGIC3"),
        nmos("XMNCDN",  6, 6,   1, "AGND",           "tap",        "AGND"),
        ptap("TLOGIC4"),
    ]
    logic_tracks = ["AGND", "EN", "en_n", "en_buf", "nbias", "sense", "kick", "pbias", "divider_bottom", "tap",
                    "low_supply", "supply_ok", "nand_mid1", "nand_mid2", "biasok_n", "BIASOK"]

    # beta-multiplier resistors, the detector's copy at the end
    resistors = [ptap("TRES1")]
    resistors += [Resistor(f"XR1{unit}", "rppd", 1, 355, 10, p="degeneration", n="AGND") for unit in "ABCD"]
    resistors += [Resistor("XRDET", "rppd", 1, 355, 10, p="sense_source", n="AGND"), ptap("TRES2")]
    resistor_tracks = ["AGND", "degeneration", "sense_source"]

    # mirror PMOS on VDDA
    sources = [
        ntap("TSOURCE1"),
        pmos("XMPDET",  5,  4, 1, "sense",          "pbias",          "VDDA"),
        pmos("XMP3",    16, 4, 4, "pbias",          "pbias",          "VDDA"),
        ntap("TSOURCE2"),
        pmos("XMPLOW",  1,  4, 1, "low_supply",     "pbias",          "VDDA"),
        pmos("XMP4",    16, 4, 4, "nbias",          "pbias",          "VDDA"),
        ntap("TSOURCE3"),
        pmos("XMPSS",   2,  8, 1, "IBSS",           "softstart_bias", "VDDA"),
        ntap("TSOURCE4"),
        pmos("XMPSSD",  24, 8, 4, "softstart_bias", "softstart_bias", "VDDA"),
        ntap("TSOURCE5"),
    ]
    source_tracks = ["VDDA", "pbias", "nbias", "sense", "low_supply", "softstart_bias", "IBSS"]

    # logic PMOS, and the supply monitor's stack in wells of its own
    switches = [
        ntap("TSWITCH1"),
        pmos("XMPEN",   1, 2,   1, "en_n",           "EN",             "VDDA"),
        pmos("XMPENB",  2, 0.5, 1, "en_buf",         "en_n",           "VDDA"),
        pmos("XMPOFF1", 1, 0.5, 1, "pbias",          "en_buf",         "VDDA"),
        pmos("XMPOFF2", 1, 0.5, 1, "softstart_bias", "en_buf",         "VDDA"),
        pmos("XMPK1",   1, 0.5, 1, "kick_stack",     "en_n",           "VDDA"),
        pmos("XMPK2",   1, 0.5, 1, "kick",           "sense",          "kick_stack"),
        pmos("XMPSOK",  2, 0.5, 1, "supply_ok",      "low_supply",     "VDDA"),
        ntap("TSWITCH2"),
        pmos("XMPOK1",  2, 0.5, 1, "biasok_n",       "en_buf",         "VDDA"),
        pmos("XMPOK2",  2, 0.5, 1, "biasok_n",       "sense",          "VDDA"),
        pmos("XMPOK3",  2, 0.5, 1, "biasok_n",       "supply_ok",      "VDDA"),
        pmos("XMPOK4",  4, 0.5, 1, "BIASOK",         "biasok_n",       "VDDA"),
        ntap("TSWITCH3"),
        pmos("XMPDIV1", 1, 20,  1, "divider_top",    "divider_top",    "VDDA"),
        ntap("TSWITCH4"),
        pmos("XMPCUP",  5, 4,   1, "VDDA",           "tap",            "VDDA"),
        ntap("TSWITCH5"),
        Gap(2.0),
        ntap("TDIVIDER1", "divider_top"),
        pmos("XMPDIV2", 1, 20, 1, "tap",            "tap",            "divider_top", b="divider_top"),
        ntap("TDIVIDER2", "divider_top"),
        Gap(2.0),
        ntap("TDIVIDER3", "tap"),
        pmos("XMPDIV3", 1, 20, 1, "divider_bottom", "divider_bottom", "tap",         b="tap"),
        ntap("TDIVIDER4", "tap"),
    ]
    switch_tracks = ["VDDA", "EN", "en_n", "en_buf", "pbias", "softstart_bias", "kick_stack", "kick", "sense",
                     "low_supply", "supply_ok", "biasok_n", "BIASOK", "divider_top", "tap", "divider_bottom"]

    columns = ["AGND", "VDDA", "EN", "IBCMP", "IBSS", "BIASOK", "en_n", "nbias", "pbias", "degeneration",
               "sense_source", "sense", "kick", "softstart_bias", "low_supply", "supply_ok", "tap",
               "divider_bottom", "biasok_n", "en_buf"]
    return RowCell(drawing, "cb_bias",
                   [(mirrors, mirror_tracks), (logic, logic_tracks), (resistors, resistor_tracks),
                    (sources, source_tracks), (switches, switch_tracks)],
                   columns=columns, ports=BLOCK_PORTS["bias"])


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

# Unit order of the preamplifier pair, bottom row first. FB units are one side and REF units
# the other, and their centroids must coincide. END is a shorted dummy.
PREAMP_ROWS = [
    ["END", "XMPSS1",  "XMPFB1",  "XMPREF1", "XMPREF2", "XMPFB2",  "XMPDUM1", "END"],
    ["END", "XMPDUM2", "XMPREF3", "XMPFB3",  "XMPFB4",  "XMPREF4", "XMPSS2",  "END"],
]
LATCH_ROW = ["END", "XMPLFB1", "XMPLREF1", "XMPLREF2", "XMPLFB2", "END"]
CROSS_ROW = ["END", "XMNLXFB1", "XMNLXREF1", "XMNLXREF2", "XMNLXFB2", "END"]
LOAD_ROW  = ["XRCOM", "XRFB2", "XRREF2", "XRREF1", "XRFB1"]

LOAD_SEGMENTS  = 3
WELL_GAP       = 2.0
TIE_GAP        = 0.1      # substrate tie to the next well in a compact row, clear of NW.f1
DEVICE_SPACING = 0.5


def comparator_devices():
    """Every device of cb_comparator, by its schematic name."""
    def pmos(w, l, d, g, s, b="VDDA", ng=1):
        return dict(kind="pmos", w=w, l=l, ng=ng, d=d, g=g, s=s, b=b)

    def nmos(w, l, d, g, s, ng=1):
        return dict(kind="nmos", w=w, l=l, ng=ng, d=d, g=g, s=s, b="AGND")

    devices = {
        # bias mirror
        "XMPBIAS":   pmos(4, 2, "IBCMP", "IBCMP", "VDDA"),
        "XMPTAIL1":  pmos(4, 2, "tail", "IBCMP", "VDDA"),
        "XMPTAIL2":  pmos(4, 2, "tail", "IBCMP", "VDDA"),
        "XMPLTAIL1": pmos(8, 2, "latch_tail", "IBCMP", "VDDA", ng=2),
        "XMPLTAIL2": pmos(8, 2, "latch_tail", "IBCMP", "VDDA", ng=2),
        "XMPLTAIL3": pmos(8, 2, "latch_tail", "IBCMP", "VDDA", ng=2),
        "XMPNBIAS":  pmos(2, 2, "nbias", "IBCMP", "VDDA"),
        "XMNNBIAS":  nmos(4, 4, "nbias", "nbias", "AGND"),
        "XMNXTAIL":  nmos(25.6, 4, "cross_tail", "nbias", "AGND", ng=4),
        "XMPOFF":    pmos(1, 0.5, "IBCMP", "en_buf", "VDDA"),

        # latch stage
        "XMNLDFB":   nmos(2, 1, "latch_fb", "latch_fb", "AGND"),
        "XMNLDREF":  nmos(2, 1, "latch_ref", "latch_ref", "AGND"),
        "XMNCLFB":   nmos(2, 1.5, "AGND", "latch_fb", "AGND"),
        "XMNCLREF":  nmos(2, 1.5, "AGND", "latch_ref", "AGND"),

        # output conversion
        "XMNOFB":    nmos(1.5, 1, "mirror", "latch_fb", "AGND"),
        "XMNOREF":   nmos(1.5, 1, "detect", "latch_ref", "AGND"),
        "XMPMD":     pmos(2, 0.5, "mirror", "mirror", "VDDA"),
        "XMPMO":     pmos(2, 0.5, "detect", "mirror", "VDDA"),
        "XMPHOLD":   pmos(1, 0.5, "detect", "en_buf", "VDDA"),

        # enable and output
        "XMPENB":    pmos(1, 2, "enb", "EN", "VDDA"),
        "XMNENB":    nmos(2, 0.6, "enb", "EN", "AGND"),
        "XMPENBUF":  pmos(2, 0.5, "en_buf", "enb", "VDDA"),
        "XMNENBUF":  nmos(1, 0.6, "en_buf", "enb", "AGND"),
        "XMPNOR1":   pmos(3, 0.5, "nor_mid", "enb", "VDDA"),
        "XMPNOR2":   pmos(3, 0.5, "nor_out", "detect", "nor_mid"),
        "XMNNOR1":   nmos(0.75, 0.6, "nor_out", "enb", "AGND"),
        "XMNNOR2":   nmos(0.75, 0.6, "nor_out", "detect", "AGND"),
        "XMPINV1":   pmos(3, 0.5, "inverted", "nor_out", "VDDA"),
        "XMNINV1":   nmos(1.5, 0.6, "inverted", "nor_out", "AGND"),
        "XMPINV2":   pmos(10, 0.5, "CMP", "inverted", "VDDA", ng=2),
        "XMNINV2":   nmos(5, 0.6, "CMP", "inverted", "AGND", ng=2),
    }

    # preamplifier units
    for number in range(1, 5):
        devices[f"XMPFB{number}"] = pmos(20, 1, "pre_fb", "FB", "tail", "tail", ng=4)
        devices[f"XMPREF{number}"] = pmos(20, 1, "pre_ref", "REF", "tail", "tail", ng=4)
    for number in range(1, 3):
        devices[f"XMPSS{number}"] = pmos(40, 1, "pre_ref", "SS", "tail", "tail", ng=8)
        devices[f"XMPDUM{number}"] = pmos(40, 1, "pre_fb", "VDDA", "tail", "tail", ng=8)

    # latch pairs
    for number in range(1, 3):
        devices[f"XMPLFB{number}"] = pmos(4, 0.5, "latch_fb", "pre_fb", "latch_tail", "latch_tail")
        devices[f"XMPLREF{number}"] = pmos(4, 0.5, "latch_ref", "pre_ref", "latch_tail", "latch_tail")
        devices[f"XMNLXFB{number}"] = nmos(2.2, 0.5, "latch_fb", "latch_ref", "cross_tail")
        devices[f"XMNLXREF{number}"] = nmos(2.2, 0.5, "latch_ref", "latch_fb", "cross_tail")
    return devices


def comparator(drawing):
    devices = comparator_devices()

    def mos(name):
        return Mos(name, **devices[name])

    def shorted(name, kind, w, l, net):
        return Mos(name, kind, w, l, 1, d=net, g=net, s=net, b=net)

    def paired(order, dummy):
        return [dummy(f"{name}{index}") if name == "END" else mos(name) for index, name in enumerate(order)]

    def ptap(name):
        return Tap(name, "ptap", "AGND", 1.0, 1.0)

    def ntap(name, net):
        return Tap(name, "ntap", net, 1.0, 1.0)

    # Well ties stand one device in from a well's end: a tie at the very end leaves a sliver of
    # generated buried layer against its own (NBL.a). The latch pair's well ends in a 1 x 2 um tie
    # instead, which passes and keeps the tie out of the latch nodes' span.

    # bias and enable receiver
    bias_row = ([ptap("TR00")] + [mos(name) for name in ("XMNENB", "XMNENBUF", "XMNNBIAS", "XMNXTAIL")]
                + [ptap("TR01"), Gap(WELL_GAP), mos("XMPENB"), ntap("TR02", "VDDA")]
                + [mos(name) for name in ("XMPENBUF", "XMPNBIAS", "XMPLTAIL1")]
                + [ntap("TR03", "VDDA"), mos("XMPLTAIL2"), mos("XMPLTAIL3")])
    bias_tracks = ["AGND", "EN", "enb", "en_buf", "nbias", "cross_tail", "VDDA", "IBCMP", "latch_tail"]

    # Latch stage, output conversion and output inverters in one compact row. The latch pairs
    # stand at the right, next to the preamplifier output columns, and the chain runs leftwards to
    # CMP, so that each track is as long as the devices it joins.
    cross = paired(CROSS_ROW, lambda name: shorted(f"XMNX{name}", "nmos", 2.2, 0.5, "AGND"))
    latch = paired(LATCH_ROW, lambda name: shorted(f"XMPL{name}", "pmos", 4, 0.5, "latch_tail"))
    logic_nmos = ([ptap("TR10")] + [mos(name) for name in ("XMNINV2", "XMNINV1", "XMNNOR1", "XMNNOR2")]
                  + [ptap("TR11")])
    logic_pmos = ([mos("XMPINV2"), ntap("TR12", "VDDA")]
                  + [mos(name) for name in ("XMPINV1", "XMPNOR1", "XMPNOR2", "XMPHOLD", "XMPMO", "XMPMD")])
    latch_nmos = ([ptap("TR13")] + [mos(name) for name in ("XMNOFB", "XMNOREF", "XMNCLFB", "XMNLDFB", "XMNLDREF",
                                                            "XMNCLREF")] + cross
                  + [ptap("TR14")])
    latch_pmos = latch + [Tap("TR15", "ntap", "latch_tail", 1.0, 2.0)]
    latch_row = logic_nmos + [Gap(TIE_GAP)] + logic_pmos + [Gap(TIE_GAP)] + latch_nmos + [Gap(TIE_GAP)] + latch_pmos

    # The latch nodes take the lowest tracks. Over the latch pairs every other level belongs to the
    # logic at the left, so the latch and preamplifier tracks run there with no neighbour, and
    # nor_mid, which is barely a track, does the same for CMP.
    latch_tracks = ["latch_fb", "mirror", "latch_ref", "detect", "pre_fb", "nor_out", "pre_ref", "inverted",
                    "AGND", "cross_tail", "latch_tail", "VDDA", "enb", "en_buf", "nor_mid", "CMP"]

    # Bias mirror and preamplifier loads. A load's left end is at the bottom of its body and climbs
    # beside it, so the outputs take the right ends, next to their columns.
    loads = {
        "XRFB1":  ("pre_fb_mid", "pre_fb", 43.5),
        "XRFB2":  ("pre_common", "pre_fb_mid", 43.5),
        "XRREF1": ("pre_ref_mid", "pre_ref", 43.5),
        "XRREF2": ("pre_common", "pre_ref_mid", 43.5),
        "XRCOM":  ("AGND", "pre_common", 27),
    }
    resistors = [Resistor(name, "rppd", 1, loads[name][2], LOAD_SEGMENTS, p=loads[name][0], n=loads[name][1])
                 for name in LOAD_ROW]
    load_row = ([mos("XMPOFF"), ntap("TR20", "VDDA"), mos("XMPTAIL1"), mos("XMPBIAS"), mos("XMPTAIL2")]
                + [Gap(WELL_GAP), ptap("TR21")] + resistors)
    load_tracks = ["en_buf", "VDDA", "IBCMP", "AGND", "tail", "pre_fb_mid", "pre_fb", "pre_common", "pre_ref",
                   "pre_ref_mid"]

    # Preamplifier rows carry a well tie inside each end dummy and one at the middle, which keeps
    # every unit within the latch-up distance and leaves the two rows alike.
    preamp_rows = []
    for row, order in enumerate(PREAMP_ROWS):
        units = paired(order, lambda name: shorted(f"XMPP{row}{name}", "pmos", 5, 1, "tail"))
        middle = len(units) // 2
        preamp_rows.append([units[0], ntap(f"TA{row}0", "tail")] + units[1:middle]
                           + [ntap(f"TA{row}1", "tail")] + units[middle:-1]
                           + [ntap(f"TA{row}2", "tail"), units[-1]])

    # Outputs lowest, on the shortest straps, with empty levels parting them from each other and
    # from the tail. The upper row swaps the two outputs, so that each carries the same wiring.
    preamp_tracks = ["pre_fb", None, "VDDA", None, "pre_ref", None, "tail", "SS", "FB", "REF"]
    swapped = {"pre_fb": "pre_ref", "pre_ref": "pre_fb"}
    upper_tracks = [swapped.get(net, net) for net in preamp_tracks]

    # Columns: inputs and bias at the left, logic at the right, supplies between them. The
    # preamplifier outputs and CMP stand beside columns that end below them, and IBCMP is kept
    # far from CMP, whose edges would kick every tail.
    rows = [(bias_row, bias_tracks), (latch_row, latch_tracks, "compact"), (load_row, load_tracks)]
    rows += [(preamp_rows[0], preamp_tracks, "compact"), (preamp_rows[1], upper_tracks, "compact")]
    block = RowCell(
        drawing, "cb_comparator", spacing=DEVICE_SPACING, rows=right_aligned(drawing, rows, DEVICE_SPACING),
        columns=["FB", "REF", "SS", "tail", "IBCMP", "AGND", "cross_tail", "pre_fb", "latch_tail", "pre_ref",
                 "en_buf", "VDDA", "EN", "enb", "CMP"],
        ports=BLOCK_PORTS["comparator"])
    close_metal1_notches(drawing, block.cell)
    close_thick_oxide_gaps(drawing, block.cell)
    close_psd_notches(drawing, block.cell)
    return block


def right_aligned(drawing, rows, spacing=1.0):
    """Rows padded on the left so that each ends at the columns, which keeps tracks short."""
    widths = [placements(drawing, devices, spacing, "compact" in options)[1] for devices, _, *options in rows]
    widest = max(widths)
    return [([Gap(widest - width - spacing)] + devices, tracks, *options) if width < widest
            else (devices, tracks, *options) for (devices, tracks, *options), width in zip(rows, widths)]


def close_thick_oxide_gaps(drawing, cell):
    """Join the thick-oxide marks of devices that stand closer than TGO.e allows."""
    import pya

    half = round(0.43 / drawing.layout.dbu)
    oxide = pya.Region(cell.begin_shapes_rec(drawing.layer["ThickGateOx"])).merged()
    cell.shapes(drawing.layer["ThickGateOx"]).insert(oxide.sized(half).sized(-half) - oxide)


def close_psd_notches(drawing, cell):
    """Join the pSD of packed PMOS of unequal widths, whose steps leave notches under pSD.b."""
    import pya

    half = round(0.155 / drawing.layout.dbu)
    implant = pya.Region(cell.begin_shapes_rec(drawing.layer["pSD"])).merged()
    cell.shapes(drawing.layer["pSD"]).insert(implant.sized(half).sized(-half) - implant)


def close_metal1_notches(drawing, cell):
    """Fill Metal1 gaps under the M1.b space between the cell's own shapes."""
    # Where gate and drain share a net (diodes, shorted dummies) at L = 0.5 um, the two via
    # pads on one track stand 0.15 um apart. A closing by half the rule joins them, and any
    # pair of different nets that close would already break M1.b and then fails LVS as well.
    import pya

    half = round(0.09 / drawing.layout.dbu)
    shapes = cell.shapes(drawing.layer["Metal1"])
    closed = pya.Region(shapes).merged().sized(half).sized(-half)
    shapes.clear()
    shapes.insert(closed)


# ============================================================================ top

# order of the blocks from the left: the comparator sits farthest from SW, which enters the
# divider at the core's right edge
PLACEMENT = ["comparator", "bias", "divider"]
BLOCK_GAP = 4.0
RING_GAP  = 3.0        # from the blocks and straps to the guard ring
RING      = 1.0        # guard ring width

# Metal4 straps above the blocks, from the bottom up, for the nets that join blocks; FB runs
# between VDDA and AGND, which shield it
STRAPS = ["EN", "IBCMP", "VDDA", "FB", "AGND"]
STRAP_PITCH = 1.6
STRAP_WIDTH = 0.6

CORE_PORTS = ["VDDA", "AGND", "EN", "VOUT", "SW", "REF", "SS", "IBSS", "BIASOK", "CMP", "FB"]


def guard_ring(drawing, cell, left, bottom, right, top):
    """A ptap ring on AGND: Activ, pSD, a row of contacts and Metal1."""
    for x1, y1, x2, y2 in ((left, bottom, right, bottom + RING), (left, top - RING, right, top),
                           (left, bottom, left + RING, top), (right - RING, bottom, right, top)):
        drawing.box(cell, "Activ", x1, y1, x2, y2)
        drawing.box(cell, "pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        drawing.box(cell, "Metal1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        along_x = x2 - x1 > y2 - y1
        length = (x2 - x1) if along_x else (y2 - y1)
        count = int((length - 2 * RING - 0.6) / 0.5)
        for step in range(count):
            offset = RING + 0.3 + step * 0.5
            cx = x1 + offset if along_x else (x1 + x2) / 2 - 0.08
            cy = (y1 + y2) / 2 - 0.08 if along_x else y1 + offset
            drawing.box(cell, "Cont", cx, cy, cx + 0.16, cy + 0.16)


def stack(drawing, cell, x, y, upper="Metal4"):
    """Vias from Metal1 up to upper at one point."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4"]
    for number, (below, above) in enumerate(zip(metals, metals[1:])):
        drawing.via(cell, f"Via{number + 1}", x, y, below, above, pad=0.42)
        if above == upper:
            break


def core(drawing):
    top_cell = drawing.layout.create_cell("cb_core")
    builders = {"bias": bias, "divider": divider, "comparator": comparator}
    blocks = {}
    x = 0.0
    for name in PLACEMENT:
        block = builders[name](drawing)
        bottom = block.cell.dbbox().bottom
        top_cell.insert(pya.DCellInstArray(block.cell.cell_index(), pya.DTrans(x, -bottom)))
        blocks[name] = (block, x, -bottom)
        x += block.cell.dbbox().width() + BLOCK_GAP
    width = x - BLOCK_GAP
    height = max(block.top + shift for block, _, shift in blocks.values())

    # port columns rise to the straps
    strap_y = {net: height + 2.0 + number * STRAP_PITCH for number, net in enumerate(STRAPS)}
    label_y = height + 2.0 + len(STRAPS) * STRAP_PITCH
    reach = {}
    for name, (block, x0, shift) in blocks.items():
        for net in BLOCK_PORTS[name]:
            column_x = x0 + block.column_x[net]
            level = strap_y.get(net, label_y)
            drawing.box(top_cell, "Metal3", column_x - 0.15, block.top + shift - 0.1, column_x + 0.15, level + 0.15)
            if net in strap_y:
                drawing.via(top_cell, "Via3", column_x, level, "Metal3", "Metal4")
            reach.setdefault(net, []).append(column_x)

    # straps and port labels
    ring_left, ring_bottom = -RING_GAP - RING, -RING_GAP - RING
    ring_right = width + RING_GAP + RING
    ring_top = label_y + RING_GAP + RING
    for net in STRAPS:
        x1, x2 = min(reach[net]), max(reach[net])
        if net == "AGND":
            x1, x2 = ring_left + RING / 2, ring_right - RING / 2
        drawing.box(top_cell, "Metal4", x1 - 0.3, strap_y[net] - STRAP_WIDTH / 2, x2 + 0.3,
                    strap_y[net] + STRAP_WIDTH / 2)
    for net in CORE_PORTS:
        if net not in reach:
            raise ValueError(f"cb_core: no block brings out {net}")
        if net in strap_y:
            drawing.label(top_cell, "Metal4", net, min(reach[net]), strap_y[net])
        else:
            drawing.label(top_cell, "Metal3", net, reach[net][0], label_y)

    # guard ring, tied to the AGND strap at both ends
    guard_ring(drawing, top_cell, ring_left, ring_bottom, ring_right, ring_top)
    for ring_x in (ring_left + RING / 2, ring_right - RING / 2):
        stack(drawing, top_cell, ring_x, strap_y["AGND"])
    return top_cell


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
        core(drawing)
    target = globals().get("output") or f"build/gds/{'cb_' + name if name else 'cb_core'}.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    drawing.layout.write(target)


if __name__ == "__main__":
    main()

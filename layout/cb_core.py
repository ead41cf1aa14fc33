# ----------------------------------------------------------------------------
# cb_core.py   drawn core: bias, divider and comparator
# ----------------------------------------------------------------------------
# klayout -zz -rd output=build/gds/cb_core.gds -r layout/cb_core.py
# With -rd block=bias (divider, comparator) one block is drawn alone, labelled, for its own LVS.

import os
import sys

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

def divider(drawing):
    raise NotImplementedError("cb_divider is not drawn yet")


# ============================================================================ comparator

# Unit order of the preamplifier pair, bottom row first. FB units are one side and REF units
# the other, and their centroids must coincide. END is a shorted dummy.
PREAMP_ROWS = [
    ["END", "XMPSS1",  "XMPFB1",  "XMPREF1", "XMPREF2", "XMPFB2",  "XMPDUM1", "END"],
    ["END", "XMPDUM2", "XMPREF3", "XMPFB3",  "XMPFB4",  "XMPREF4", "XMPSS2",  "END"],
]
LATCH_ROW = ["END", "XMPLFB1", "XMPLREF1", "XMPLREF2", "XMPLFB2", "END"]
CROSS_ROW = ["END", "XMNLXFB1", "XMNLXREF1", "XMNLXREF2", "XMNLXFB2", "END"]
LOAD_ROW  = ["XRFB1", "XRREF1", "XRREF2", "XRFB2", "XRCOM"]

LOAD_SEGMENTS  = 3
WELL_GAP       = 2.0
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
        "XMPOFF":    pmos(1, 0.5, "IBCMP", "EN", "VDDA"),

        # latch stage
        "XMNLDFB":   nmos(2, 1, "latch_fb", "latch_fb", "AGND"),
        "XMNLDREF":  nmos(2, 1, "latch_ref", "latch_ref", "AGND"),

        # output conversion
        "XMNOFB":    nmos(1.5, 1, "mirror", "latch_fb", "AGND"),
        "XMNOREF":   nmos(1.5, 1, "detect", "latch_ref", "AGND"),
        "XMPMD":     pmos(2, 0.5, "mirror", "mirror", "VDDA"),
        "XMPMO":     pmos(2, 0.5, "detect", "mirror", "VDDA"),
        "XMPHOLD":   pmos(1, 0.5, "detect", "EN", "VDDA"),

        # enable and output
        "XMPENB":    pmos(2, 0.5, "enb", "EN", "VDDA"),
        "XMNENB":    nmos(1, 0.6, "enb", "EN", "AGND"),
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
    # generated buried layer against its own (NBL.a).

    # latch stage with its bias, so that no latch node leaves the row
    cross = paired(CROSS_ROW, lambda name: shorted(f"XMNX{name}", "nmos", 2.2, 0.5, "AGND"))
    latch = paired(LATCH_ROW, lambda name: shorted(f"XMPL{name}", "pmos", 4, 0.5, "latch_tail"))
    latch_row = ([ptap("TR00"), mos("XMNNBIAS"), mos("XMNXTAIL"), ptap("TR01"), Gap(WELL_GAP)]
                 + [mos("XMPNBIAS"), mos("XMPLTAIL1"), ntap("TR02", "VDDA"), mos("XMPLTAIL2"), mos("XMPLTAIL3")]
                 + [Gap(WELL_GAP), latch[0], ntap("TR03", "latch_tail")] + latch[1:-1]
                 + [ntap("TR04", "latch_tail"), latch[-1], Gap(WELL_GAP), ptap("TR05")] + cross
                 + [mos(name) for name in ("XMNLDFB", "XMNLDREF", "XMNOFB", "XMNOREF")] + [ptap("TR06")])
    latch_tracks = ["detect", "AGND", "mirror", "VDDA", "latch_fb", "cross_tail", "latch_ref", "IBCMP",
                    "latch_tail", "nbias", "pre_fb", "pre_ref"]

    # output mirror and logic, mirror and detect nearest the columns
    logic_row = ([ptap("TR10")] + [mos(name) for name in ("XMNINV2", "XMNINV1", "XMNENB", "XMNNOR1", "XMNNOR2")]
                 + [ptap("TR11"), Gap(WELL_GAP), mos("XMPINV2"), ntap("TR12", "VDDA")]
                 + [mos(name) for name in ("XMPINV1", "XMPENB", "XMPNOR1", "XMPNOR2", "XMPHOLD", "XMPMO")]
                 + [ntap("TR13", "VDDA"), mos("XMPMD")])
    logic_tracks = ["mirror", "VDDA", "detect", "AGND", "EN", "enb", "nor_mid", "nor_out", "inverted", "CMP"]

    # bias mirror and preamplifier loads
    loads = {
        "XRFB1":  ("pre_fb", "pre_fb_mid", 30),
        "XRFB2":  ("pre_fb_mid", "pre_common", 30),
        "XRREF1": ("pre_ref", "pre_ref_mid", 30),
        "XRREF2": ("pre_ref_mid", "pre_common", 30),
        "XRCOM":  ("pre_common", "AGND", 27),
    }
    resistors = [Resistor(name, "rppd", 1, loads[name][2], LOAD_SEGMENTS, p=loads[name][0], n=loads[name][1])
                 for name in LOAD_ROW]
    load_row = ([mos("XMPOFF"), ntap("TR20", "VDDA"), mos("XMPTAIL1"), mos("XMPBIAS"), mos("XMPTAIL2")]
                + [Gap(WELL_GAP), ptap("TR21")] + resistors)
    load_tracks = ["EN", "VDDA", "IBCMP", "AGND", "tail", "pre_fb_mid", "pre_fb", "pre_common", "pre_ref",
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
    preamp_tracks = ["SS", "FB", "REF", "tail", "pre_fb", "VDDA", "pre_ref"]

    # Columns: inputs and bias at the left, logic at the right, supplies between them.
    rows = right_aligned(drawing, [latch_row, logic_row, load_row] + preamp_rows, DEVICE_SPACING)
    block = RowCell(
        drawing, "cb_comparator", spacing=DEVICE_SPACING,
        rows=list(zip(rows, [latch_tracks, logic_tracks, load_tracks, preamp_tracks, preamp_tracks])),
        columns=["FB", "REF", "SS", "tail", "pre_fb", "AGND", "pre_ref", "IBCMP", "VDDA", "EN", "mirror",
                 "detect", "CMP"],
        ports=BLOCK_PORTS["comparator"])
    close_metal1_notches(drawing, block.cell)
    close_thick_oxide_gaps(drawing, block.cell)
    return block


def right_aligned(drawing, rows, spacing=1.0):
    """Rows padded on the left so that each ends at the columns, which keeps tracks short."""
    def width(devices):
        return sum(right - left for left, right, _, _ in (device.extent(drawing) for device in devices)) \
            + spacing * len(devices)

    widest = max(width(devices) for devices in rows)
    return [[Gap(widest - width(devices) - spacing)] + devices if width(devices) < widest else devices
            for devices in rows]


def close_thick_oxide_gaps(drawing, cell):
    """Join the thick-oxide marks of devices that stand closer than TGO.e allows."""
    import pya

    half = round(0.43 / drawing.layout.dbu)
    oxide = pya.Region(cell.begin_shapes_rec(drawing.layer["ThickGateOx"])).merged()
    cell.shapes(drawing.layer["ThickGateOx"]).insert(oxide.sized(half).sized(-half) - oxide)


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

# ----------------------------------------------------------------------------
# rows.py   device rows wired to fixed Metal2 tracks
# ----------------------------------------------------------------------------
"""Kit devices stand in rows. Above each row runs a channel with one horizontal Metal2 track
per net, in the order the row's table gives. Every terminal rises to its own net's track on a
vertical Metal1 strap and drops a Via1 there. A net that leaves its row continues on a vertical
Metal3 column at the right of the cell, with a Via2 on each of its tracks. Nothing is searched
and nothing is routed in general: positions follow from the tables alone."""

import pya

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

# ---------------------------------------------------------------- rules, um
STRAP       = 0.16    # Metal1 strap width
VIA         = 0.19    # Via1 to Via4 edge
VIA_PAD     = 0.29    # metal around a via, 0.05 each side
TRACK       = 0.30    # Metal2 track width
TRACK_PITCH = 0.70
COLUMN      = 0.30    # Metal3 column width
COLUMN_PITCH = 0.80
CONTACT     = 0.16
GATE_BAR    = 0.36    # poly bar joining the fingers above the channel
ENDCAP      = 0.18    # PCell poly past Activ
ROW_GAP     = 1.20    # from a channel's last track to the next row's Activ
CHANNEL_GAP = 0.90    # from a row's top to its first track
SEGMENT_GAP = 1.00    # between the series segments of a resistor
PACKED_GAP  = 0.60    # Activ to Activ of neighbours of one kind and well in a compact row
STRAP_START = 1.00    # from a compact row's Activ tops to its first track, clear of the gate contacts


def microns(value):
    return f"{value:g}u"


class Drawing:
    """One layout with the kit's technology, its layers and plain shapes."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.label_layer = {name: self.layout.layer(*number) for name, number in LABELS.items()}
        self._pcells = {}

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self._pcells:
            cell = self.layout.create_cell(name, LIBRARY, {k: str(v) if not isinstance(v, int) else v
                                                           for k, v in parameters.items()})
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name} with {parameters}")
            self._pcells[key] = cell
        return self._pcells[key]

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layer[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, cell, cut, x, y, below, above, pad=VIA_PAD):
        half, pad = VIA / 2, pad / 2
        self.box(cell, cut, x - half, y - half, x + half, y + half)
        self.box(cell, below, x - pad, y - pad, x + pad, y + pad)
        self.box(cell, above, x - pad, y - pad, x + pad, y + pad)

    def label(self, cell, metal, text, x, y):
        cell.shapes(self.label_layer[metal]).insert(pya.DText(text, pya.DTrans(x, y)))

    def shapes_of(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layer[layer]))
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()]


# ---------------------------------------------------------------- devices

class Terminal:
    """A point where a strap leaves a device, going up."""

    def __init__(self, net, x, y, bottom=False):
        self.net, self.x, self.y, self.bottom = net, x, y, bottom


class Mos:
    """An nmosHV or pmosHV with its fingers joined by a poly bar above the channel."""

    def __init__(self, name, kind, w, l, ng=1, d=None, g=None, s=None, b=None):
        if kind not in ("nmos", "pmos"):
            raise ValueError(f"{name}: kind {kind}")
        self.name, self.kind, self.w, self.l, self.ng = name, kind, w, l, ng
        self.d, self.g, self.s, self.b = d, g, s, b

    def master(self, drawing):
        return drawing.pcell("nmosHV" if self.kind == "nmos" else "pmosHV",
                             w=microns(self.w), l=microns(self.l), ng=int(self.ng))

    @property
    def well(self):
        return self.b if self.kind == "pmos" else None

    @property
    def height(self):
        return self.w / self.ng

    def extent(self, drawing):
        box = self.master(drawing).dbbox()
        return box.left, box.right, box.bottom, self.w / self.ng + ENDCAP + GATE_BAR + 0.62

    def place(self, drawing, cell, x, y):
        master = self.master(drawing)
        cell.insert(pya.DCellInstArray(master.cell_index(), pya.DTrans(x, y)))
        top = y + self.w / self.ng
        stripes = sorted((b for b in drawing.shapes_of(master, "Metal1")), key=lambda b: b.left)
        fingers = sorted((b for b in drawing.shapes_of(master, "GatPoly")), key=lambda b: b.left)
        if len(stripes) != self.ng + 1 or len(fingers) != self.ng:
            raise RuntimeError(f"{self.name}: PCell drew {len(stripes)} stripes and {len(fingers)} fingers")
        terminals = []
        for index, stripe in enumerate(stripes):
            net = self.s if index % 2 == 0 else self.d
            terminals.append(Terminal(net, x + stripe.center().x, top))

        # gate bar and contact
        bar_bottom = top + ENDCAP
        bar_top = bar_bottom + GATE_BAR
        drawing.box(cell, "GatPoly", x + fingers[0].left, bar_bottom, x + fingers[-1].right, bar_top)
        outline = master.dbbox()
        drawing.box(cell, "ThickGateOx", x + outline.left, top, x + outline.right, bar_top + 0.3)
        middle = fingers[len(fingers) // 2]
        gate_x = x + middle.center().x
        gate_y = (bar_bottom + bar_top) / 2
        half = CONTACT / 2
        drawing.box(cell, "Cont", gate_x - half, gate_y - half, gate_x + half, gate_y + half)
        drawing.box(cell, "Metal1", gate_x - half - 0.05, gate_y - half - 0.05,
                    gate_x + half + 0.05, gate_y + half + 0.05)
        terminals.append(Terminal(self.g, gate_x, gate_y))
        return terminals


class Resistor:
    """An rhigh or rppd drawn as straight series segments; the schematic gives the total length."""

    well = None

    def __init__(self, name, kind, w, l, segments=1, p=None, n=None):
        if kind not in ("rhigh", "rppd"):
            raise ValueError(f"{name}: kind {kind}")
        self.name, self.kind, self.w, self.l, self.segments = name, kind, w, l, segments
        self.p, self.n = p, n

    def master(self, drawing):
        # SegmentSpacing is the PCell's pitch of segments, not the space between them
        return drawing.pcell(self.kind, w=microns(self.w), l=microns(self.l / self.segments), b=0,
                             NumberOfSegments=int(self.segments), SegmentConnection="Serial",
                             SegmentSpacing=microns(self.w + SEGMENT_GAP))

    def extent(self, drawing):
        box = self.master(drawing).dbbox()
        # room for a strap beside the body on each side
        return box.left - 0.7, box.right + 0.7, box.bottom, box.top

    @property
    def height(self):
        return self.l / self.segments

    def place(self, drawing, cell, x, y):
        master = self.master(drawing)
        cell.insert(pya.DCellInstArray(master.cell_index(), pya.DTrans(x, y)))
        length = self.l / self.segments
        pads = drawing.shapes_of(master, "Metal1")
        ends = [pad for pad in pads if pad.width() < self.w + 0.5]   # a joining pad spans two segments
        if len(ends) != 2:
            raise RuntimeError(f"{self.name}: PCell drew {len(ends)} end pads")
        ends.sort(key=lambda pad: pad.left)
        terminals = []
        for net, pad, side in ((self.p, ends[0], -1), (self.n, ends[1], 1)):
            if pad.bottom > length / 2:
                terminals.append(Terminal(net, x + pad.center().x, y + pad.top))
                continue
            # a bottom end climbs beside the body
            if side < 0:
                strap_x = x + pad.left - 0.45
                drawing.box(cell, "Metal1", strap_x - STRAP / 2, y + pad.bottom, x + pad.left + 0.1, y + pad.top)
            else:
                strap_x = x + pad.right + 0.45
                drawing.box(cell, "Metal1", x + pad.right - 0.1, y + pad.bottom, strap_x + STRAP / 2, y + pad.top)
            terminals.append(Terminal(net, strap_x, y + pad.top, bottom=True))
        return terminals


class Tap:
    """A ptap1 (substrate) or ntap1 (well) tie."""

    def __init__(self, name, kind, net, w=1.0, l=None):
        if kind not in ("ptap", "ntap"):
            raise ValueError(f"{name}: kind {kind}")
        # A 1 um square ntap1 beside a PMOS well failed NBL.a (nBuLay width), so ntaps default to 1 x 2 um.
        if l is None:
            l = 2.0 if kind == "ntap" else 1.0
        self.name, self.kind, self.net, self.w, self.l = name, kind, net, w, l
        self.well = net if kind == "ntap" else None

    def master(self, drawing):
        return drawing.pcell("ptap1" if self.kind == "ptap" else "ntap1", w=microns(self.w), l=microns(self.l))

    def extent(self, drawing):
        box = self.master(drawing).dbbox()
        return box.left, box.right, box.bottom, box.top

    @property
    def height(self):
        return self.l

    def place(self, drawing, cell, x, y):
        master = self.master(drawing)
        cell.insert(pya.DCellInstArray(master.cell_index(), pya.DTrans(x, y)))
        return [Terminal(self.net, x + self.w / 2, y + self.l)]


class Gap:
    """Empty room in a row."""

    well = None
    height = 0.0

    def __init__(self, width):
        self.width = width

    def extent(self, drawing):
        return 0.0, self.width, 0.0, 0.0

    def place(self, drawing, cell, x, y):
        return []


# ---------------------------------------------------------------- cells of rows

def packs(first, second):
    """Whether two neighbours can share their margins: transistors of one kind on one bulk."""
    return isinstance(first, Mos) and isinstance(second, Mos) and first.kind == second.kind and first.b == second.b


def placements(drawing, devices, spacing, compact=False):
    """The origin of each device along a row, and the row's width with its last spacing."""
    origins = []
    x = 0.0
    previous = None     # (device, origin, Activ width)
    for device in devices:
        left, right, _, _ = device.extent(drawing)
        if compact and previous and packs(previous[0], device):
            x = previous[1] + previous[2] + PACKED_GAP + left
        origins.append(x - left)
        previous = (device, x - left, right + left)
        x += right - left + spacing
    return origins, x


class RowCell:
    """A cell of device rows, each with its channel of tracks above it."""

    def __init__(self, drawing, name, rows, spacing=1.0, columns=None, ports=()):
        """rows: a list of (devices, tracks), bottom row first, where tracks names the nets of the
        row's channel from the bottom up, None for a level left empty. A third item "compact" hangs
        the row's devices from one line, so that every strap of the row starts at the same height,
        and stands transistors of one kind and well at PACKED_GAP. columns: the order of the Metal3
        columns at the right, for the nets that leave their row. ports: nets whose columns reach the
        cell's top edge."""
        self.drawing, self.name = drawing, name
        self.cell = drawing.layout.create_cell(name)
        self.ports = list(ports)
        self.tracks = {}       # (row, net) -> y
        self.spans = {}        # (row, net) -> [x_min, x_max]
        y = 0.0
        right = 0.0
        for index, (devices, tracks, *options) in enumerate(rows):
            nets = [net for net in tracks if net is not None]
            if len(set(nets)) != len(nets):
                raise ValueError(f"{name}, row {index}: a net has two tracks")
            if options not in ([], ["compact"]):
                raise ValueError(f"{name}, row {index}: options {options}")
            compact = bool(options)
            extents = [device.extent(drawing) for device in devices]
            level = max(device.height for device in devices)
            lifts = [level - device.height if compact else 0.0 for device in devices]
            lowest = min(lift + extent[2] for lift, extent in zip(lifts, extents))
            y += max(0.0, -lowest)
            row_top = y
            row_bottom = y + lowest
            terminals = []
            wells = []          # [net, x_left, x_right]
            origins, width = placements(drawing, devices, spacing, compact)
            for device, origin, lift, (left, width_right, bottom, top) in zip(devices, origins, lifts, extents):
                if device.well is not None:
                    x_left, x_right = origin + left, origin + width_right
                    if wells and wells[-1][0] == device.well and x_left <= wells[-1][2] + spacing + 1e-6:
                        wells[-1][2] = max(wells[-1][2], x_right)
                    else:
                        wells.append([device.well, x_left, x_right])
                terminals += device.place(drawing, self.cell, origin, y + lift)
                row_top = max(row_top, y + lift + top)
            right = max(right, width)

            # one well over each run of devices on the same well net
            for net, x_left, x_right in wells:
                drawing.box(self.cell, "NWell", x_left, row_bottom, x_right, row_top)
            first = y + level + STRAP_START if compact else row_top + CHANNEL_GAP
            for number, net in enumerate(tracks):
                if net is not None:
                    self.tracks[(index, net)] = first + number * TRACK_PITCH
            for terminal in terminals:
                if terminal.net is None:
                    continue
                if (index, terminal.net) not in self.tracks:
                    raise ValueError(f"{name}, row {index}: no track for net {terminal.net}")
                track_y = self.tracks[(index, terminal.net)]
                drawing.box(self.cell, "Metal1", terminal.x - STRAP / 2, terminal.y - 0.05,
                            terminal.x + STRAP / 2, track_y)
                drawing.via(self.cell, "Via1", terminal.x, track_y, "Metal1", "Metal2")
                span = self.spans.setdefault((index, terminal.net), [terminal.x, terminal.x])
                span[0], span[1] = min(span[0], terminal.x), max(span[1], terminal.x)
            y = first + (len(tracks) - 1) * TRACK_PITCH + ROW_GAP
        self.top = y
        self.right = right

        # columns for nets that leave their row
        rows_of = {}
        for (index, net) in self.spans:
            rows_of.setdefault(net, []).append(index)
        leaving = [net for net, where in rows_of.items() if len(where) > 1 or net in self.ports]
        order = list(columns or [])
        if missing := [net for net in leaving if net not in order]:
            raise ValueError(f"{name}: no column for {', '.join(sorted(missing))}")
        self.column_x = {}
        for number, net in enumerate(order):
            column_x = right + 1.0 + number * COLUMN_PITCH
            self.column_x[net] = column_x
            levels = [self.tracks[(index, net)] for index in rows_of.get(net, [])]
            if not levels:
                continue
            top = self.top if net in self.ports else max(levels)
            drawing.box(self.cell, "Metal3", column_x - COLUMN / 2, min(levels) - VIA_PAD / 2,
                        column_x + COLUMN / 2, top)
            for level in levels:
                drawing.via(self.cell, "Via2", column_x, level, "Metal2", "Metal3")
        self.right = right + 1.0 + len(order) * COLUMN_PITCH

        # tracks, each from its first terminal to its column
        for (index, net), (x_min, x_max) in self.spans.items():
            track_y = self.tracks[(index, net)]
            if net in self.column_x:
                x_max = max(x_max, self.column_x[net])
            # a lone terminal still needs the metal's minimum area
            x_max = max(x_max, x_min + 0.5)
            drawing.box(self.cell, "Metal2", x_min - VIA_PAD / 2, track_y - TRACK / 2,
                        x_max + VIA_PAD / 2, track_y + TRACK / 2)

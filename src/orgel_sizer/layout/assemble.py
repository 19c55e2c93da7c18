"""Placement and wiring of dac_core in klayout.db, around the device cells that Magic drew."""

from dataclasses import dataclass
import math

import klayout.db as db

from .. import core
from ..tools import ToolError

GRID = 0.005

# LAYERS
TAP = (65, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# PLACEMENT
COLUMNS = 9
# Point-symmetric about the centre: column c of the top row pairs with column 8 - c of the bottom row.
TOP_ROW = ["7", "5", "3", "1", core.REFERENCE, "0", "2", "4", "6"]
BOTTOM_ROW = list(reversed(TOP_ROW))
DEVICE_GAP = 1.2        # between any two device cells
ROW_GAP = 3.0           # between the two rows of main devices, holds the gate bus
CHANNEL = 2.4           # between the bottom row and the cascodes, holds a VSS line
RING_CLEARANCE = 2.0
RING_WIDTH = 0.6
TAP_STRIP_WIDTH = 0.5
CASCODE_OFFSET = 6.0    # cascode centres either side of the column centre

# WIRING
TRACK_WIDTH = 0.3
TRACK_PITCH_MIN = 0.6
VERTICAL_WIDTH = 0.4
BUS_WIDTH = 0.5
MET2_SPACE = 0.14


@dataclass(frozen=True)
class CutRule:
    layer: tuple
    lower: tuple
    upper: tuple
    size: float
    space: float
    lower_enclosure: tuple      # all sides, then the larger one on the two sides of one axis
    upper_enclosure: tuple


# Cut rules of sky130 (via.1a to via.5a, m2.4, m2.5, via2.1a to via2.5, m3.4)
CUTS = {
    "via1": CutRule(VIA1, MET1, MET2, 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": CutRule(VIA2, MET2, MET3, 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
}
MIN_CUTS = 2            # a single open cut must never cost a branch
MAX_CUTS_PER_AXIS = 2
OPEN_ROOM = (1.0, 1.0)  # landing with nothing else near, room for 2 x 2 of either cut


def snap(value):
    return round(round(value / GRID) * GRID, 6)


@dataclass
class Stripe:
    x: float
    y1: float
    y2: float


class Geometry:
    """What the assembly needs to know of one device cell, read from its own shapes."""

    def __init__(self, layout, cell):
        self.cell = cell
        box = cell.dbbox()
        self.x1, self.y1, self.x2, self.y2 = box.left, box.bottom, box.right, box.top
        self.met1 = self._shapes(layout, MET1)
        diffusion = self._shapes(layout, (65, 20))
        if diffusion:
            self.diff_y1 = min(b.bottom for b in diffusion)
            self.diff_y2 = max(b.top for b in diffusion)
            self.stripes = sorted((Stripe((b.left + b.right) / 2, b.bottom, b.top) for b in self.met1
                                   if b.height() > b.width() and b.bottom <= self.diff_y1 + 0.2),
                                  key=lambda s: s.x)
            self.gates_top = [b for b in self.met1 if b.width() > b.height() and b.bottom > self.diff_y2]
            self.gates_bottom = [b for b in self.met1 if b.width() > b.height() and b.top < self.diff_y1]
        else:
            middle = (self.y1 + self.y2) / 2
            self.terminals_bottom = sorted((b for b in self.met1 if b.top < middle), key=lambda b: b.left)
            self.terminals_top = sorted((b for b in self.met1 if b.bottom > middle), key=lambda b: b.left)

    def _shapes(self, layout, layer):
        index = layout.find_layer(*layer)
        if index is None:
            return []
        region = db.Region(self.cell.begin_shapes_rec(index)).merged()
        return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


class Canvas:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def box(self, layer, x1, y1, x2, y2, cell=None):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL[layer])
        self.top.shapes(index).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    # VIAS
    def cuts(self, name, x, y, room=OPEN_ROOM):
        """An array of cuts centred on (x, y) with its landing pads, as many as room allows up to 2 x 2"""
        rule = CUTS[name]
        x, y = snap(x), snap(y)
        nx, ny = cut_counts(rule, room)
        if nx * ny < MIN_CUTS:
            raise ToolError(f"{name} at ({x:.3f}, {y:.3f}): a {room[0]:.3f} x {room[1]:.3f} um landing holds "
                            f"{nx} x {ny} cuts, at least {MIN_CUTS} are needed")
        pitch = rule.size + rule.space
        width, height = (n * rule.size + (n - 1) * rule.space for n in (nx, ny))
        for i in range(nx):
            for j in range(ny):
                self.square(rule.layer, x - width / 2 + rule.size / 2 + i * pitch,
                            y - height / 2 + rule.size / 2 + j * pitch, rule.size)
        wide_x = room[0] >= room[1]
        for layer, (small, large) in ((rule.lower, rule.lower_enclosure), (rule.upper, rule.upper_enclosure)):
            ex, ey = (large, small) if wide_x else (small, large)
            self.box(layer, x - width / 2 - ex, y - height / 2 - ey, x + width / 2 + ex, y + height / 2 + ey)

    def via1(self, x, y, room=OPEN_ROOM):
        self.cuts("via1", x, y, room)

    def via2(self, x, y, room=OPEN_ROOM):
        self.cuts("via2", x, y, room)

    def stack(self, x, y, room=OPEN_ROOM):
        """met1 to met3"""
        self.via1(x, y, room)
        self.via2(x, y, room)

    # WIRES
    def horizontal(self, layer, x1, x2, y, width):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vertical(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def cut_counts(rule, room):
    """Cuts along x and y that fit a landing of room = (width, height), each axis capped at two"""
    wide_x = room[0] >= room[1]
    counts = []
    for length, wide in ((room[0], wide_x), (room[1], not wide_x)):
        index = 1 if wide else 0
        enclosure = max(rule.lower_enclosure[index], rule.upper_enclosure[index])
        fitting = math.floor((length - 2 * enclosure + rule.space) / (rule.size + rule.space) + 1e-9)
        counts.append(max(0, min(MAX_CUTS_PER_AXIS, fitting)))
    return tuple(counts)


def _place(top, cell, x, y, mirror=False):
    transform = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, snap(x), snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), transform))


def _wrapper(layout, name, device):
    """A cell per branch around a device cell, so that each branch's pieces can be found in the GDS."""
    wrapper = layout.cell(name)
    if wrapper is None:
        wrapper = layout.create_cell(name)
        wrapper.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    return wrapper


def branch_name(branch):
    """Name of a branch of core in cell names and reports, e.g. unit3 or ref"""
    return "ref" if branch == core.REFERENCE else f"unit{branch}"


def branch_cell_name(branch, part):
    return f"dac_core_{branch_name(branch)}_{part}"


def assemble(layout, cells):
    """Place and wire dac_core in layout, which already holds the device cells by name."""
    main = Geometry(layout, cells["dac_main_half"])
    resistor = Geometry(layout, cells["dac_res_half"])
    cascode = Geometry(layout, cells["dac_cascode"])
    dummy = Geometry(layout, cells["dac_dummy"])
    segments = len(resistor.terminals_bottom)
    if (len(main.stripes) != 3 or len(cascode.stripes) % 2 != 1 or segments % 2
            or len(resistor.terminals_top) != segments):
        raise ToolError("the device cells do not have the expected contacts: "
                        f"{len(main.stripes)} main stripes, {len(cascode.stripes)} cascode stripes, "
                        f"{segments} and {len(resistor.terminals_top)} resistor terminals")

    top = layout.create_cell("dac_core")
    canvas = Canvas(layout, top)

    # COLUMN GEOMETRY
    resistor_offset = main.x1 - DEVICE_GAP - resistor.x2          # resistor centre, from the main centre
    slot_left = resistor_offset + resistor.x1
    pitch = snap(main.x2 - slot_left + DEVICE_GAP)
    columns = [c * pitch for c in range(COLUMNS)]
    terminal_x = [(b.left + b.right) / 2 for b in resistor.terminals_bottom]
    terminal_x = [terminal_x[0], terminal_x[-1]]
    source_left, drain, source_right = (s.x for s in main.stripes)

    # ROW GEOMETRY
    row_top = max(main.y2, resistor.y2, -resistor.y1)
    row_bottom = -row_top
    top_y = 0.0
    bottom_y = snap(top_y - 2 * row_top - ROW_GAP)
    gap_y = top_y + row_bottom - ROW_GAP / 2
    cascode_y = snap(bottom_y + row_bottom - CHANNEL - cascode.y2)
    channel_y = (bottom_y + row_bottom + cascode_y + cascode.y2) / 2

    # DEVICES
    for c, x in enumerate(columns):
        for row_y, row, mirror in ((top_y, TOP_ROW, True), (bottom_y, BOTTOM_ROW, False)):
            branch = row[c]
            _place(top, _wrapper(layout, branch_cell_name(branch, "main"), cells["dac_main_half"]), x, row_y)
            _place(top, _wrapper(layout, branch_cell_name(branch, "res"), cells["dac_res_half"]),
                   x + resistor_offset, row_y, mirror=mirror)
    dummy_left = columns[0] + slot_left - DEVICE_GAP - dummy.x2
    dummy_right = columns[-1] + main.x2 + DEVICE_GAP - dummy.x1
    for x in (dummy_left, dummy_right):
        for row_y in (top_y, bottom_y):
            _place(top, cells["dac_dummy"], x, row_y)
    cascodes = {}
    for c, x in enumerate(columns):
        branch = TOP_ROW[c]
        left, right = ("CD", "CO") if branch == core.REFERENCE else ("CO", "CD")
        cascodes[(left, branch)] = x - CASCODE_OFFSET
        cascodes[(right, branch)] = x + CASCODE_OFFSET
    for (kind, branch), x in cascodes.items():
        _place(top, _wrapper(layout, branch_cell_name(branch, kind.lower()), cells["dac_cascode"]), x, cascode_y)

    # RING EXTENT
    ring_x1 = dummy_left + dummy.x1 - RING_CLEARANCE - RING_WIDTH
    ring_x2 = dummy_right + dummy.x2 + RING_CLEARANCE + RING_WIDTH
    ring_y2 = top_y + row_top + RING_CLEARANCE + RING_WIDTH
    out_y = cascode_y + cascode.diff_y1 - 1.9
    dump_y = out_y - 1.2
    ring_y1 = dump_y - BUS_WIDTH / 2 - RING_CLEARANCE - RING_WIDTH
    _guard_ring(canvas, ring_x1, ring_y1, ring_x2, ring_y2)
    ring_inner_left = ring_x1 + RING_WIDTH
    ring_inner_right = ring_x2 - RING_WIDTH
    ring_inner_top = ring_y2 - RING_WIDTH
    canvas.label(MET1, "VSS", ring_x1 + RING_WIDTH / 2, (ring_y1 + ring_y2) / 2)

    # SUBSTRATE TAPS
    # Every n-diffusion must lie within 15 um of a p-tap (LU.2), so tap strips run between the rows and
    # through the channel. The one between the rows joins the ring in li alone, under the gate bus.
    _tap_strip(canvas, ring_x1, ring_x2, gap_y, metal=False)
    _tap_strip(canvas, ring_x1, ring_x2, channel_y, metal=True)

    # DUMMIES TO VSS
    # A met1 plate over each dummy shorts its gate, source and drain, and joins the side ring.
    plate_x1, plate_x2 = min(b.left for b in dummy.met1), max(b.right for b in dummy.met1)
    plate_y1, plate_y2 = min(b.bottom for b in dummy.met1), max(b.top for b in dummy.met1)
    for x, edge in ((dummy_left, ring_inner_left), (dummy_right, ring_inner_right)):
        for row_y in (top_y, bottom_y):
            canvas.box(MET1, x + plate_x1, row_y + plate_y1, x + plate_x2, row_y + plate_y2)
            canvas.box(MET1, edge, row_y - 1.0, x + (plate_x1 if edge < x else plate_x2), row_y + 1.0)

    # MAIN GATES
    # The fingers' bottom (top row) and top (bottom row) gate contacts are bridged and taken to the gate bus
    # between the rows. The reference column's gates go to REF instead.
    reference_column = TOP_ROW.index(core.REFERENCE)
    bridge_x1 = min(b.left for b in main.gates_bottom)
    bridge_x2 = max(b.right for b in main.gates_bottom)
    bottom_gate = (min(b.bottom for b in main.gates_bottom), max(b.top for b in main.gates_bottom))
    top_gate = (min(b.bottom for b in main.gates_top), max(b.top for b in main.gates_top))
    for x in columns:
        canvas.box(MET1, x + bridge_x1, top_y + bottom_gate[0], x + bridge_x2, top_y + bottom_gate[1])
        canvas.box(MET1, x + bridge_x1, bottom_y + top_gate[0], x + bridge_x2, bottom_y + top_gate[1])
        for dx in (-CASCODE_OFFSET, CASCODE_OFFSET):
            canvas.box(MET1, x + dx - 0.25, gap_y, x + dx + 0.25, top_y + bottom_gate[1])
            canvas.box(MET1, x + dx - 0.25, bottom_y + top_gate[0], x + dx + 0.25, gap_y)
    reference_x = columns[reference_column]
    split = pitch / 2 - 1.0
    canvas.horizontal(MET1, columns[0] - CASCODE_OFFSET, reference_x - split, gap_y, BUS_WIDTH)
    canvas.horizontal(MET1, reference_x + split, columns[-1] + CASCODE_OFFSET, gap_y, BUS_WIDTH)
    canvas.horizontal(MET1, reference_x - CASCODE_OFFSET, reference_x + CASCODE_OFFSET, gap_y, BUS_WIDTH)
    canvas.via1(reference_x - split, gap_y)
    canvas.via1(reference_x + split, gap_y)
    canvas.horizontal(MET2, reference_x - split, reference_x + split, gap_y, BUS_WIDTH)
    canvas.label(MET1, "VGF", columns[0] - CASCODE_OFFSET, gap_y)
    canvas.label(MET1, "REF", reference_x - CASCODE_OFFSET, gap_y)

    # TOP ROW CONNECTIONS
    # Each top-row half drops a met3 line per net (drain, source, resistor midpoint) to the bottom row.
    strap_y = top_y + 0.2 * main.diff_y2
    drain_y = top_y + 0.1 * main.diff_y2
    terminal_centre = (resistor.terminals_bottom[0].bottom + resistor.terminals_bottom[0].top) / 2
    mirrored_terminal_y = top_y - terminal_centre
    verticals = {}
    for c, x in enumerate(columns):
        branch = TOP_ROW[c]
        canvas.horizontal(MET2, x + source_left, x + source_right, strap_y, TRACK_WIDTH)
        canvas.via1(x + source_left, strap_y)
        canvas.via1(x + source_right, strap_y)
        canvas.via2(x + source_left, strap_y)
        verticals[("S", branch)] = (x + source_left, strap_y)
        canvas.stack(x + drain, drain_y)
        verticals[("D", branch)] = (x + drain, drain_y)
        vss_x, mid_x = x + resistor_offset + terminal_x[0], x + resistor_offset + terminal_x[1]
        _join_segments(canvas, resistor, x + resistor_offset, top_y, mirror=True)
        canvas.vertical(MET1, vss_x, mirrored_terminal_y, ring_inner_top, 0.35)
        canvas.stack(mid_x, mirrored_terminal_y)
        verticals[("X", branch)] = (mid_x, mirrored_terminal_y)

    # BOTTOM ROW TRACKS
    units = [b for b in TOP_ROW if b != core.REFERENCE]
    levels = 3 * len(units) + 2
    terminal_y = bottom_y + terminal_centre
    low = max(terminal_y + 0.6, bottom_y + main.diff_y1 + 0.3)
    high = min(bottom_y + main.diff_y2 - 0.3, bottom_y + resistor.terminals_top[0].bottom - 0.5)
    track_pitch = (high - low) / (levels - 1)
    if track_pitch < TRACK_PITCH_MIN:
        raise ToolError(f"{levels} tracks do not fit over the bottom row: pitch {track_pitch:.3f} um, "
                        f"at least {TRACK_PITCH_MIN} um needed")
    track_y = [snap(low + i * track_pitch) for i in range(levels)]
    level = iter(track_y)
    # Via pads on a track may grow up to the spacing of the tracks on either side.
    track_room = (OPEN_ROOM[0], 2 * (track_pitch - TRACK_WIDTH / 2 - MET2_SPACE))
    for c, x in enumerate(columns):
        branch = BOTTOM_ROW[c]
        source_terminal = x + resistor_offset + terminal_x[0]
        mid_terminal = x + resistor_offset + terminal_x[1]
        _join_segments(canvas, resistor, x + resistor_offset, bottom_y, mirror=False)
        if branch == core.REFERENCE:
            continue
        for net, taps in (("D", [x + drain]),
                          ("S", [source_terminal, x + source_left, x + source_right]),
                          ("X", [mid_terminal])):
            y = next(level)
            from_x, from_y = verticals[(net, branch)]
            canvas.vertical(MET3, from_x, from_y, y, VERTICAL_WIDTH)
            canvas.via2(from_x, y, track_room)
            canvas.horizontal(MET2, min(taps + [from_x]), max(taps + [from_x]), y, TRACK_WIDTH)
            for tap_x in taps:
                canvas.via1(tap_x, y, track_room)
                if tap_x in (source_terminal, mid_terminal):
                    canvas.vertical(MET1, tap_x, terminal_y, y, 0.35)

    # REFERENCE COLUMN
    # Both halves of the reference sit in the centre column, one above the other.
    x = reference_x
    source_terminal = x + resistor_offset + terminal_x[0]
    mid_terminal = x + resistor_offset + terminal_x[1]
    y_source, y_point = next(level), next(level)
    from_x, from_y = verticals[("S", core.REFERENCE)]
    canvas.vertical(MET3, from_x, from_y, y_source, VERTICAL_WIDTH)
    canvas.via2(from_x, y_source, track_room)
    canvas.horizontal(MET2, source_terminal, x + source_right, y_source, TRACK_WIDTH)
    for tap_x in (source_terminal, x + source_left, x + source_right):
        canvas.via1(tap_x, y_source, track_room)
    canvas.vertical(MET1, source_terminal, terminal_y, y_source, 0.35)
    from_x, from_y = verticals[("X", core.REFERENCE)]
    canvas.vertical(MET3, from_x, from_y, y_point, VERTICAL_WIDTH)
    canvas.stack(from_x, y_point, track_room)
    canvas.vertical(MET1, mid_terminal, terminal_y, y_point, 0.35)
    canvas.stack(x + drain, y_point, track_room)

    # CASCODES
    cascode_sources = cascode.stripes[0::2]
    cascode_drains = cascode.stripes[1::2]
    gate_y1 = min(b.bottom for b in cascode.gates_top)
    gate_y2 = max(b.top for b in cascode.gates_top)
    gate_x1 = min(b.left for b in cascode.gates_top)
    gate_x2 = max(b.right for b in cascode.gates_top)
    source_line_y = cascode_y + 0.7 * cascode.diff_y2
    drain_strap_y = cascode_y + cascode.diff_y1 - 0.8
    vss_line_y = snap(channel_y)
    ref_landing = bottom_y + row_top + ROW_GAP / 2 - 1.0
    canvas.horizontal(MET1, ring_inner_left, ring_inner_right, vss_line_y, BUS_WIDTH)
    canvas.horizontal(MET2, columns[0] - 2 * CASCODE_OFFSET, columns[-1] + 2 * CASCODE_OFFSET, out_y, BUS_WIDTH)
    canvas.horizontal(MET2, columns[0] - 2 * CASCODE_OFFSET, columns[-1] + 2 * CASCODE_OFFSET, dump_y, BUS_WIDTH)
    canvas.label(MET2, "OUT", columns[0] - 2 * CASCODE_OFFSET, out_y)
    canvas.label(MET2, "DUMP", columns[0] - 2 * CASCODE_OFFSET, dump_y)
    for c, x in enumerate(columns):
        branch = TOP_ROW[c]
        pair = [cascodes[("CO", branch)], cascodes[("CD", branch)]]
        canvas.horizontal(MET2, min(pair) + cascode_sources[0].x, max(pair) + cascode_sources[-1].x,
                          source_line_y, TRACK_WIDTH)
        for device_x in pair:
            for stripe in cascode_sources:
                canvas.via1(device_x + stripe.x, source_line_y)
        from_x, from_y = verticals[("D", branch)]
        canvas.vertical(MET3, from_x, from_y, source_line_y, VERTICAL_WIDTH)
        canvas.via2(from_x, source_line_y)

        on_gate, off_gate = core.gate_nets(branch)
        for kind, device_x, gate in (("CO", pair[0], on_gate), ("CD", pair[1], off_gate)):
            canvas.box(MET1, device_x + gate_x1, cascode_y + gate_y1, device_x + gate_x2, cascode_y + gate_y2)
            if gate.startswith("ON") or gate.startswith("OFF"):
                canvas.label(MET1, gate, device_x, cascode_y + (gate_y1 + gate_y2) / 2)
            elif gate == "VSS":
                canvas.vertical(MET1, device_x, cascode_y + gate_y2, vss_line_y, 0.5)
            for stripe in cascode_drains:
                canvas.vertical(MET1, device_x + stripe.x, cascode_y + stripe.y1, drain_strap_y, 0.23)
            canvas.horizontal(MET1, device_x + cascode_drains[0].x, device_x + cascode_drains[-1].x,
                              drain_strap_y, 0.4)
            if kind == "CD":
                canvas.vertical(MET1, device_x, drain_strap_y, dump_y, 0.35)
                canvas.via1(device_x, dump_y)
            elif branch == core.REFERENCE:
                canvas.stack(device_x, drain_strap_y)
                canvas.vertical(MET3, device_x, drain_strap_y, ref_landing, VERTICAL_WIDTH)
            else:
                canvas.vertical(MET1, device_x, drain_strap_y, out_y, 0.35)
                canvas.via1(device_x, out_y)

    # REF AND VC
    # The reference's output cascode sits at its column centre plus CASCODE_OFFSET, where a gate connector of
    # the bottom reference half also runs, so REF lands on that connector.
    co_reference = cascodes[("CO", core.REFERENCE)]
    canvas.stack(co_reference, ref_landing)
    co_unit0 = cascodes[("CO", "0")]
    canvas.box(MET1, co_reference + gate_x2, cascode_y + gate_y1, co_unit0 + gate_x1, cascode_y + gate_y2)
    canvas.label(MET1, "VC", (co_reference + co_unit0) / 2, cascode_y + (gate_y1 + gate_y2) / 2)
    return top


def _join_segments(canvas, resistor, x, y, mirror):
    """Series jumpers in met1, alternately at the far and the near end, leaving both ends at the near end"""
    sign = -1 if mirror else 1
    for i in range(len(resistor.terminals_bottom) - 1):
        ends = resistor.terminals_top if i % 2 == 0 else resistor.terminals_bottom
        first, second = ends[i], ends[i + 1]
        canvas.box(MET1, x + first.left, y + sign * first.bottom, x + second.right, y + sign * first.top)


def _tap_strip(canvas, x1, x2, y, metal):
    half = TAP_STRIP_WIDTH / 2
    canvas.box(TAP, x1, y - half, x2, y + half)
    canvas.box(LI, x1, y - half, x2, y + half)
    canvas.box(PSDM, x1, y - half - 0.125, x2, y + half + 0.125)
    pitch = 0.6
    count = int((x2 - x1 - 2 * RING_WIDTH - 0.6) / pitch) + 1
    first = (x1 + x2) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        canvas.square(LICON, first + i * pitch, y, 0.17)
        if metal:
            canvas.square(MCON, first + i * pitch, y, 0.17)


def _guard_ring(canvas, x1, y1, x2, y2):
    """p+ tap ring with licon, li, mcon and met1, tied to VSS"""
    w = RING_WIDTH
    sides = [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]
    for bx1, by1, bx2, by2 in sides:
        canvas.box(TAP, bx1, by1, bx2, by2)
        canvas.box(LI, bx1, by1, bx2, by2)
        canvas.box(MET1, bx1, by1, bx2, by2)
        canvas.box(PSDM, bx1 - 0.125, by1 - 0.125, bx2 + 0.125, by2 + 0.125)
    pitch = 0.6
    runs = [(True, (y1 + y1 + w) / 2, x1, x2), (True, (y2 - w + y2) / 2, x1, x2),
            (False, (x1 + x1 + w) / 2, y1 + w, y2 - w), (False, (x2 - w + x2) / 2, y1 + w, y2 - w)]
    for horizontal, centre, start, stop in runs:
        count = int((stop - start - 0.6) / pitch) + 1
        first = (start + stop) / 2 - (count - 1) * pitch / 2
        for i in range(count):
            along = first + i * pitch
            x, y = (along, centre) if horizontal else (centre, along)
            canvas.square(LICON, x, y, 0.17)
            canvas.square(MCON, x, y, 0.17)

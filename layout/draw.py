# ----------------------------------------------------------------------------
# draw.py    Devices, straps, channel routing and guard rings
# ----------------------------------------------------------------------------

import math
import os
import re
from decimal import Decimal

import pya

# ----------------------------------------------------------------------------
# Layers and rules (nm)
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "MIM":       (36, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "Vmim":      (129, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
TEXT_DATATYPE = 25

GRID              = 5
CONT              = 160
CONT_PITCH        = 500
CONT_IN_ACTIV     = 70
VIA               = 190
WIRE              = 300
PAD               = 520
PITCH             = 560
METAL_SPACE       = 210
WIDE_SPACE        = 220
STRAP_GAP         = 200
GATE_GAP          = WIDE_SPACE
COPY_GAP          = 300
MODULE_GAP        = 400
TOPVIA            = 420
TOPVIA_IN_METAL5  = 100
ISLAND            = TOPVIA // 2 + TOPVIA_IN_METAL5
TOPMETAL          = 1640
TAP               = 360
PSD_OVER_TAP      = 100
WELL_OVER_TAP     = 300
RING_CLEARANCE    = 500
MIN_TRACK         = 1000
MIN_STRAP         = 600

FINGER_MIN_CLEAN  = 300
FINGER_GRID       = 10

MOS_PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
MIM_PCELLS = {"cap_cmim": "cmim"}


def snap(value):
    return int(round(value / GRID)) * GRID


def length_text(micron):
    """PCell parameter text of a length in um, exact to the nm."""
    return f"{int(round(float(micron) * 1000))}n"


# ----------------------------------------------------------------------------
# Size table
# ----------------------------------------------------------------------------

COLUMNS          = ["instance", "model", "w_um", "l_um", "fingers", "finger_w_um", "count"]
DECIMALS         = ["w_um", "l_um", "finger_w_um"]
WHOLES           = ["fingers", "count"]
RESOLUTION       = 0.0001
FINGER_TOLERANCE = 1e-3
MOST_WHOLE       = 1000

WORD        = re.compile(r"[A-Za-z0-9_]+")
DECIMAL     = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
WHOLE       = re.compile(r"[0-9]+")
BLANK       = " \t\n\r\v\f\0"
UNPRINTABLE = re.compile(rb"[^\x20-\x7e\t\n\v\f\x00]")


def tcl_number(value):
    """A float as Tcl prints a double, so that messages match the Tcl reader's."""
    sign, digits, exponent = Decimal(repr(value)).as_tuple()
    text = "".join(map(str, digits)).rstrip("0") or "0"
    power = len(digits) - 1 + exponent
    lead = "-" if sign else ""
    if power < -4 or power > 16:
        mantissa = text[0] + ("." + text[1:] if len(text) > 1 else "")
        return f"{lead}{mantissa}e{'+' if power > 0 else '-'}{abs(power)}"
    if power < 0:
        return f"{lead}0.{'0' * (-power - 1)}{text}"
    whole, part = text[:power + 1].ljust(power + 1, "0"), text[power + 1:]
    return f"{lead}{whole}.{part or '0'}"


def tcl_round(value):
    """Nearest whole number, halves away from zero as in Tcl's round()."""
    whole = math.floor(value)
    return whole + 1 if value - whole >= 0.5 else whole


def positive_decimal(text):
    """Positive number in a decimal field, or None."""
    if not DECIMAL.fullmatch(text):
        return None

    # A value too large to count in table steps is refused here, since
    # float() reads 1e999 as inf and no step check can be made on it.
    value = float(text)
    if not math.isfinite(value / RESOLUTION) or value <= 0:
        return None
    return value


def positive_whole(text):
    """Whole number of at least one, or None."""
    if not WHOLE.fullmatch(text):
        return None
    value = int(text)
    return value if value >= 1 else None


def on_step(value):
    steps = value / RESOLUTION
    return value >= RESOLUTION and abs(steps - round(steps)) < 1e-6


def drawable(finger_w):
    """A finger the PCell draws with contacts, judged after rounding to the table's step."""
    steps = tcl_round(finger_w / RESOLUTION)
    clean = tcl_round(FINGER_MIN_CLEAN * 0.001 / RESOLUTION)
    grid = tcl_round(FINGER_GRID * 0.001 / RESOLUTION)
    return steps >= clean or steps % grid == 0


def read_sizes(path):
    """Rows of a size table by instance, checked as sizer/sizes.tcl checks them."""
    if not os.access(path, os.R_OK) or os.path.isdir(path):
        raise ValueError(f"sizes: cannot read size table {path}")
    with open(path, "rb") as handle:
        data = handle.read().replace(b"\r\n", b"\n").replace(b"\r", b"\n")

    # Tcl trims Unicode blanks such as U+202F and a byte-order mark, which
    # strip() here does not, so both readers refuse any byte outside
    # printable ASCII apart from the blanks a line is trimmed of.
    found = UNPRINTABLE.search(data)
    if found:
        line = data.count(b"\n", 0, found.start()) + 1
        raise ValueError(f"sizes: {path} line {line} holds byte 0x{data[found.start()]:02X}, "
                         f"which is not printable ASCII")
    text = data.decode("ascii").strip(BLANK)
    lines = text.split("\n") if text else []

    # header
    if not lines or lines[0].strip(BLANK) != ",".join(COLUMNS):
        raise ValueError(f"sizes: {path} has no header {','.join(COLUMNS)}")
    if len(lines) < 2:
        raise ValueError(f"sizes: {path} holds no instance")

    # rows
    sizes = {}
    for number, line in enumerate(lines[1:], start=2):
        line = line.strip(BLANK)
        fields = line.split(",") if line else []
        if len(fields) != len(COLUMNS):
            raise ValueError(f"sizes: {path} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        instance, model = row["instance"], row["model"]
        where = f"sizes: {path} line {number} ({instance})"
        if not WORD.fullmatch(instance):
            raise ValueError(f"sizes: {path} line {number} has a bad instance name: '{instance}'")
        if instance in sizes:
            raise ValueError(f"sizes: {path} line {number} sizes {instance} again")
        if not WORD.fullmatch(model):
            raise ValueError(f"{where} has a bad model: '{model}'")

        value = {}
        for column in DECIMALS:
            value[column] = positive_decimal(row[column])
            if value[column] is None:
                raise ValueError(f"{where} has a bad {column}: {row[column]}")
            if not on_step(value[column]):
                raise ValueError(f"{where} has {column} {row[column]} um, finer than the table's {RESOLUTION} um")
        for column in WHOLES:
            value[column] = positive_whole(row[column])
            if value[column] is None:
                raise ValueError(f"{where} has a bad {column}: {row[column]}")
            if value[column] > MOST_WHOLE:
                raise ValueError(f"{where} has {column} {row[column]}, more than {MOST_WHOLE}")

        finger_w = value["finger_w_um"]
        if abs(value["w_um"] / value["fingers"] - finger_w) > FINGER_TOLERANCE:
            raise ValueError(f"{where} finger width {tcl_number(finger_w)} is not W over fingers")
        if not drawable(finger_w):
            raise ValueError(f"{where} has finger_w_um {row['finger_w_um']} um, under {FINGER_MIN_CLEAN / 1000:g} um "
                             f"and off the {FINGER_GRID:g} nm grid")

        sizes[instance] = {
            "model":    model,
            "w":        value["w_um"],
            "l":        value["l_um"],
            "fingers":  value["fingers"],
            "finger_w": finger_w,
            "count":    value["count"],
        }
    return sizes


# ----------------------------------------------------------------------------
# Sheet: one top cell and its shapes
# ----------------------------------------------------------------------------

class Sheet:

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("library SG13_dev not found; set KLAYOUT_PATH to the kit's klayout folder")
        self.pcells = {}

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, name, x0, y0, x1, y1, cell=None):
        target = cell or self.top
        box = pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        target.shapes(self.layer(name)).insert(box)
        return box

    def region(self, name, region):
        self.top.shapes(self.layer(name)).insert(region)

    def label(self, metal, text, x, y):
        self.top.shapes(self.layer(metal, TEXT_DATATYPE)).insert(pya.Text(text, pya.Trans(x, y)))

    def pcell(self, name, parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                raise RuntimeError(f"PCell {name} could not be made from {parameters}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False, parent=None):
        trans = pya.Trans(pya.Trans.M0 if mirror else pya.Trans.R0, x, y)
        return (parent or self.top).insert(pya.CellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, name):
        """Merged region of one layer in a cell and everything below it."""
        return pya.Region(cell.begin_shapes_rec(self.layer(name))).merged()

    def extent(self):
        return self.top.bbox()

    def write(self, path):
        self.layout.write(path)

    # ------------------------------------------------------------------------
    # Cuts and stacks
    # ------------------------------------------------------------------------

    def cut(self, name, x, y, size=VIA, cell=None):
        half = size // 2
        self.box(name, x - half, y - half, x + half, y + half, cell)

    def contact(self, x, y, cell=None):
        self.cut("Cont", x, y, CONT, cell)

    def stack(self, x, y, low, high, cell=None, pad=PAD):
        """Vias from metal number low up to metal number high, with vertical pads above low."""
        for level in range(low, high):
            self.cut(CUTS[level - 1], x, y, VIA, cell)
        for level in range(low + 1, high + 1):
            self.box(METALS[level - 1], x - WIRE // 2, y - pad // 2, x + WIRE // 2, y + pad // 2, cell)

    def wire(self, metal, x0, y0, x1, y1, width=WIRE, cell=None):
        """A straight wire between two centres, with half a width beyond each end."""
        half = width // 2
        if y0 == y1:
            return self.box(metal, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half, cell)
        if x0 == x1:
            return self.box(metal, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half, cell)
        raise ValueError("wires run straight")


# ----------------------------------------------------------------------------
# Transistor module
# ----------------------------------------------------------------------------

def split_rows(fingers, count, rows):
    """(fingers a PCell, PCells a row, rows) for at most rows equal rows of the same total."""
    for tried in range(max(1, rows), 0, -1):
        if count % tried == 0:
            return fingers, count // tried, tried
        if (fingers * count) % tried == 0:
            return fingers * count // tried, 1, tried
    return fingers, count, 1


def check_finger(name, finger_w):
    if not drawable(finger_w):
        raise ValueError(f"{name}: finger width {finger_w} um is under 0.3 um and off the 10 nm grid; "
                         "the kit's PCell draws it without contacts")


class Transistor:
    """All fingers of one sized MOS, in one or more stacked rows, with gate, far and near straps brought out.

    Local frame: Activ of the lowest row from y = 0 to the finger width, its far strap below, its near and
    gate straps above; further rows repeat upwards. Even stripes of each PCell go to the far strap, odd ones
    to the near strap. Each terminal has one stub column that joins its strap in every row.
    """

    def __init__(self, sheet, name, size, nets, order, stub_metal, rails=(), far_gap=STRAP_GAP, near_gap=STRAP_GAP,
                 rows=1, far_low=False):
        self.sheet = sheet
        self.nets = dict(nets)
        self.stub_metal = stub_metal
        self.origin = (0, 0)
        self.instance = None
        if size["model"] not in MOS_PCELLS:
            raise ValueError(f"{name}: no PCell for model {size['model']}")
        check_finger(name, size["finger_w"])
        kind = MOS_PCELLS[size["model"]]
        fingers, copies, rows = split_rows(size["fingers"], size["count"], rows)
        width_each = size["finger_w"] * fingers
        device = sheet.pcell(kind, {"w": length_text(width_each), "l": length_text(size["l"]), "ng": fingers})
        self.cell = sheet.layout.create_cell(f"{sheet.top.name}_{name}")

        activ = sheet.shapes_of(device, "Activ").bbox()
        stripes = sorted(sheet.shapes_of(device, "Metal1").each(), key=lambda polygon: polygon.bbox().left)
        gates = sorted(sheet.shapes_of(device, "GatPoly").each(), key=lambda polygon: polygon.bbox().left)
        if len(stripes) != fingers + 1 or len(gates) != fingers:
            raise RuntimeError(f"{name}: the {kind} PCell gave {len(stripes)} stripes and {len(gates)} gates")
        height = activ.height()
        pitch = activ.width() + COPY_GAP
        span = copies * pitch - COPY_GAP

        # stub columns
        # A far net on a rail still gets a column when rows are stacked, to join them.
        linked = rows > 1
        self.terminals = [term for term in order if not (term == "far" and self.nets["far"] in rails)]
        columns = list(self.terminals)
        if linked and "far" not in columns:
            columns.append("far")
        spread = (len(columns) - 1) * PITCH + WIRE
        width = snap(max(span, spread))
        shift = snap((width - span) / 2) - activ.left
        start = snap((width - spread) / 2) + WIRE // 2

        far_y = -far_gap - WIRE // 2
        near_y = height + near_gap + WIRE // 2
        gate_y = near_y + WIRE + GATE_GAP
        self.strap_y = {"far": far_y, "near": near_y, "gate": gate_y}
        row_pitch = (gate_y + WIRE // 2) - (far_y - WIRE // 2) + WIDE_SPACE

        # reach of each strap
        reach = {"far": [], "near": [], "gate": []}
        contacts = []
        for copy in range(copies):
            x = shift + copy * pitch
            for index, stripe in enumerate(stripes):
                box = stripe.bbox().moved(x, 0)
                reach["far" if index % 2 == 0 else "near"] += [box.left, box.right]
            for gate in gates:
                contacts.append(snap(gate.bbox().moved(x, 0).center().x))
        bar_left = min(min(contacts) - WIRE // 2, shift + gates[0].bbox().left)
        bar_right = max(max(contacts) + WIRE // 2, shift + (copies - 1) * pitch + gates[-1].bbox().right)
        reach["gate"] += [bar_left, bar_right]
        column_x = {term: start + index * PITCH for index, term in enumerate(columns)}
        for term, x in column_x.items():
            reach[term] += [x - WIRE // 2, x + WIRE // 2]

        self.straps = []
        for row in range(rows):
            base = row * row_pitch
            for copy in range(copies):
                x = shift + copy * pitch
                sheet.place(device, x, base, parent=self.cell)
                for index, stripe in enumerate(stripes):
                    box = stripe.bbox().moved(x, base)
                    if index % 2 == 0:
                        sheet.box("Metal1", box.left, base + far_y, box.right, box.top, self.cell)
                    else:
                        sheet.box("Metal1", box.left, box.bottom, box.right, base + near_y, self.cell)
                for gate in gates:
                    box = gate.bbox().moved(x, base)
                    sheet.box("GatPoly", box.left, box.top - 10, box.right, base + gate_y + WIRE // 2, self.cell)
            for x in contacts:
                sheet.contact(x, base + gate_y, self.cell)
            sheet.box("GatPoly", bar_left, base + gate_y - WIRE // 2, bar_right, base + gate_y + WIRE // 2, self.cell)

            # Straps run only over their own stripes and stub, so that the
            # far and near straps of a long device do not face each other.
            straps = {}
            for term, y in self.strap_y.items():
                left, right = min(reach[term]), max(reach[term])
                short = MIN_STRAP - (right - left)
                if short > 0:
                    left, right = left - snap(short / 2 + GRID), right + snap(short / 2 + GRID)
                straps[term] = sheet.box("Metal1", left, base + y - WIRE // 2, right, base + y + WIRE // 2, self.cell)
            self.straps.append(straps)
            for term, x in column_x.items():
                sheet.stack(x, base + self.strap_y[term], 1, stub_metal, self.cell)

        # row links and pins
        top = (rows - 1) * row_pitch
        for term, x in column_x.items():
            if linked:
                sheet.wire(METALS[stub_metal - 1], x, self.strap_y[term], x, top + self.strap_y[term], cell=self.cell)
        self.column_x = column_x
        self.pins = {}
        for term in self.terminals:
            base = 0 if term == "far" and far_low else top
            self.pins[term] = (column_x[term], base + self.strap_y[term])
        self.far_strap = self.straps[0]["far"]

    def bbox(self):
        return self.cell.bbox()

    def place(self, x, y, mirror=False):
        """Place or move the module; mirrored modules face down."""
        self.origin = (x, y)
        self.trans = pya.Trans(pya.Trans.M0 if mirror else pya.Trans.R0, x, y)
        if self.instance is None:
            self.instance = self.sheet.place(self.cell, x, y, mirror)
        else:
            self.instance.trans = self.trans

    def point(self, x, y):
        return self.trans * pya.Point(x, y)

    def global_box(self, box):
        return box.transformed(self.trans)

    def global_bbox(self):
        return self.bbox().transformed(self.trans)

    def global_columns(self):
        """x of every stub column in the top cell."""
        return [self.point(x, 0).x for x in self.column_x.values()]

    def global_pins(self):
        """[(net, x, y, metal)] of every stub, in the top cell."""
        found = []
        for term, (x, y) in self.pins.items():
            point = self.point(x, y)
            found.append((self.nets[term], point.x, point.y, self.stub_metal))
        return found


# ----------------------------------------------------------------------------
# Channel of horizontal Metal3 tracks
# ----------------------------------------------------------------------------

class Channel:
    """One Metal3 track a net, packed into rows.

    Stubs from one side land on Metal2 and from the other on Metal4, so the two sides never meet.
    """

    def __init__(self, sheet, pins, order, reach=None):
        self.sheet = sheet
        self.pins = pins
        spans = dict(reach or {})
        for net, x, _y, _metal in pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            if high - low < MIN_TRACK:
                middle = (low + high) // 2
                spans[net] = (snap(middle - MIN_TRACK / 2), snap(middle + MIN_TRACK / 2))
        self.spans = spans
        self.rows = []
        self.row_of = {}
        for net in order + sorted(set(spans) - set(order)):
            if net not in spans:
                continue
            self.row_of[net] = self._fit(net)

    def _fit(self, net):
        """Lowest row whose tracks all keep a wire and a space from this one."""
        low, high = self.spans[net]
        gap = WIRE + METAL_SPACE
        for index, row in enumerate(self.rows):
            if all(high + gap <= self.spans[other][0] or self.spans[other][1] + gap <= low for other in row):
                row.append(net)
                return index
        self.rows.append([net])
        return len(self.rows) - 1

    def height(self):
        return len(self.rows) * PITCH

    def place(self, bottom):
        self.bottom = bottom
        self.y = {net: bottom + WIRE // 2 + row * PITCH for net, row in self.row_of.items()}

    def top(self):
        return self.bottom + self.height() - (PITCH - WIRE)

    def draw(self):
        for net, (low, high) in self.spans.items():
            self.sheet.wire("Metal3", low, self.y[net], high, self.y[net])
        for net, x, y, metal in self.pins:
            track = self.y[net]
            low, high = sorted((y, track))
            short = PAD - WIRE - (high - low)
            if short > 0:
                low, high = low - snap(short / 2 + GRID), high + snap(short / 2 + GRID)
            self.sheet.wire(METALS[metal - 1], x, low, x, high)
            self.sheet.cut(CUTS[min(metal, 3) - 1], x, track)

        # Stubs of one net closer than a pitch are joined on their track, or
        # the gap between them is a notch under the metal's space.
        columns = {}
        for net, x, _y, metal in self.pins:
            columns.setdefault((net, metal), set()).add(x)
        for (net, metal), xs in columns.items():
            xs = sorted(xs)
            for left, right in zip(xs, xs[1:]):
                if right - left < PITCH:
                    self.sheet.wire(METALS[metal - 1], left, self.y[net], right, self.y[net])

    def label(self, net):
        low, high = self.spans[net]
        self.sheet.label("Metal3", net, snap((low + high) / 2), self.y[net])


# ----------------------------------------------------------------------------
# Taps and rings
# ----------------------------------------------------------------------------

def contact_row(sheet, x0, x1, y):
    count = max(1, (x1 - x0 - CONT - 2 * CONT_IN_ACTIV) // CONT_PITCH + 1)
    used = (count - 1) * CONT_PITCH
    start = snap((x0 + x1 - used) / 2)
    for index in range(count):
        sheet.contact(start + index * CONT_PITCH, y)


def contact_column(sheet, x, y0, y1):
    count = max(1, (y1 - y0 - CONT - 2 * CONT_IN_ACTIV) // CONT_PITCH + 1)
    used = (count - 1) * CONT_PITCH
    start = snap((y0 + y1 - used) / 2)
    for index in range(count):
        sheet.contact(x, start + index * CONT_PITCH)


def well_tap(sheet, x0, x1, y):
    """An n+ strip with its Metal1, centred on y; the caller covers it with NWell."""
    half = TAP // 2
    sheet.box("Activ", x0, y - half, x1, y + half)
    sheet.box("Metal1", x0, y - half, x1, y + half)
    contact_row(sheet, x0, x1, y)
    return pya.Box(x0, y - half, x1, y + half)


def guard_ring(sheet, inner):
    """A closed p+ ring with contacts and Metal1, just outside the box inner. Returns its outer box."""
    outer = inner.enlarged(TAP, TAP)
    ring = pya.Region(outer) - pya.Region(inner)
    sheet.region("Activ", ring)
    sheet.region("Metal1", ring)
    implant = pya.Region(outer.enlarged(PSD_OVER_TAP, PSD_OVER_TAP)) - pya.Region(inner.enlarged(-PSD_OVER_TAP, -PSD_OVER_TAP))
    sheet.region("pSD", implant)
    middle = TAP // 2
    contact_row(sheet, inner.left, inner.right, inner.bottom - middle)
    contact_row(sheet, inner.left, inner.right, inner.top + middle)
    contact_column(sheet, inner.left - middle, inner.bottom, inner.top)
    contact_column(sheet, inner.right + middle, inner.bottom, inner.top)
    return outer


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------

class Capacitor:
    """count cap_cmim copies in a row, bottom plates joined on Metal5 and top plates on TopMetal1."""

    def __init__(self, sheet, name, size):
        self.sheet = sheet
        if size["model"] not in MIM_PCELLS:
            raise ValueError(f"{name}: no MIM PCell for model {size['model']}")
        device = sheet.pcell(MIM_PCELLS[size["model"]], {"w": length_text(size["w"]), "l": length_text(size["l"])})
        mim = sheet.shapes_of(device, "MIM").bbox()
        plate = sheet.shapes_of(device, "Metal5").bbox()
        self.cell = sheet.layout.create_cell(f"{sheet.top.name}_{name}")
        for copy in range(size["count"]):
            sheet.place(device, copy * plate.width() - plate.left, -plate.bottom, parent=self.cell)
        self.width = size["count"] * plate.width()
        self.height = plate.height()
        self.margin = mim.left - plate.left

        # The kit's cmim draws its TopMetal1 under the 1.64 um minimum width
        # for plates under about 2.5 um, so the top plate is grown to it.
        top = pya.Region(self.cell.begin_shapes_rec(sheet.layer("TopMetal1"))).merged().bbox()
        grow_x = max(0, snap((TOPMETAL - top.width()) / 2 + GRID))
        grow_y = max(0, snap((TOPMETAL - top.height()) / 2 + GRID))
        self.top_plate = top.enlarged(grow_x, grow_y)
        sheet.box("TopMetal1", self.top_plate.left, self.top_plate.bottom, self.top_plate.right, self.top_plate.top, self.cell)

    def place(self, x, y):
        """Lower left corner of the bottom plate at (x, y)."""
        self.sheet.place(self.cell, x, y)
        self.origin = (x, y)

    def box(self, which):
        return {"plate": pya.Box(0, 0, self.width, self.height), "top": self.top_plate}[which].moved(*self.origin)


def top_plate_pad(sheet, cap, x, y):
    """A TopMetal1 pad at (x, y) joined to the cap's top plate, dropped to a Metal5 island and a Via4.

    Returns the pad's box."""
    half = TOPMETAL // 2
    plate = cap.box("top")
    middle = snap(plate.center().x)
    sheet.box("TopMetal1", x - half, y - half, x + half, y + half)
    low, high = sorted((x, middle))
    sheet.box("TopMetal1", low, y - half, high, y + half)
    if not (plate.bottom <= y - half and y + half <= plate.top):
        sheet.box("TopMetal1", middle - half, min(y - half, plate.bottom), middle + half, max(y + half, plate.top))
    sheet.cut("TopVia1", x, y, TOPVIA)
    sheet.box("Metal5", x - ISLAND, y - ISLAND, x + ISLAND, y + ISLAND)
    sheet.cut("Via4", x, y)
    return pya.Box(x - half, y - half, x + half, y + half)

# ----------------------------------------------------------------------------
# csa.py    Layout of the charge-sensitive amplifier
# ----------------------------------------------------------------------------

import itertools
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw

# ----------------------------------------------------------------------------
# Connectivity and floorplan
# ----------------------------------------------------------------------------

# From the top: PMOS row, channel, NMOS row, input lane, MF. The input
# devices face down so that their gates meet IN in the lane. MF sits under
# the lane, and its drain rises on Metal4 to the channel just left of the
# lane's tracks, so no OUT wire crosses or runs beside IN. The far pins of
# the modules in FAR_SIDE leave on the far strap's own side. M2 and MF hold
# their OUT strap 0.5 um off the Activ to cut its fringe to IN.
#              instance  faces   gate       far     near      stub order              far gap  near gap
PMOS_ROW  = [("MIP",    "down", "BWLIM",   "VDDA", "BWLIMB", ("gate", "near"),          200,     200),
             ("MSP",    "down", "BWLIMB",  "BW",   "OUT",    ("far", "gate", "near"),  200,     200),
             ("MP",     "down", "VBP_CSA", "VDDA", "OUT",    ("gate", "near"),          200,     200)]

NMOS_ROW  = [("MIN",    "up",   "BWLIM",   "VSS",  "BWLIMB", ("far", "gate", "near"),  200,     200),
             ("MH",     "up",   "BWLIMB",  "VSS",  "BW",     ("far", "gate", "near"),  200,     200),
             ("MSN",    "up",   "BWLIM",   "BW",   "OUT",    ("far", "gate", "near"),  200,     200),
             ("M2",     "down", "IN",      "OUT",  "MID",    ("gate", "near", "far"),  500,     200),
             ("M1",     "down", "IN",      "VSS",  "MID",    ("gate", "near", "far"),  200,     200)]

MF_ROW    = [("MF",     "up",   "VF",      "OUT",  "IN",     ("far", "gate", "near"),  500,     500)]

FAR_SIDE     = {"M2", "M1", "MF"}
CHANNEL_NETS = ["VSS", "OUT", "BW", "BWLIM", "BWLIMB", "VBP_CSA"]
LANE_NETS    = ["IN", "MID", "VF"]
PORTS        = {"IN": "lane", "VF": "lane", "OUT": "channel", "VBP_CSA": "channel", "BWLIM": "channel"}

ROW_GAP      = 300
COLUMN_GAP   = 800
PAD_TO_MIM   = 1600
LANE_OFFSET  = 600
BW_CLEARANCE = 3000
STRAP        = 600
MAX_ROWS     = 4
FOLD_FROM    = 3.0

# ----------------------------------------------------------------------------
# Modules
# ----------------------------------------------------------------------------

def build_modules(sheet, sizes, table, stub_metal, rail, folds):
    """A far net on rail is tied straight to it, without a stub."""
    modules = []
    for name, faces, gate, far, near, order, far_gap, near_gap in table:
        nets = {"gate": gate, "far": far, "near": near}
        module = draw.Transistor(sheet, name, sizes[name], nets, order, stub_metal, (rail,), far_gap, near_gap,
                                 folds.get(name, 1), name in FAR_SIDE)
        module.faces = faces
        modules.append(module)
    return modules


def local_top(module):
    """Highest point of the placed module above its own origin."""
    box = module.bbox()
    return box.top if module.faces == "up" else -box.bottom


def local_bottom(module):
    box = module.bbox()
    return box.bottom if module.faces == "up" else -box.top


def place_row(modules, top, left=0):
    x = left
    for module in modules:
        module.place(x - module.bbox().left, top - local_top(module), mirror=module.faces == "down")
        x = module.global_bbox().right + draw.MODULE_GAP
    return x - draw.MODULE_GAP


def free_column(start, taken):
    """First x from start that keeps a pitch from every Metal4 column in taken."""
    x = start
    while any(abs(x - other) < draw.PITCH for other in taken):
        x = min(other for other in taken if abs(x - other) < draw.PITCH) + draw.PITCH
    return x


def pins_of(modules, nets):
    return [pin for module in modules for pin in module.global_pins() if pin[0] in nets]


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def build(sizes, folds):
    sheet = draw.Sheet("csa")
    pmos = build_modules(sheet, sizes, PMOS_ROW, 4, "VDDA", folds)
    nmos = build_modules(sheet, sizes, NMOS_ROW, 2, None, folds)
    lower = build_modules(sheet, sizes, MF_ROW, 4, None, folds)
    core = [module for module in nmos if module.faces == "down"]
    row_right = place_row(nmos, 0)
    pmos_right = place_row(pmos, 0)

    # MF's drain column sits a pitch left of the lane's first stub, so that
    # its riser passes the IN track instead of crossing it.
    lane_left = min(x for _net, x, _y, _metal in pins_of(core, LANE_NETS))
    mf = lower[0]
    mf_left = lane_left - draw.PITCH - mf.pins["far"][0] + mf.bbox().left
    mf_right = place_row(lower, 0, mf_left)
    nmos_right = max(row_right, mf_right)

    # capacitor column
    feedback = draw.Capacitor(sheet, "CF", sizes["CF"])
    limit = draw.Capacitor(sheet, "CBW", sizes["CBW"])
    in_pad_x = nmos_right + COLUMN_GAP + draw.TOPMETAL // 2
    bw_pad_x = free_column(in_pad_x + LANE_OFFSET, [x for module in pmos for x in module.global_columns()])
    feedback_x = in_pad_x + draw.TOPMETAL // 2 + PAD_TO_MIM - feedback.margin
    out_drop_x = feedback_x + feedback.width - draw.WIRE
    limit_x = bw_pad_x - draw.ISLAND - draw.METAL_SPACE - limit.width

    def column_pins(y):
        return [("IN", in_pad_x, y["IN"], 4), ("BW", bw_pad_x, y["BW"], 4), ("OUT", out_drop_x, y["OUT"], 4)]

    planned = column_pins({"IN": 0, "BW": 0, "OUT": 0})
    everything = nmos + pmos + lower
    channel = draw.Channel(sheet, pins_of(everything, CHANNEL_NETS) + planned[1:], CHANNEL_NETS,
                           reach={"VSS": (min(0, mf_left), out_drop_x)})
    lane = draw.Channel(sheet, pins_of(everything, LANE_NETS) + planned[:1], LANE_NETS)

    # rows around the channels
    channel.place(0)
    place_row(nmos, channel.bottom - draw.METAL_SPACE)
    pmos_height = max(local_top(module) - local_bottom(module) for module in pmos)
    place_row(pmos, channel.top() + draw.METAL_SPACE + ROW_GAP + pmos_height)
    lane.place(min(module.global_bbox().bottom for module in core) - draw.METAL_SPACE - lane.height())
    place_row(lower, lane.bottom - draw.METAL_SPACE, mf_left)

    # well and taps
    far_top = max(module.global_box(module.far_strap).top for module in pmos)
    tap_y = far_top + draw.WIDE_SPACE + draw.TAP // 2
    well_left = min(module.global_bbox().left for module in pmos)
    well_right = max(module.global_bbox().right for module in pmos)
    tap = draw.well_tap(sheet, well_left + draw.WELL_OVER_TAP, well_right - draw.WELL_OVER_TAP, tap_y)
    well_bottom = min(sheet.shapes_of(module.cell, "NWell").bbox().transformed(module.trans).bottom for module in pmos)
    well = sheet.box("NWell", well_left, well_bottom, well_right, tap.top + draw.WELL_OVER_TAP)
    for module in pmos:
        if module.nets["far"] == "VDDA":
            strap = module.global_box(module.far_strap)
            sheet.box("Metal1", strap.left, strap.top - 10, strap.right, tap.bottom + 10)

    # capacitors
    # CF sits on the input lane. CBW hangs left of its pad over the upper
    # rows, and its top plate keeps BW_CLEARANCE from the input's, since
    # TopMetal1 couples strongly sideways.
    in_y = lane.y["IN"]
    feedback.place(feedback_x, draw.snap(in_y - feedback.height / 2))
    in_top = max(draw.top_plate_pad(sheet, feedback, in_pad_x, in_y).top, feedback.box("top").top)
    limit_bottom = max(well.top - limit.height, in_top + BW_CLEARANCE - limit.top_plate.bottom)
    limit.place(limit_x, limit_bottom)
    bw_y = draw.snap(limit.box("top").center().y)
    draw.top_plate_pad(sheet, limit, bw_pad_x, bw_y)

    plate = feedback.box("plate")
    reach = min(max(channel.y["OUT"], plate.bottom + draw.WIRE), plate.top - draw.WIRE)
    sheet.cut("Via4", out_drop_x, reach)

    drops = column_pins({"IN": in_y, "BW": bw_y, "OUT": reach})
    channel.pins = pins_of(everything, CHANNEL_NETS) + drops[1:]
    lane.pins = pins_of(everything, LANE_NETS) + drops[:1]
    channel.draw()
    lane.draw()

    # guard ring and ground ties
    inner = sheet.extent().enlarged(draw.RING_CLEARANCE, draw.RING_CLEARANCE)
    ring = draw.guard_ring(sheet, inner)
    ring_left = inner.left - draw.TAP // 2
    ring_top = inner.top + draw.TAP // 2

    ground_y = channel.y["VSS"]
    sheet.wire("Metal3", ring_left, ground_y, channel.spans["VSS"][0], ground_y)
    sheet.stack(ring_left, ground_y, 1, 3)

    limit_plate = limit.box("plate")
    strap_x = draw.snap(limit_plate.center().x)
    sheet.box("Metal5", strap_x - STRAP // 2, limit_plate.top - 10, strap_x + STRAP // 2, ring_top + draw.WIRE // 2)
    sheet.stack(strap_x, ring_top, 1, 5)

    # port labels
    for net, where in PORTS.items():
        (lane if where == "lane" else channel).label(net)
    sheet.label("Metal1", "VDDA", tap.center().x, tap.center().y)
    sheet.label("Metal1", "VSS", ring_left, ring.center().y)
    return sheet


# ----------------------------------------------------------------------------
# Fold search
# ----------------------------------------------------------------------------

def fold_options(sizes):
    """Row counts to try for each module with a long total gate length."""
    options = {}
    for name, *_ in PMOS_ROW + NMOS_ROW + MF_ROW:
        size = sizes[name]
        if size["count"] * size["fingers"] * size["l"] < FOLD_FROM:
            continue
        counts = [rows for rows in range(1, MAX_ROWS + 1)
                  if draw.split_rows(size["fingers"], size["count"], rows)[2] == rows]
        if len(counts) > 1:
            options[name] = counts
    return options


def best_layout(sizes):
    """The fold that gives the shortest longest side, then the least area."""
    options = fold_options(sizes)
    names = sorted(options)
    best = None
    for picked in itertools.product(*(options[name] for name in names)):
        folds = dict(zip(names, picked))
        sheet = build(sizes, folds)
        box = sheet.extent()
        score = (max(box.width(), box.height()), box.width() * box.height())
        if best is None or score < best[0]:
            best = (score, sheet, folds)
    return best[1], best[2]


size_table = draw.read_sizes(sizes)
missing = [name for name, *_ in PMOS_ROW + NMOS_ROW + MF_ROW if name not in size_table]
missing += [name for name in ("CF", "CBW") if name not in size_table]
if missing:
    raise ValueError(f"{sizes} has no row for {', '.join(missing)}")

sheet, folds = best_layout(size_table)
os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
sheet.write(output)
box = sheet.extent()
stacked = ", ".join(f"{name} in {rows} rows" for name, rows in folds.items() if rows > 1)
print(f"csa: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um{', ' + stacked if stacked else ''} -> {output}")

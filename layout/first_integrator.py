# First integrator layout

import os
import pya

# device sizes
UNIT_CS = 40.82       # Cs1 and Ci1 unit
UNIT_LS = 36.51       # level-shift and refresh unit
UNIT_CM = 12.91       # CMFB sensing and refresh
UNIT_CF = 18.26       # CMFB control node
DUMMY = 5.0           # ring of dummy units around the Cs1/Ci1 array
SWITCH_L = 0.13
SWITCH_NMOS_W = 1.0   # a unit; the PMOS is twice as wide, each dummy half as wide

# amplifier: name, type, drain, gate, source, w, l, fingers
# Input devices are drawn finger by finger so that the halves interleave.
OTA = [
    ("MNDP", "n", "ndp", "ngate_p", "vss", 16, 3, 4),
    ("MNMP", "n", "nmp", "ngate_p", "vss", 16, 3, 4),
    ("MNDN", "n", "ndn", "ngate_n", "vss", 16, 3, 4),
    ("MNMN", "n", "nmn", "ngate_n", "vss", 16, 3, 4),
    ("MCNDP", "n", "ota_p", "cascode_n", "ndp", 12, 1, 4),
    ("MCNMP", "n", "pdiode_p", "cascode_n", "nmp", 12, 1, 4),
    ("MCNDN", "n", "ota_n", "cascode_n", "ndn", 12, 1, 4),
    ("MCNMN", "n", "pdiode_n", "cascode_n", "nmn", 12, 1, 4),
    ("MPDP", "p", "pdp", "pgate_p", "vdd", 34, 2, 4),
    ("MPMP", "p", "pmp", "pgate_p", "vdd", 34, 2, 4),
    ("MPDN", "p", "pdn", "pgate_n", "vdd", 34, 2, 4),
    ("MPMN", "p", "pmn", "pgate_n", "vdd", 34, 2, 4),
    ("MCPDP", "p", "ota_p", "cascode_p", "pdp", 20, 0.5, 4),
    ("MCPMP", "p", "ndiode_p", "cascode_p", "pmp", 20, 0.5, 4),
    ("MCPDN", "p", "ota_n", "cascode_p", "pdn", 20, 0.5, 4),
    ("MCPMN", "p", "ndiode_n", "cascode_p", "pmn", 20, 0.5, 4),
    ("MPDIP", "p", "pdiode_p", "pdiode_p", "vdd", 16, 1, 2),
    ("MPOP", "p", "pop", "pdiode_p", "vdd", 16, 1, 2),
    ("MCPOP", "p", "ota_n", "cascode_p", "pop", 20, 0.5, 4),
    ("MPDIN", "p", "pdiode_n", "pdiode_n", "vdd", 16, 1, 2),
    ("MPON", "p", "pon", "pdiode_n", "vdd", 16, 1, 2),
    ("MCPON", "p", "ota_p", "cascode_p", "pon", 20, 0.5, 4),
    ("MNDIP1", "n", "ndiode_p", "ndiode_p", "vss", 2, 4.5, 1),
    ("MNDIP2", "n", "ndiode_p", "ndiode_p", "vss", 2, 4.5, 1),
    ("MNDIP3", "n", "ndiode_p", "ndiode_p", "vss", 2, 4.5, 1),
    ("MNDIP4", "n", "ndiode_p", "ndiode_p", "vss", 2, 4.5, 1),
    ("MNOP1", "n", "nop", "ndiode_p", "vss", 2, 4.5, 1),
    ("MNOP2", "n", "nop", "ndiode_p", "vss", 2, 4.5, 1),
    ("MCNOP", "n", "ota_n", "cascode_n", "nop", 6, 1, 2),
    ("MNDIN1", "n", "ndiode_n", "ndiode_n", "vss", 2, 4.5, 1),
    ("MNDIN2", "n", "ndiode_n", "ndiode_n", "vss", 2, 4.5, 1),
    ("MNDIN3", "n", "ndiode_n", "ndiode_n", "vss", 2, 4.5, 1),
    ("MNDIN4", "n", "ndiode_n", "ndiode_n", "vss", 2, 4.5, 1),
    ("MNON1", "n", "non", "ndiode_n", "vss", 2, 4.5, 1),
    ("MNON2", "n", "non", "ndiode_n", "vss", 2, 4.5, 1),
    ("MCNON", "n", "ota_p", "cascode_n", "non", 6, 1, 2),
    ("MSP1", "n", "nsp", "control", "vss", 2, 1.5, 1),
    ("MSP2", "n", "nsp", "control", "vss", 2, 1.5, 1),
    ("MCSP", "n", "ota_p", "cascode_n", "nsp", 6, 1, 2),
    ("MSN1", "n", "nsn", "control", "vss", 2, 1.5, 1),
    ("MSN2", "n", "nsn", "control", "vss", 2, 1.5, 1),
    ("MCSN", "n", "ota_n", "cascode_n", "nsn", 6, 1, 2),
]
INPUT_PAIRS = {"n": ["MNDP", "MNDN", "MNMP", "MNMN"], "p": ["MPDP", "MPDN", "MPMP", "MPMN"]}

# switches: name, a, b, on, onb, units, full transmission gate (else NMOS alone)
SWITCHES = [
    ("STP", "top_p", "vcmi", "p1", "p1b", 1, False),
    ("SSP", "top_p", "sum_p", "p2", "p2b", 4, False),
    ("SIP", "bottom_p", "inp", "p1d", "p1db", 4, True),
    ("SRPP", "bottom_p", "vrefp", "rp", "rpb", 4, True),
    ("SRNP", "bottom_p", "vrefn", "rn", "rnb", 4, True),
    ("RSP", "sum_p", "vcmi", "rst", "rstb", 1, False),
    ("ROP", "out_p", "vcm", "rst", "rstb", 1, True),
    ("STN", "top_n", "vcmi", "p1", "p1b", 1, False),
    ("SSN", "top_n", "sum_n", "p2", "p2b", 4, False),
    ("SIN", "bottom_n", "inn", "p1d", "p1db", 4, True),
    ("SRPN", "bottom_n", "vrefn", "rp", "rpb", 4, True),
    ("SRNN", "bottom_n", "vrefp", "rn", "rnb", 4, True),
    ("RSN", "sum_n", "vcmi", "rst", "rstb", 1, False),
    ("RON", "out_n", "vcm", "rst", "rstb", 1, True),
    ("LSVP", "shared_p", "vcmi", "p2", "p2b", 1, False),
    ("LSSP", "shared_p", "sum_p", "p1", "p1b", 1, False),
    ("LSRNP", "refresh_np", "bias_n", "p2", "p2b", 1, False),
    ("LSGNP", "refresh_np", "ngate_p", "p1", "p1b", 1, False),
    ("LSPNP", "ngate_p", "bias_n", "rst", "rstb", 1, False),
    ("LSRPP", "refresh_pp", "bias_p", "p2", "p2b", 1, True),
    ("LSGPP", "refresh_pp", "pgate_p", "p1", "p1b", 1, True),
    ("LSPPP", "pgate_p", "bias_p", "rst", "rstb", 1, True),
    ("LSVN", "shared_n", "vcmi", "p2", "p2b", 1, False),
    ("LSSN", "shared_n", "sum_n", "p1", "p1b", 1, False),
    ("LSRNN", "refresh_nn", "bias_n", "p2", "p2b", 1, False),
    ("LSGNN", "refresh_nn", "ngate_n", "p1", "p1b", 1, False),
    ("LSPNN", "ngate_n", "bias_n", "rst", "rstb", 1, False),
    ("LSRPN", "refresh_pn", "bias_p", "p2", "p2b", 1, True),
    ("LSGPN", "refresh_pn", "pgate_n", "p1", "p1b", 1, True),
    ("LSPPN", "pgate_n", "bias_p", "rst", "rstb", 1, True),
    ("CMSB", "cm_top", "bias_cm", "p2", "p2b", 1, False),
    ("CMSC", "cm_top", "control", "p1", "p1b", 1, False),
    ("CMSVP", "cm_bottom_p", "vcm", "p2", "p2b", 1, True),
    ("CMSOP", "cm_bottom_p", "out_p", "p1", "p1b", 1, True),
    ("CMSVN", "cm_bottom_n", "vcm", "p2", "p2b", 1, True),
    ("CMSON", "cm_bottom_n", "out_n", "p1", "p1b", 1, True),
    ("CMSR", "control", "bias_cm", "rst", "rstb", 1, False),
]

# capacitor arrays: (column, row) -> (top plate, bottom plate); the top plate is TopMetal1
CS = ("top_p", "bottom_p"), ("top_n", "bottom_n")
CI = ("sum_p", "out_p"), ("sum_n", "out_n")
# Cs1 and Ci1 of both sides, point-symmetric about the centre of the array
CSCI_ARRAY = [
    [CI[1], CI[0], CI[1], CI[0]],
    [CI[0], CS[0], CS[1], CI[1]],
    [CI[1], CI[0], CI[1], CI[0]],
]
LS_ARRAY = [
    [("sum_p", "ngate_p"), ("shared_p", "refresh_np"), ("sum_n", "pgate_n")],
    [("sum_p", "ngate_p"), ("shared_p", "refresh_pp"), ("sum_n", "pgate_n")],
    [("sum_p", "pgate_p"), ("shared_n", "refresh_pn"), ("sum_n", "ngate_n")],
    [("sum_p", "pgate_p"), ("shared_n", "refresh_nn"), ("sum_n", "ngate_n")],
]
CM_COLUMN = [
    (UNIT_CF, ("control", "vss")),
    (UNIT_CM, ("control", "out_p")),
    (UNIT_CM, ("control", "out_n")),
    (UNIT_CM, ("cm_top", "cm_bottom_p")),
    (UNIT_CM, ("cm_top", "cm_bottom_n")),
]

PORTS = ["inp", "inn", "vrefp", "vrefn", "ota_p", "ota_n", "out_p", "out_n",
         "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "rp", "rpb", "rn", "rnb",
         "rst", "rstb", "bias_n", "bias_p", "bias_cm", "cascode_n", "cascode_p",
         "vcm", "vcmi", "vdd", "vss"]
PROBED = ["sum_p", "sum_n", "bottom_p", "bottom_n"]

# nets that carry no signal, and the few signal nets whose names end otherwise
QUIET = ["vss", "vdd", "vcm", "vcmi", "bias_n", "bias_p", "bias_cm", "cascode_n", "cascode_p",
         "vrefp", "vrefn", "control", "cm_top"]
SPACED = ("sum_", "out_", "ota_", "ngate_", "pgate_", "top_", "bottom_")
# outer tracks first: the outputs lie far from the floating gates, which sit beside the quiet nets
SIDE_ORDER = ("out_", "ota_", "bottom_", "top_", "inp", "inn", "cm_bottom_", "refresh_", "shared_",
              "sum_", "pgate_", "ngate_")
SIDE_P = ["inp", "refresh_np", "refresh_pp", "ndp", "nmp", "pdp", "pmp", "pop", "nop", "nsp"]
SIDE_N = ["inn", "refresh_nn", "refresh_pn", "ndn", "nmn", "pdn", "pmn", "pon", "non", "nsn"]

# geometry, in um
TRACK_PITCH = 0.42
STRAP_CLEAR = 0.45     # least distance between strap centres
DEVICE_GAP = 0.6
LINE_PITCH = 0.7       # plate lines in an array gap
PLATE_GAP = 1.0        # between Metal5 plates along a column


ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("first_integrator")


def layer(number, datatype=0):
    return ly.layer(number, datatype)


ACTIV, GATPOLY, CONT = layer(1), layer(5), layer(6)
NWELL, PSD = layer(31), layer(14)
METAL = {1: layer(8), 2: layer(10), 3: layer(30), 4: layer(50), 5: layer(67), 6: layer(126)}
VIA = {1: layer(19), 2: layer(29), 3: layer(49), 4: layer(66), 5: layer(125)}
LABEL = layer(10, 25)


def um(value):
    return int(round(value * 1000))


def box(lay, x1, y1, x2, y2):
    top.shapes(lay).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(lay, x, y, side):
    box(lay, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via(level, x, y):
    square(VIA[level], x, y, 0.19)


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
        if cell is None:
            raise RuntimeError("PCell %s did not load" % name)
        pcells[key] = cell
    return pcells[key]


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))


def shapes_of(cell, lay):
    return sorted((p.bbox() for p in pya.Region(cell.begin_shapes_rec(lay)).merged().each()),
                  key=lambda b: b.left)


# routing record: net -> list of attachments (x, side), side "upper" or "lower"
attachments = {}


def attach(net, x, y, side):
    attachments.setdefault((net, side), []).append((x, y))


# devices of the rows

def mos_list():
    devices = []
    fingers = {}
    for name, kind, drain, gate, source, w, l, ng in OTA:
        split = name in INPUT_PAIRS[kind]
        if split:
            fingers[name] = [dict(name="%s_%d" % (name, i), kind=kind, d=drain, g=gate, s=source,
                                  w=w / ng, l=l, ng=1, row="ota") for i in range(ng)]
        else:
            devices.append(dict(name=name, kind=kind, d=drain, g=gate, s=source, w=w, l=l, ng=ng,
                                row="ota"))
    # interleave the input fingers of both halves, mirrored to share one centroid
    inputs = []
    for kind in ("p", "n"):
        order = INPUT_PAIRS[kind]
        count = len(fingers[order[0]])
        sequence = []
        for i in range(count):
            step = order if i % 2 == 0 else list(reversed(order))
            sequence += [fingers[name][i] for name in step]
        inputs += sequence
    for name, a, b, on, onb, units, full in SWITCHES:
        wn = units * SWITCH_NMOS_W
        devices.append(dict(name=name + "_N", kind="n", d=a, g=on, s=b, w=wn, l=SWITCH_L, ng=1, row="switch"))
        devices.append(dict(name=name + "_DNA", kind="n", d=a, g=onb, s=a, w=wn / 2, l=SWITCH_L, ng=1, row="switch"))
        devices.append(dict(name=name + "_DNB", kind="n", d=b, g=onb, s=b, w=wn / 2, l=SWITCH_L, ng=1, row="switch"))
        if full:
            devices.append(dict(name=name + "_P", kind="p", d=a, g=onb, s=b, w=2 * wn, l=SWITCH_L, ng=1, row="switch"))
            devices.append(dict(name=name + "_DPA", kind="p", d=a, g=on, s=a, w=wn, l=SWITCH_L, ng=1, row="switch"))
            devices.append(dict(name=name + "_DPB", kind="p", d=b, g=on, s=b, w=wn, l=SWITCH_L, ng=1, row="switch"))
    return devices, inputs


def fmt(value):
    return ("%.4f" % value).rstrip("0").rstrip(".") + "u"


def draw_mos(device, x, y, down, keepout):
    """Place one MOS with its Activ's lower left at (x, y); returns its right edge."""
    cell = pcell("nmos" if device["kind"] == "n" else "pmos",
                 w=fmt(device["w"]), l=fmt(device["l"]), ng=device["ng"])
    activ = shapes_of(cell, ACTIV)[0]
    strips = [b for b in shapes_of(cell, METAL[1])]
    gates = shapes_of(cell, GATPOLY)
    ox = x - activ.left / 1000
    oy = y - activ.bottom / 1000
    width = activ.width() / 1000
    height = activ.height() / 1000
    strip_x = [ox + (b.left + b.right) / 2000 for b in strips]
    gate_x = ox - 0.265 + activ.left / 1000

    # move right past the plate lines that cross this row
    offsets = [gate_x - x] + [sx - x for sx in strip_x[:2]]
    shift = 0.0
    while True:
        clash = [k for k in keepout for o in offsets if abs(x + shift + o - k) < STRAP_CLEAR + 0.35]
        if not clash:
            break
        shift = max(clash) + STRAP_CLEAR + 0.35 - min(offsets) - x + 0.01
    x += shift
    ox += shift
    strip_x = [sx + shift for sx in strip_x]
    gate_x += shift
    place(cell, ox, oy)
    side = "upper" if down else "lower"

    # gate contact and the poly bar across the fingers
    bar_y = y + height + 0.32 if down else y - 0.32
    edge_y = y + height + 0.12 if down else y - 0.12
    last_gate = ox + gates[-1].right / 1000
    box(GATPOLY, gate_x - 0.15, bar_y - 0.15, gate_x + 0.15, bar_y + 0.15)
    box(GATPOLY, gate_x - 0.15, edge_y, last_gate, bar_y)
    square(CONT, gate_x, bar_y, 0.16)
    square(METAL[1], gate_x, bar_y, 0.31)
    via(1, gate_x, bar_y)
    box(METAL[2], gate_x - 0.4, bar_y - 0.145, gate_x + 0.145, bar_y + 0.145)
    via(2, gate_x, bar_y)
    attach(device["g"], gate_x, bar_y, side)

    # source and drain strips
    groups = [("s", strip_x[0::2]), ("d", strip_x[1::2])]
    for index, (terminal, xs) in enumerate(groups):
        if device["ng"] == 1:
            py = y + min(0.3, height / 2) if down else y + height - min(0.3, height / 2)
        else:
            py = y + 0.3 + 0.52 * index if down else y + height - 0.3 - 0.52 * index
        for sx in xs:
            square(METAL[1], sx, py, 0.29)
            via(1, sx, py)
        if device["ng"] == 1:
            # the pad grows away from the gate contact
            low, high = (py - 0.41, py + 0.145) if down else (py - 0.145, py + 0.41)
            box(METAL[2], xs[0] - 0.145, low, xs[0] + 0.145, high)
        else:
            box(METAL[2], xs[0] - 0.145, py - 0.145, max(xs[-1] + 0.145, xs[0] + 0.36), py + 0.145)
        via(2, xs[0], py)
        attach(device[terminal], xs[0], py, side)
    return ox + activ.right / 1000


def draw_row(sections, y, down, keepout, x0):
    """Sections of one kind each, left to right; returns the row's right edge."""
    x = x0
    tallest = max(d["w"] / d["ng"] for section in sections for d in section[1])
    for kind, devices in sections:
        start = x
        tap_x = x + 0.3
        x += 1.3
        while any(abs(tap_x - k) < STRAP_CLEAR + 0.35 for k in keepout):
            tap_x += 0.5
            x += 0.5
        for device in devices:
            x = draw_mos(device, x, y, down, keepout) + DEVICE_GAP
        end = x
        tap_y = y + tallest + 1.0 if down else y - 2.0
        tap = pcell("ptap1" if kind == "n" else "ntap1", w=fmt(end - start), l="1u")
        place(tap, start, tap_y)
        net = "vss" if kind == "n" else "vdd"
        square(METAL[1], tap_x, tap_y + 0.5, 0.29)
        via(1, tap_x, tap_y + 0.5)
        box(METAL[2], tap_x - 0.145, tap_y + 0.225, tap_x + 0.145, tap_y + 0.775)
        via(2, tap_x, tap_y + 0.5)
        attach(net, tap_x, tap_y + 0.5, "upper" if down else "lower")
        if kind == "p":
            low = y - 0.6 if down else tap_y - 0.6
            high = tap_y + 1.6 if down else y + tallest + 0.6
            box(NWELL, start - 0.7, low, end + 0.1, high)
            # one implant over the section, which the small gaps between devices would notch
            box(PSD, start + 0.8, y - 0.5, end - 0.3, y + tallest + 0.5)
        x += 2.0
    return x


# capacitor arrays

cap_lines = {}   # x of a plate line -> net


def gap_lines(nets_bottom, nets_top):
    """Offsets of the lines in a gap from its left edge, and the gap's width."""
    offsets = {}
    position = 0.5
    for net in nets_bottom:
        offsets[("bottom", net)] = position
        position += LINE_PITCH
    position = max(position, 1.6)
    for net in nets_top:
        offsets[("top", net)] = position
        position += LINE_PITCH
    return offsets, position - LINE_PITCH + 0.6


def draw_cap(size_x, size_y, x, y):
    """cmim whose Metal5 plate has its lower left at (x, y); returns the placed cell."""
    cell = pcell("cmim", w=fmt(size_x), l=fmt(size_y))
    metal5 = shapes_of(cell, METAL[5])[0]
    place(cell, x - metal5.left / 1000, y - metal5.bottom / 1000)
    return cell


def top_plate(cell, x, y):
    plate = shapes_of(cell, METAL[6])[0]
    metal5 = shapes_of(cell, METAL[5])[0]
    dx = x - metal5.left / 1000
    dy = y - metal5.bottom / 1000
    return (plate.left / 1000 + dx, plate.bottom / 1000 + dy, plate.right / 1000 + dx, plate.top / 1000 + dy)


def draw_column(units, x_gap, y0, row_pitch):
    """One column of units with its gap of lines on the left; units are (size, (top, bottom))."""
    bottoms = []
    tops = []
    for size, (net_top, net_bottom) in units:
        if net_bottom not in bottoms:
            bottoms.append(net_bottom)
        if net_top not in tops:
            tops.append(net_top)
    offsets, gap = gap_lines(bottoms, tops)
    plate_x = x_gap + gap
    y = y0
    extent = {}
    for size, (net_top, net_bottom) in units:
        cell = draw_cap(size, size, plate_x, y)
        plate = size + 1.2
        # bottom plate tab, low on the plate
        line_x = x_gap + offsets[("bottom", net_bottom)]
        tab_y = y + 2.0
        box(METAL[5], line_x - 0.2, tab_y - 0.25, plate_x + 0.1, tab_y + 0.25)
        via(4, line_x, tab_y)
        extent.setdefault(line_x, [net_bottom, tab_y])
        extent[line_x][1] = max(extent[line_x][1], tab_y)
        # top plate tab, high on the plate
        line_x = x_gap + offsets[("top", net_top)]
        tab_y = y + plate - 2.0
        tx1, ty1, tx2, ty2 = top_plate(cell, plate_x, y)
        box(METAL[6], line_x - 0.75, tab_y - 0.82, tx1 + 0.1, tab_y + 0.82)
        square(METAL[5], line_x, tab_y, 0.7)
        square(VIA[5], line_x, tab_y, 0.42)
        via(4, line_x, tab_y)
        extent.setdefault(line_x, [net_top, tab_y])
        extent[line_x][1] = max(extent[line_x][1], tab_y)
        y += row_pitch if row_pitch else plate + PLATE_GAP
    for line_x, (net, high) in extent.items():
        cap_lines[line_x] = (net, high + 0.15)
    return plate_x


def draw_dummy(size_x, size_y, x, y, tab):
    """Dummy unit with both plates tied together through a tab on the side given."""
    cell = draw_cap(size_x, size_y, x, y)
    tx1, ty1, tx2, ty2 = top_plate(cell, x, y)
    px2, py2 = x + size_x + 1.2, y + size_y + 1.2
    cx, cy = (x + px2) / 2, (y + py2) / 2
    if tab == "left":
        vx, vy = x - 1.2, cy
        box(METAL[5], vx - 0.5, vy - 1.0, x + 0.1, vy + 1.0)
        box(METAL[6], vx - 0.65, vy - 0.82, tx1 + 0.1, vy + 0.82)
    elif tab == "right":
        vx, vy = px2 + 1.2, cy
        box(METAL[5], px2 - 0.1, vy - 1.0, vx + 0.5, vy + 1.0)
        box(METAL[6], tx2 - 0.1, vy - 0.82, vx + 0.65, vy + 0.82)
    elif tab == "down":
        vx, vy = cx, y - 1.2
        box(METAL[5], vx - 1.0, vy - 0.5, vx + 1.0, y + 0.1)
        box(METAL[6], vx - 0.82, vy - 0.65, vx + 0.82, ty1 + 0.1)
    else:
        vx, vy = cx, py2 + 1.2
        box(METAL[5], vx - 1.0, py2 - 0.1, vx + 1.0, vy + 0.5)
        box(METAL[6], vx - 0.82, ty2 - 0.1, vx + 0.82, vy + 0.65)
    square(VIA[5], vx, vy, 0.42)


def draw_cs_ci(x0, y0):
    """Cs1/Ci1 array with its ring of dummies; returns its right edge."""
    rows = len(CSCI_ARRAY)
    cols = len(CSCI_ARRAY[0])
    plate = UNIT_CS + 1.2
    pitch_y = plate + PLATE_GAP
    dummy = DUMMY + 1.2
    y_units = y0 + dummy + PLATE_GAP
    # left dummies, tied out to the left
    x = x0 + 1.6
    for r in range(rows):
        draw_dummy(DUMMY, UNIT_CS, x, y_units + r * pitch_y, "left")
    left_dummy = x
    x += dummy
    column_x = []
    for c in range(cols):
        units = [(UNIT_CS, CSCI_ARRAY[r][c]) for r in range(rows)]
        plate_x = draw_column(units, x, y_units, pitch_y)
        column_x.append(plate_x)
        x = plate_x + plate
    right_dummy = x + PLATE_GAP
    for r in range(rows):
        draw_dummy(DUMMY, UNIT_CS, right_dummy, y_units + r * pitch_y, "right")
    # bottom and top rows of dummies, the corners included
    top_y = y_units + rows * pitch_y
    for xd, size in [(left_dummy, DUMMY)] + [(cx, UNIT_CS) for cx in column_x] + [(right_dummy, DUMMY)]:
        draw_dummy(size, DUMMY, xd, y0, "down")
        draw_dummy(size, DUMMY, xd, top_y, "up")
    # tie the ring together on Metal5: along the bottom and top, and up both sides
    box(METAL[5], left_dummy, y0 + 1.6, right_dummy + dummy, y0 + 2.6)
    box(METAL[5], left_dummy, top_y + 1.6, right_dummy + dummy, top_y + 2.6)
    for xd in (left_dummy, right_dummy):
        box(METAL[5], xd + 2.6, y0 + 1.0, xd + 3.6, top_y + 2.0)
    # one drop of the ring to vss
    via(4, left_dummy + 1.0, y0 + 2.1)
    cap_lines[left_dummy + 1.0] = ("vss", y0 + 2.25)
    return right_dummy + dummy


def draw_level_shift(x0, y0):
    plate = UNIT_LS + 1.2
    x = x0
    for c in range(len(LS_ARRAY[0])):
        units = [(UNIT_LS, LS_ARRAY[r][c]) for r in range(len(LS_ARRAY))]
        x = draw_column(units, x, y0, plate + PLATE_GAP) + plate
    return x


def draw_cmfb(x0, y0):
    right = draw_column(CM_COLUMN, x0, y0, 0)
    return right + UNIT_CF + 1.2


def track_order(nets):
    """Tracks of one half: the p side, the quiet nets and clocks, then the n side mirrored.

    The p and n nets of a pair lie apart, because a capacitance between them counts twice
    for the differential signal. The nets of the integrating loop have an empty track beside them.
    """
    quiet = [net for net in QUIET if net in nets]
    clocks = [net for net in nets if net not in QUIET and not net.endswith(("_p", "_n"))
              and net not in SIDE_P and net not in SIDE_N]
    side_p = sorted((net for net in nets if (net.endswith("_p") or net in SIDE_P) and net not in quiet),
                    key=lambda net: (rank(net), net))
    side_n = [mirror(net) for net in side_p if mirror(net) in nets]
    side_n += sorted(net for net in nets if (net.endswith("_n") or net in SIDE_N) and net not in quiet
                     and net not in side_n)
    order = []
    for net in side_p:
        order += [net, None] if net.startswith(SPACED) else [net]
    order += quiet[:len(quiet) // 2] + clocks + quiet[len(quiet) // 2:]
    for net in reversed(side_n):
        order += [None, net] if net.startswith(SPACED) else [net]
    print("tracks:", " ".join(net or "-" for net in order))
    return order


def rank(net):
    return next((i for i, prefix in enumerate(SIDE_ORDER) if net.startswith(prefix)), len(SIDE_ORDER) // 2)


def mirror(net):
    if net in SIDE_P:
        return SIDE_N[SIDE_P.index(net)]
    return net[:-2] + "_n"


# floor plan, from the bottom up: amplifier row, channel, switch row, capacitors

devices, inputs = mos_list()
ota_p = [d for d in devices if d["row"] == "ota" and d["kind"] == "p"]
ota_n = [d for d in devices if d["row"] == "ota" and d["kind"] == "n"]
switch_p = [d for d in devices if d["row"] == "switch" and d["kind"] == "p"]
switch_n = [d for d in devices if d["row"] == "switch" and d["kind"] == "n"]
input_p = [d for d in inputs if d["kind"] == "p"]
input_n = [d for d in inputs if d["kind"] == "n"]

# the amplifier row first, to size the channel below the switch row
ota_y = 2.5
ota_height = max(d["w"] / d["ng"] for d in ota_p + ota_n + inputs)
ota_right = draw_row([("p", ota_p[:len(ota_p) // 2] + input_p + ota_p[len(ota_p) // 2:]),
                      ("n", ota_n[:12] + input_n + ota_n[12:])],
                     ota_y, False, [], 1.0)
lower_nets = sorted({net for (net, side) in attachments if side == "lower"})

# nets of the upper half: the switch row's and the capacitors'
switch_nets = set()
for d in switch_p + switch_n:
    switch_nets |= {d["d"], d["g"], d["s"]}
cap_nets = set()
for row in CSCI_ARRAY + LS_ARRAY:
    for pair in row:
        cap_nets |= set(pair)
for size, pair in CM_COLUMN:
    cap_nets |= set(pair)
upper_nets = sorted(switch_nets | cap_nets | {"vss", "vdd"})

channel_bottom = ota_y + ota_height + 1.2
lower_order = track_order(lower_nets)
lower_y = {net: channel_bottom + 0.3 + TRACK_PITCH * i for i, net in enumerate(lower_order) if net}
upper_start = channel_bottom + 0.3 + TRACK_PITCH * (len(lower_order) + 1)
upper_order = track_order(upper_nets)
upper_y = {net: upper_start + TRACK_PITCH * i for i, net in enumerate(upper_order) if net}
channel_top = upper_start + TRACK_PITCH * len(upper_order) + 0.3

# switch row and capacitors; plate lines are laid out first so the row can keep clear of them
switch_y = channel_top + 1.0
switch_height = max(d["w"] for d in switch_p + switch_n)
caps_y = switch_y + switch_height + 3.0
csci_right = draw_cs_ci(1.0, caps_y)
ls_right = draw_level_shift(csci_right + 3.0, caps_y)
draw_cmfb(ls_right + 1.0, caps_y)
keepout = sorted(cap_lines)
switch_right = draw_row([("p", switch_p), ("n", switch_n)], switch_y, True, keepout, 1.0)

# straps from the rows to their tracks
for (net, side), points in list(attachments.items()):
    track = upper_y if side == "upper" else lower_y
    for x, y in points:
        ty = track[net]
        low, high = min(y, ty) - 0.145, max(y, ty) + 0.145
        if high - low < 0.75:
            high = low + 0.75 if ty < y else high
            low = high - 0.75 if ty >= y else low
        box(METAL[3], x - 0.1, low, x + 0.1, high)
        via(2, x, ty)

# plate lines drop on Metal4 to their tracks
for line_x, (net, high) in cap_lines.items():
    y = upper_y[net]
    box(METAL[4], line_x - 0.1, y - 0.145, line_x + 0.1, high)
    via(3, line_x, y)
    box(METAL[3], line_x - 0.1, y - 0.4, line_x + 0.1, y + 0.4)
    via(2, line_x, y)
    attach(net, line_x, y, "upper")

# trunks join the two halves of a net at the right end of the channel
trunk_x = max(ota_right, switch_right) + 0.5
trunks = {}
for net in lower_nets:
    if net in upper_y:
        while any(abs(trunk_x - k) < STRAP_CLEAR + 0.35 for k in keepout):
            trunk_x += 0.1
        trunks[net] = trunk_x
        box(METAL[3], trunk_x - 0.1, lower_y[net] - 0.145, trunk_x + 0.1, upper_y[net] + 0.145)
        via(2, trunk_x, lower_y[net])
        via(2, trunk_x, upper_y[net])
        trunk_x += STRAP_CLEAR

# tracks, each from its first to its last attachment
for side, track in (("upper", upper_y), ("lower", lower_y)):
    for net, y in track.items():
        xs = [x for x, _ in attachments.get((net, side), [])]
        if net in trunks:
            xs.append(trunks[net])
        if not xs:
            continue
        box(METAL[2], min(xs) - 0.15, y - 0.1, max(xs) + 0.15, y + 0.1)

# labels of the ports and of the probed nets, on their tracks
for net in PORTS + PROBED:
    if (net, "upper") not in attachments and (net, "lower") not in attachments:
        continue
    side, track = ("upper", upper_y) if (net, "upper") in attachments else ("lower", lower_y)
    xs = [x for x, _ in attachments[(net, side)]]
    top.shapes(LABEL).insert(pya.Text(net, pya.Trans(um(min(xs)), um(track[net]))))

# pins that nothing inside uses still get a stub to carry their label
for index, net in enumerate(sorted(set(PORTS) - {n for n, _ in attachments})):
    x = 1.0 + 2.0 * index
    box(METAL[2], x, 0.3, x + 1.0, 0.5)
    top.shapes(LABEL).insert(pya.Text(net, pya.Trans(um(x + 0.5), um(0.4))))

output = os.environ.get("LAYOUT_OUT", "build/gds/first_integrator.gds")
os.makedirs(os.path.dirname(output), exist_ok=True)
ly.write(output)
bbox = top.bbox()
print("first_integrator: %d devices, %.1f x %.1f um, %.0f um2, written to %s"
      % (len(devices) + len(inputs), bbox.width() / 1000, bbox.height() / 1000,
         bbox.width() * bbox.height() / 1e6, output))

# ota layout: fc_stage, ab_output and miller_net drawn with the SG13_dev PCells
# run: klayout -zz -r layout/ota.py (KLAYOUT_PATH at the kit's klayout folder), writes build/gds/ota.gds
import os
import pya

OUT = os.environ.get('OTA_GDS', 'build/gds/ota.gds')

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('ota')

LAYER = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'm1': (8, 0), 'm2': (10, 0),
    'psd': (14, 0), 'via1': (19, 0), 'via2': (29, 0), 'm3': (30, 0), 'm3pin': (30, 2),
    'nwell': (31, 0), 'tgo': (44, 0), 'via3': (49, 0), 'm4': (50, 0), 'via4': (66, 0),
    'm5': (67, 0), 'topvia1': (125, 0), 'tm1': (126, 0)}.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                             snap(max(x1, x2)), snap(max(y1, y2))))


def pad(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


# PCells

PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(name, 'SG13_dev', {k: str(v) for k, v in params.items()})
    return PCELLS[key]


def shapes_of(cell, layer, trans=pya.DTrans()):
    found = []
    it = cell.begin_shapes_rec(LAYER[layer])
    while not it.at_end():
        found.append(it.shape().dbbox().transformed(it.dtrans()).transformed(trans))
        it.next()
    return found


def place(cell, x, y, rotation=0):
    trans = pya.DTrans(rotation, False, snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def mos(kind, w, l, ng):
    return pcell('pmosHV' if kind == 'p' else 'nmosHV', w=f'{snap(w * ng):g}u', l=f'{l:g}u', ng=ng)


def activ_of(cell):
    return max(shapes_of(cell, 'activ'), key=lambda b: b.width())


# vias, each with square landing pads

CUTS = {'via1': ('m1', 'm2'), 'via2': ('m2', 'm3'), 'via3': ('m3', 'm4'), 'via4': ('m4', 'm5')}


def via(name, x, y):
    lower, upper = CUTS[name]
    pad(name, x, y, 0.095)
    pad(lower, x, y, 0.2)
    pad(upper, x, y, 0.2)


def stack(x, y, low, high):
    order = ['via1', 'via2', 'via3', 'via4']
    for name in order[low - 1:high - 1]:
        via(name, x, y)


# Horizontal lines into the channel come from both columns, so every line (and every landing pad
# at a trunk) is checked against the ones drawn before it: two nets on one layer may not meet.

LINES = {'m1': [], 'm2': [], 'm4': []}


def hline(layer, net, x1, x2, y, width):
    x1, x2 = min(x1, x2), max(x1, x2)
    for other, a, b, y2, w2 in LINES[layer]:
        if abs(y2 - y) < (width + w2) / 2 + 0.22 and a < x2 + 0.22 and x1 < b + 0.22:
            if other != net:
                raise RuntimeError(f'{layer} lines of {net} and {other} meet at y {y:.2f}')

            # two lines of one net that nearly meet are filled in between, to avoid a notch
            if a < x2 and x1 < b:
                box(layer, max(a, x1), min(y - width / 2, y2 - w2 / 2), min(b, x2), max(y + width / 2, y2 + w2 / 2))
    LINES[layer].append((net, x1, x2, y, width))
    box(layer, x1, y - width / 2, x2, y + width / 2)


# trunks: one vertical Metal3 line per net in the channel between the two columns of rows.
# Nets that only the left column uses come first and most that only the right column uses come
# last, so that lines from the two sides seldom cross, and an inner net stands between two ports
# wherever it can, because the ports keep the pins' pitch down to the bottom edge. gp, gn, hp and
# hn each have a bias or mode line on both sides, and inp and inn stay far from the mode and
# power-down lines.

TRUNKS = ['inp', 'inn', 'vbp', 'fh', 'vbn', 'fg', 'vss', 'vdd', 'out', 'yp', 'off', 'zp', 'offb',
          'yn', 'modeq', 'zn', 'xp', 'th', 'xn', 'tg', 'vbpc', 'gp', 'vbnc', 'gn', 'vabp', 'hp',
          'vabn', 'hn', 'modeqb']
PORTS = ['vdd', 'vss', 'inp', 'inn', 'out', 'modeq', 'modeqb', 'off', 'offb', 'vbp', 'vbpc', 'vbn',
         'vbnc', 'vabp', 'vabn']
PROBES = ['gp', 'gn', 'hp', 'hn', 'fg', 'fh']
SPACED = PROBES + ['xp', 'yp', 'zp', 'xn', 'yn', 'zn']
WIDE = ('vdd', 'vss')
PIN_PITCH = 1.2
TRUNK_GAP = 0.3   # Metal3 space between trunks
PROBE_GAP = 0.9   # beside the probed nets and the Miller branch nodes
Y_EDGE = 0.0       # bottom edge of the cell, where the port pins sit
Y_ROWS = 0.3       # first tap of the right column


def half_width(net):
    return 0.5 if net in WIDE else 0.2


# transistor rows

GAP = 0.3          # activ to activ where two units share no stripe
SHARE = 0.3        # activ overlap that puts two units' end stripes on one another
STEP = 0.6         # first gate bus to activ, last to the upper row
BUS_PITCH = 0.8
TRACK = 0.4        # Metal2 track width, as wide as the via pads
TAP_GAP = 0.6      # ptap to NMOS activ
NTAP_GAP = 0.9     # ntap to PMOS activ
WELL_GAP = 1.2     # ptap to the NWell of the next band

# device tables: (w per finger, l, ng, gate, stripe nets left to right)

SINK_A = (4, 6, 2, 'vbn', ['vss', 'fh', 'vss'])           # fc M10
SINK_B = (4, 6, 2, 'vbn', ['vss', 'fg', 'vss'])           # fc M11
NCAS_A = (10, 1, 3, 'vbnc', ['fh', 'hn', 'fh', 'hn'])    # fc M8, two units of three fingers
NCAS_B = (10, 1, 3, 'vbnc', ['fg', 'gn', 'fg', 'gn'])    # fc M9
NFLT_A = (2, 1, 1, 'vabn', ['gn', 'gp'])                  # ab M4, floating source
NFLT_B = (2, 1, 1, 'vabn', ['hn', 'hp'])                  # ab M6, its twin
PFLT_A = (4, 1, 1, 'vabp', ['gp', 'gn'])                  # ab M3
PFLT_B = (4, 1, 1, 'vabp', ['hp', 'hn'])                  # ab M5
PCAS_A = (8, 1, 2, 'vbpc', ['th', 'hp', 'th'])            # fc M6
PCAS_B = (8, 1, 2, 'vbpc', ['tg', 'gp', 'tg'])            # fc M7
PTOP_A = (12, 3, 2, 'hp', ['vdd', 'th', 'vdd'])           # fc M4
PTOP_B = (12, 3, 2, 'hp', ['vdd', 'tg', 'vdd'])           # fc M5
PAIR_A = (9, 0.7, 1, 'inp', ['tail', 'fg'])               # fc M2, one finger each, one orientation
PAIR_B = (9, 0.7, 1, 'inn', ['tail', 'fh'])               # fc M3
PAIR_DUMMY = (9, 0.7, 1, None, ['vdd', 'vdd'])
TAIL = (4, 1, 20, 'vbp', ['vdd', 'tail'] * 10 + ['vdd'])  # fc M1
OUT_N = (1.6, 0.6, 10, 'gn', ['vss', 'out'] * 5 + ['vss'])  # ab M2
OUT_P = (4.8, 0.6, 10, 'gp', ['vdd', 'out'] * 5 + ['vdd'])  # ab M1
PULL_N = (0.3, 0.45, 1, 'off', ['gn', 'vss'])             # ab M8, power-down pull on gn
PULL_P = (0.6, 0.4, 1, 'offb', ['gp', 'vdd'])             # ab M7, power-down pull on gp
SWITCHES_N = [(6, 0.45, 1, 'modeq', ['xn', 'yn']),        # miller M4, fast-mode Rz switch
              (3, 0.45, 1, 'modeq', ['yn', 'zn']),        # miller M5, adds C4 in fast mode
              (1, 0.45, 1, 'modeqb', ['zn', 'vss'])]      # miller M6, holds C4 in low power
SWITCHES_P = [(10, 0.4, 2, 'modeqb', ['yp', 'xp', 'yp']),  # miller M1
              (10, 0.4, 1, 'modeqb', ['yp', 'zp']),        # miller M2
              (2, 0.4, 1, 'modeq', ['zp', 'vdd'])]         # miller M3

# sinks in ABBA rows, every other row turned round, so both devices share one centroid
SINK_ROWS = ['ABBA', 'BAAB'] * 4

# The left column's width follows from its longest row, the sinks, whose units share their vss
# stripes; the channel starts right of its taps.
X_A = 40.6         # first activ of the left column, right of the Miller network
SINK_ACTIV = activ_of(mos('n', *SINK_A[:3])).width()
X_A_END = X_A + len(SINK_ROWS[0]) * SINK_ACTIV - (len(SINK_ROWS[0]) - 1) * SHARE + 0.5
X_CHANNEL = X_A_END + 1.2
TRUNK_X = {}
x = X_CHANNEL
last_port = None
for k, net in enumerate(TRUNKS):
    x += half_width(net)
    if net in PORTS and last_port is not None:
        x = max(x, last_port + PIN_PITCH)
    TRUNK_X[net] = x
    if net in PORTS:
        last_port = x
    quiet = net not in SPACED and (k + 1 == len(TRUNKS) or TRUNKS[k + 1] not in SPACED)
    x += half_width(net) + (TRUNK_GAP if quiet else PROBE_GAP)
X_B = x + 1.0      # first activ of the right column
TRUNK_Y = {net: [] for net in TRUNKS}


CUT_Y = {}


def trunk_via(name, net, x, y):
    """A via on a trunk; where one of the same kind already sits closer than the cut spacing,
    the pads overlap it and the cut is left out."""
    lower, upper = CUTS[name]
    pad(lower, x, y, 0.2)
    pad(upper, x, y, 0.2)
    ys = CUT_Y.setdefault((net, name), [])
    if all(abs(y - other) >= 0.41 for other in ys):
        pad(name, x, y, 0.095)
        ys.append(y)


def to_trunk(net, y, layer):
    """Drop the vias onto a net's trunk for a line arriving on m1, m2 or m4."""
    x = TRUNK_X[net]
    if layer == 'm1':
        trunk_via('via1', net, x, y)
        trunk_via('via2', net, x, y)
        hline('m2', net, x - 0.2, x + 0.2, y, 0.4)
    elif layer == 'm2':
        trunk_via('via2', net, x, y)
    else:
        trunk_via('via3', net, x, y)
    TRUNK_Y[net].append(y)
    return x


def devices(kind, x0, y_act, items, tracks, rail, tie_y, top=None):
    """Place items left to right from x0, each next to the last and on its last stripe where they share it.

    items: (w per finger, l, ng, gate, stripe nets left to right); gate None is a dummy tied to the rail
    tracks: net -> y of its Metal2 track above the activ bottom; a rail's track only shields the
    tracks beside it, and the taps carry the rail
    tie_y: y where the rail stripes end and the dummies' gates meet them, at the tap
    top: the row's top edge, where shorter units are aligned so that their gates reach the bus
    above in short poly; None aligns them on y_act
    Returns the last activ edge and the gate fingers (x, bottom, top, gate).
    """
    x = x0
    last = None
    spans = {net: [] for net in tracks}
    fingers = []
    for w, l, ng, gate, nets in items:
        assert len(nets) == ng + 1
        cell = mos(kind, w, l, ng)
        activ = activ_of(cell)
        if last is not None:
            shared = last[0] == nets[0] and abs(last[1] - w) < 1e-6
            x = last[2] - SHARE if shared else last[2] + GAP
        trans = place(cell, x - activ.left, y_act if top is None else top - activ.height())
        stripes = sorted(shapes_of(cell, 'm1', trans), key=lambda b: b.left)
        for stripe, net in zip(stripes, nets):
            if net == rail:
                low, high = min(stripe.bottom, tie_y), max(stripe.top, tie_y)
                if rail in tracks:
                    ty = y_act + tracks[rail]
                    low, high = min(low, ty - 0.2), max(high, ty + 0.2)
                    via('via1', stripe.center().x, ty)
                    spans[rail].append(stripe.center().x)
                box('m1', stripe.left, low, stripe.right, high)
                continue
            ty = y_act + tracks[net]
            if ty - 0.2 < stripe.bottom or ty + 0.2 > stripe.top:
                box('m1', stripe.left, min(ty - 0.2, stripe.bottom), stripe.right, max(ty + 0.2, stripe.top))
            via('via1', stripe.center().x, ty)
            spans[net].append(stripe.center().x)
        for poly in sorted(shapes_of(cell, 'poly', trans), key=lambda b: b.left):
            if gate is None:
                tie(poly, tie_y, stripes)
            else:
                fingers.append((poly.center().x, poly.bottom, poly.top, gate))
        last = (nets[-1], w, x + activ.width())

    for net, ty in tracks.items():
        if not spans[net]:
            raise RuntimeError(f'track {net} has no stripe')
        reach = spans[net] + ([to_trunk(net, y_act + ty, 'm2')] if net in TRUNK_X and net != rail else [])
        hline('m2', net, min(reach) - 0.2, max(reach) + 0.2, y_act + ty, TRACK)
    return last[2], fingers


def tie(poly, tie_y, stripes):
    """A dummy's gate runs out on the tap side and over to its left stripe; both its stripes are on the rail."""
    xc = poly.center().x
    up = tie_y > poly.top
    yc = poly.top + 0.12 if up else poly.bottom - 0.12
    if up:
        box('poly', xc - 0.15, poly.top - 0.05, xc + 0.15, yc + 0.15)
    else:
        box('poly', xc - 0.15, yc - 0.15, xc + 0.15, poly.bottom + 0.05)
    pad('cont', xc, yc, 0.08)
    left = stripes[0]
    box('m1', min(xc - 0.13, left.left), min(yc - 0.13, tie_y), max(xc + 0.13, left.right), max(yc + 0.13, tie_y))


def gate_buses(fingers, bus_y):
    """Each finger's poly runs up or down to the Metal1 bus of its gate, and each bus to its trunk."""
    spans = {gate: [] for gate in bus_y}
    for xc, bottom, top_edge, gate in fingers:
        gy = bus_y[gate]
        if gy > top_edge:
            box('poly', xc - 0.2, top_edge - 0.05, xc + 0.2, gy + 0.15)
        else:
            box('poly', xc - 0.2, gy - 0.15, xc + 0.2, bottom + 0.05)
        pad('cont', xc, gy, 0.08)
        spans[gate].append(xc)
    for gate, gy in bus_y.items():
        reach = spans[gate] + [to_trunk(gate, gy, 'm1')]
        hline('m1', gate, min(reach) - 0.2, max(reach) + 0.2, gy, 0.26)


def tap_row(kind, x1, x2, y):
    tap = pcell('ntap1' if kind == 'p' else 'ptap1', w=f'{snap(x2 - x1):g}u', l='1u')
    place(tap, x1, y)
    net = 'vdd' if kind == 'p' else 'vss'
    xt = TRUNK_X[net]
    to_trunk(net, y + 0.5, 'm1')
    hline('m1', net, xt, x1 + 0.5 if xt < x1 else x2 - 0.5, y + 0.5, 0.3)


def height(items):
    return max(w for w, *_ in items)


def band(kind, x0, y0, lower, upper, gates, tap_below=True):
    """One or two rows facing one band of gate buses, with a tap under them and over the upper row.

    lower and upper: (items, tracks), upper may be None; gates: bus nets, the lower row's first.
    tap_below False: the band stands on the top tap of the band below, at y0.
    Returns the y where the top tap starts (two rows) or where the band ends (one row).
    """
    rail = 'vdd' if kind == 'p' else 'vss'
    gap = NTAP_GAP if kind == 'p' else TAP_GAP
    margin = 0.62 if kind == 'p' else 0.52
    low_items, low_tracks = lower
    low_h = height(low_items)
    depth = max([0.0] + [0.5 - t for t in low_tracks.values()])
    y_low = snap(y0 + 1.0 + max(gap, depth + 0.3))
    reach = max(low_tracks.values()) + 0.51
    bus_y = {gate: snap(y_low + max(low_h + STEP, reach) + BUS_PITCH * k) for k, gate in enumerate(gates)}
    top_bus = max(bus_y.values())

    last_low, fingers = devices(kind, x0, y_low, low_items, low_tracks, rail, y0 + 0.5, y_low + low_h)
    rows = [(y_low, low_h, last_low)]
    if upper is None:
        y_end = top_bus + STEP
    else:
        up_items, up_tracks = upper
        up_h = height(up_items)
        y_up = top_bus + STEP
        y_tap = snap(y_up + max(up_h + gap, max(up_tracks.values()) + 0.2 + gap))
        last_up, up_fingers = devices(kind, x0, y_up, up_items, up_tracks, rail, y_tap + 0.5)
        rows.append((y_up, up_h, last_up))
        for xc, _, _, gate in fingers:
            for x_up, _, _, gate_up in up_fingers:
                if abs(x_up - xc) < 0.8 and gate != gate_up and gates.index(gate) >= gates.index(gate_up):
                    raise RuntimeError(f'{gate} finger at {xc:.2f} under a {gate_up} finger')
        fingers += up_fingers
    gate_buses(fingers, bus_y)

    # taps and wells as long as the rows
    x_end = max(last for _, _, last in rows) + 0.5
    if tap_below:
        tap_row(kind, x0 - 0.5, x_end, y0)
    if upper is not None:
        tap_row(kind, x0 - 0.5, x_end, y_tap)
        y_end = y_tap + 1.0
    tgo_bottom = y_low - margin if y_low - margin >= y0 + 1.27 else y0 + 1.0
    tgo_top = rows[-1][0] + rows[-1][1] + margin
    if upper is not None and tgo_top > y_tap - 0.27:
        tgo_top = y_tap
    box('tgo', x0 - margin, tgo_bottom, x_end - 0.5 + margin, tgo_top)
    if kind == 'p':
        for y_act, row_h, last in rows:
            box('psd', x0 - 0.3, y_act - 0.4, last + 0.3, y_act + row_h + 0.4)
        box('nwell', x0 - 0.74, y0 - 0.24, x_end + 0.24, y_end + 0.24 if upper is not None else tgo_top)
    return y_tap if upper is not None else y_end


def pattern(letters, a, b):
    return [a if letter == 'A' else b for letter in letters]


# left column: the tail and the input pair in an NWell of their own, the pair at the channel end
# of the row so that fg and fh leave it short; above them the sinks in facing rows, two to a
# band. The column starts 0.6 um above the right one, so that its vdd tap line clears the right
# column's vss tap line where it crosses the vss trunk.

y = band('p', X_A, Y_ROWS + 0.6,
         ([TAIL] + [PAIR_DUMMY] + pattern('ABBAABBA', PAIR_A, PAIR_B) + [PAIR_DUMMY],
          {'fh': 1.0, 'fg': 3.5, 'tail': 7.5}),
         None, ['vbp', 'inp', 'inn'])

SINK_TRACKS = {'fh': 0.5, 'vss': 2.0, 'fg': 3.5}
for k in range(0, len(SINK_ROWS), 2):
    rows = [(pattern(letters, SINK_A, SINK_B), SINK_TRACKS) for letters in SINK_ROWS[k:k + 2]]
    y = band('n', X_A, y, rows[0], rows[1] if len(rows) > 1 else None, ['vbn'], tap_below=k == 0)

# right column: the output NMOS and the NMOS cascodes, facing the floating NMOS and the NMOS
# Miller switches; above them the output PMOS, the floating PMOS and the PMOS cascodes, facing the
# top sources and the PMOS Miller switches. Tracks of gp and gn never lie beside those of hp and
# hn, and the floating sources stand in ABBA pairs so that fewer g stripes meet h stripes.

y = band('n', X_B, Y_ROWS,
         ([OUT_N, PULL_N] + pattern('ABBA', NCAS_A, NCAS_B),
          {'hn': 0.5, 'fh': 2.1, 'vss': 3.7, 'fg': 5.3, 'gn': 6.9, 'out': 8.5}),
         (pattern('ABBAABBAAB', NFLT_A, NFLT_B) + SWITCHES_N,
          {'hp': 0.3, 'hn': 1.1, 'vss': 1.9, 'gp': 2.7, 'gn': 3.5, 'xn': 4.3, 'yn': 5.1, 'zn': 5.9}),
         ['vbnc', 'off', 'gn', 'vabn', 'modeq', 'modeqb'])
y = band('p', X_B, y + 1.0 + WELL_GAP,
         ([OUT_P] + pattern('ABBAABBAAB', PFLT_A, PFLT_B) + [PULL_P] + pattern('ABBAABBA', PCAS_A, PCAS_B),
          {'th': 0.3, 'tg': 1.3, 'out': 2.3, 'gn': 3.3, 'gp': 4.3, 'vdd': 5.3, 'hp': 6.3, 'hn': 7.3}),
         (pattern('ABBAABBA', PTOP_A, PTOP_B) + SWITCHES_P,
          {'th': 0.5, 'tg': 1.9, 'vdd': 3.3, 'yp': 4.7, 'xp': 6.1, 'zp': 7.5}),
         ['vabp', 'vbpc', 'gp', 'offb', 'hp', 'modeqb', 'modeq'])


# Miller network left of the sinks, over bare field so that out couples to nothing below: the
# two branches one above the other, each large capacitor with its small one to the right and the
# branch's resistors under it. The resistors are two rppd bars each, in series and joined on
# Metal1 at their left ends. Every Metal4 line runs right over the left column into the channel.

CAP_GAP = 5.5      # large capacitor to small, clear of the large one's tab by TopMetal1 spacing
CAPS = [(22.31, 'yp', 'out'), (5.72, 'zp', 'out'),     # miller C1, C2
        (22.31, 'yn', 'out'), (5.72, 'zn', 'out')]     # miller C3, C4
X_CAP = X_A - 40.0
Y_CAP = Y_ROWS + 1.0
for k, (size, top_net, bottom_net) in enumerate(CAPS):
    large = CAPS[k - k % 2][0]
    xc = X_CAP + (large + CAP_GAP if k % 2 else 0.0)
    yc = Y_CAP + (large + 2.5) * (1 - k // 2) + (large - size if k % 2 else 0.0)
    cap = pcell('cmim', w=f'{size:g}u', l=f'{size:g}u')
    place(cap, xc, yc)

    # top plate out to a Metal5 island on the right
    box('tm1', xc + size - 2.0, yc + 0.445, xc + size + 3.4, yc + 0.445 + 1.64)
    ty = yc + 0.445 + 0.82
    pad('topvia1', xc + size + 2.4, ty, 0.21)
    box('m5', xc + size + 1.9, ty - 0.5, xc + size + 2.9, ty + 0.5)
    via('via4', xc + size + 2.4, ty)
    xt = to_trunk(top_net, ty, 'm4')
    hline('m4', top_net, xc + size + 2.2, xt, ty, 0.3)

    # bottom plate from its right edge
    by = yc + size / 2 + 0.5
    via('via4', xc + size + 0.3, by)
    xt = to_trunk(bottom_net, by, 'm4')
    hline('m4', bottom_net, xc + size + 0.1, xt, by, 0.3)

# resistors: bars right-aligned, four to a branch between its large capacitor's two lines
RES_PITCH = 2.5
X_RES_END = X_A - 2.0
BRANCHES = [(0, [(15.0, 'gp', 'xp'), (35.0, 'xp', 'yp')]),    # miller R1, R2 under C1
            (2, [(12.0, 'gn', 'xn'), (29.0, 'xn', 'yn')])]    # miller R3, R4 under C3
for cap_index, resistors in BRANCHES:
    yb = Y_CAP + (CAPS[cap_index][0] + 2.5) * (1 - cap_index // 2) + 3.0
    for half, first_net, second_net in resistors:
        bar = pcell('rppd', w='1u', l=f'{half:g}u', b=0)
        turned = sorted(shapes_of(bar, 'm1', pya.DTrans(1, False, 0, 0)), key=lambda b: b.left)
        shift = X_RES_END - turned[-1].right
        ends = []
        for net in (first_net, second_net):
            trans = place(bar, shift, yb - 0.5, 1)
            pads = sorted(shapes_of(bar, 'm1', trans), key=lambda b: b.left)
            ends.append(pads[0])
            xc, yc = pads[-1].center().x, pads[-1].center().y
            stack(xc, yc, 1, 4)
            xt = to_trunk(net, yc, 'm4')
            hline('m4', net, xc - 0.2, xt, yc, 0.3)
            yb += RES_PITCH
        box('m1', ends[0].left, ends[0].bottom, ends[1].right, ends[1].top)


# trunks, port pins on the bottom edge, probe labels at the top of their trunks

for net, ys in TRUNK_Y.items():
    if not ys:
        raise RuntimeError(f'trunk {net} has no connection')
for net, ys in TRUNK_Y.items():
    x = TRUNK_X[net]
    half = half_width(net)
    bottom = Y_EDGE if net in PORTS else min(ys) - 0.2
    box('m3', x - half, bottom, x + half, max(ys) + 0.2)
    if net in PORTS:
        box('m3pin', x - half, Y_EDGE, x + half, Y_EDGE + 0.4)
        top.shapes(LAYER['m3pin']).insert(pya.DText(net, pya.DTrans(x, Y_EDGE + 0.2)))
    elif net in PROBES:
        yl = max(ys)
        box('m3pin', x - half, yl - 0.2, x + half, yl + 0.2)
        top.shapes(LAYER['m3pin']).insert(pya.DText(net, pya.DTrans(x, yl)))

bbox = top.dbbox()
if bbox.bottom < Y_EDGE - 0.001:
    raise RuntimeError(f'shapes below the pin edge, at y {bbox.bottom:.2f}')

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f'wrote {OUT}: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.width() * bbox.height():.0f} um2')

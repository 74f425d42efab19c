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


# trunks: one vertical Metal3 line per net, left of the transistor rows

# sensitive nets sit between quiet ones: gn never beside hp, fg never beside fh
TRUNKS = ['out', 'yp', 'zp', 'yn', 'zn', 'xp', 'xn', 'vss', 'gp', 'vbpc', 'gn', 'vbnc', 'hp', 'vabp',
          'hn', 'vabn', 'fg', 'vbn', 'fh', 'vbp', 'tail', 'th', 'modeq', 'tg', 'modeqb', 'inp', 'vdd',
          'inn']
WIDE = ('vdd', 'vss')
X_TRUNK0 = 42.0
TRUNK_X = {}
x = X_TRUNK0
for net in TRUNKS:
    half = 0.5 if net in WIDE else 0.2
    TRUNK_X[net] = x + half
    x += 2 * half + 0.8
X_ROWS = x + 1.5

# off and offb reach only the output rows, high up, so they take the columns of inp and inn,
# whose trunks end at the pair row
SHARED = {'off': 'inp', 'offb': 'inn'}
for net, owner in SHARED.items():
    TRUNK_X[net] = TRUNK_X[owner]
TRUNK_Y = {net: [] for net in TRUNKS + list(SHARED)}
P_ROWS = []


def to_trunk(net, y, layer):
    """Drop the vias onto a net's trunk for a line arriving on m1 or m2 (from the right) or m4 (from the left)."""
    x = TRUNK_X[net]
    if layer == 'm1':
        stack(x, y, 1, 3)
    elif layer == 'm2':
        via('via2', x, y)
    else:
        via('via3', x, y)
    TRUNK_Y[net].append(y)
    return x


# transistor rows

GAP = 0.6          # between units of a row, activ to activ
GATE_STEP = 0.6    # gate buses above the activ
TRACK = 0.3        # Metal2 track width


def row(y0, kind, units, tracks, gates):
    """Place units left to right; S/D stripes go to Metal2 tracks, gates to Metal1 buses above.

    units: (w per finger, l, ng, gate, source, drain) with stripes source, drain, source...
    tracks: net -> y of its Metal2 track, from the activ bottom (negative: below the activ)
    gates: gate nets from the lowest bus up; a stripe on one of them with no track of its own
    rises on Metal1 straight to that bus
    """
    model = 'pmosHV' if kind == 'p' else 'nmosHV'
    depth = max([0.0] + [-t for t in tracks.values()])
    y_tap = y0
    y_act = snap(y0 + 2.6 + depth + (0.6 if depth else 0.0))
    height = max(u[0] for u in units)
    x = X_ROWS + 1.0
    spans = {net: [] for net in list(tracks) + list(gates)}
    first = x
    for w, l, ng, gate, source, drain in units:
        cell = pcell(model, w=f'{w * ng:g}u', l=f'{l:g}u', ng=ng)
        bbox = shapes_of(cell, 'activ')
        left = min(b.left for b in bbox)
        trans = place(cell, x - left, y_act)
        stripes = sorted(shapes_of(cell, 'm1', trans), key=lambda b: b.left)
        fingers = sorted([b for b in shapes_of(cell, 'poly', trans)], key=lambda b: b.left)
        for k, stripe in enumerate(stripes):
            net = source if k % 2 == 0 else drain
            xc = stripe.center().x
            spans[net].append(xc)
            if net not in tracks:
                bus_y = y_act + height + GATE_STEP * (1 + gates.index(net))
                box('m1', stripe.left, stripe.bottom, stripe.right, bus_y + 0.13)
                continue
            ty = y_act + tracks[net]
            if ty - 0.2 < stripe.bottom or ty + 0.2 > stripe.top:
                box('m1', stripe.left, min(ty - 0.2, stripe.bottom), stripe.right, max(ty + 0.2, stripe.top))
            via('via1', xc, ty)
        gate_y = y_act + height + GATE_STEP * (1 + gates.index(gate))
        for finger in fingers:
            xc = finger.center().x
            half = max(finger.width(), 0.3) / 2
            box('poly', xc - half, finger.top - 0.05, xc + half, gate_y + 0.15)
            pad('cont', xc, gate_y, 0.08)
            spans[gate].append(xc)
        x += max(b.right for b in bbox) - left + GAP
    last = x - GAP

    for net, ty in tracks.items():
        xt = to_trunk(net, y_act + ty, 'm2')
        box('m2', xt - 0.15, y_act + ty - TRACK / 2, max(spans[net]) + 0.15, y_act + ty + TRACK / 2)
    for k, gate in enumerate(gates):
        gy = y_act + height + GATE_STEP * (1 + k)
        xt = to_trunk(gate, gy, 'm1')
        box('m1', xt - 0.15, gy - 0.13, max(spans[gate]) + 0.15, gy + 0.13)

    # wells and tap
    top_y = y_act + height + GATE_STEP * (len(gates) + 1)
    box('tgo', first - 0.7, y_act - 0.7, last + 0.7, y_act + height + 0.7)
    if kind == 'p':
        box('psd', first - 0.3, y_act - 0.4, last + 0.3, y_act + height + 0.4)
    tap = pcell('ntap1' if kind == 'p' else 'ptap1', w=f'{snap(last - first + 1.0):g}u', l='1u')
    place(tap, first - 0.5, y_tap)
    supply = 'vdd' if kind == 'p' else 'vss'
    xt = to_trunk(supply, y_tap + 0.5, 'm1')
    box('m1', xt - 0.15, y_tap + 0.35, first, y_tap + 0.65)
    if kind == 'p':
        P_ROWS.append((y0, top_y + 1.0, last))
    return top_y + 1.0


# device table: (w per finger, l, ng, gate, source, drain)

def pair(pattern, a, b):
    return [a if letter == 'A' else b for letter in pattern]


SINK_A = (4, 6, 2, 'vbn', 'vss', 'fh')        # fc M10, 4 um fingers as in the schematic
SINK_B = (4, 6, 2, 'vbn', 'vss', 'fg')        # fc M11
NCAS_A = (10, 1, 2, 'vbnc', 'fh', 'hn')       # fc M8
NCAS_B = (10, 1, 2, 'vbnc', 'fg', 'gn')       # fc M9
NFLT_A = (2, 1, 1, 'vabn', 'gn', 'gp')        # ab M4, floating source
NFLT_B = (2, 1, 1, 'vabn', 'hn', 'hp')        # ab M6, its twin
PFLT_A = (4, 1, 1, 'vabp', 'gp', 'gn')        # ab M3
PFLT_B = (4, 1, 1, 'vabp', 'hp', 'hn')        # ab M5
PCAS_A = (8, 1, 2, 'vbpc', 'th', 'hp')        # fc M6
PCAS_B = (8, 1, 2, 'vbpc', 'tg', 'gp')        # fc M7
PTOP_A = (12, 3, 2, 'hp', 'vdd', 'th')        # fc M4
PTOP_B = (12, 3, 2, 'hp', 'vdd', 'tg')        # fc M5
PAIR_A = (9, 0.7, 1, 'inp', 'tail', 'fg')     # fc M2, one finger each, one orientation
PAIR_B = (9, 0.7, 1, 'inn', 'tail', 'fh')     # fc M3
PAIR_DUMMY = (9, 0.7, 1, 'vdd', 'vdd', 'vdd')

# tail and input pair in an NWell of their own below the sinks, so the fold nodes stay short
y = 0.0
y = row(y, 'p', [(4, 1, 20, 'vbp', 'vdd', 'tail')], {'vdd': 0.8, 'tail': 2.8}, ['vbp'])  # fc M1
y = row(y, 'p', [PAIR_DUMMY] + pair('ABBAABBA', PAIR_A, PAIR_B) + [PAIR_DUMMY],
        {'vdd': 0.5, 'tail': 2.5, 'fg': 5.5, 'fh': 8.0}, ['inp', 'inn', 'vdd'])
y += 2.0
for _ in range(4):
    y = row(y, 'n', pair('ABBAABBA', SINK_A, SINK_B), {'fh': 0.5, 'vss': 2.0, 'fg': 3.5}, ['vbn'])
y = row(y, 'n', pair('ABBAAB', NCAS_A, NCAS_B), {'fh': 1.0, 'fg': 3.0, 'hn': 6.0, 'gn': 8.5}, ['vbnc'])
y = row(y, 'n', pair('ABABABABAB', NFLT_A, NFLT_B), {'gp': -0.6, 'gn': -1.3, 'hn': -2.0, 'hp': -2.7},
        ['vabn'])
y = row(y, 'n', [(0.3, 0.45, 1, 'off', 'vss', 'gn'),     # ab M8, power-down pull on gn
                 (1.6, 0.6, 10, 'gn', 'vss', 'out')],    # ab M2
        {'vss': 0.4, 'out': 1.2}, ['gn', 'off'])
y = row(y, 'n', [(6, 0.45, 1, 'modeq', 'xn', 'yn'),     # miller M4, fast-mode Rz switch
                 (3, 0.45, 1, 'modeq', 'yn', 'zn'),     # miller M5, adds C4 in fast mode
                 (1, 0.45, 1, 'modeqb', 'vss', 'zn')],  # miller M6, holds C4 in low power
        {'xn': -0.6, 'yn': -1.3, 'zn': -2.0, 'vss': -2.7}, ['modeq', 'modeqb'])
Y_MIDDLE = y + 1.0
y += 2.0
y = row(y, 'p', [(10, 0.4, 2, 'modeqb', 'xp', 'yp'),    # miller M1
                 (10, 0.4, 1, 'modeqb', 'yp', 'zp'),    # miller M2
                 (2, 0.4, 1, 'modeq', 'vdd', 'zp')],    # miller M3
        {'xp': -0.6, 'yp': -1.3, 'zp': -2.0, 'vdd': -2.7}, ['modeqb', 'modeq'])
y = row(y, 'p', [(0.6, 0.4, 1, 'offb', 'vdd', 'gp'),     # ab M7, power-down pull on gp
                 (4.8, 0.6, 10, 'gp', 'vdd', 'out')],    # ab M1
        {'vdd': 1.0, 'out': 3.6}, ['gp', 'offb'])
y = row(y, 'p', pair('ABABABABAB', PFLT_A, PFLT_B), {'gp': 0.5, 'gn': 1.5, 'hn': 2.5, 'hp': 3.5},
        ['vabp'])
y = row(y, 'p', pair('ABBAABBA', PCAS_A, PCAS_B), {'hp': 0.6, 'th': 2.6, 'tg': 5.0, 'gp': 7.2},
        ['vbpc'])
y = row(y, 'p', pair('ABBAABBA', PTOP_A, PTOP_B), {'vdd': 1.0, 'th': 5.0, 'tg': 9.0}, ['hp'])

# one NWell rectangle over each group of adjacent PMOS rows, so that no notch breeds nBuLay
groups = []
for bottom, top_edge, last in P_ROWS:
    if groups and abs(groups[-1][1] - bottom) < 0.01:
        groups[-1] = (groups[-1][0], top_edge, max(groups[-1][2], last))
    else:
        groups.append((bottom, top_edge, last))
for bottom, top_edge, last in groups:
    box('nwell', X_ROWS - 0.5, bottom - 0.6, last + 1.5, top_edge - 0.4)


# Miller network: rppd bars in two series halves, cap_cmim with Metal5 bottom plates on out

X_RIGHT_PAD = X_TRUNK0 - 3.0
RES_PITCH = 3.0
BRANCHES = [  # (half length, right end of first half, right end of second half)
    (15.0, 'gp', 'xp'), (35.0, 'xp', 'yp'),     # miller R1, R2
    (12.0, 'gn', 'xn'), (29.0, 'xn', 'yn')]     # miller R3, R4
Y_RES0 = Y_MIDDLE - 14.0
yr = Y_RES0
for half, first_net, second_net in BRANCHES:
    bar = pcell('rppd', w='1u', l=f'{half:g}u', b=0)
    turned = sorted(shapes_of(bar, 'm1', pya.DTrans(1, False, 0, 0)), key=lambda b: b.left)
    shift = X_RIGHT_PAD - turned[-1].center().x
    ends = []
    for net in (first_net, second_net):
        trans = place(bar, shift, yr, 1)
        pads = sorted(shapes_of(bar, 'm1', trans), key=lambda b: b.left)
        ends.append(pads[0])
        xc, yc = pads[-1].center().x, pads[-1].center().y
        stack(xc, yc, 1, 4)
        xt = to_trunk(net, yc, 'm4')
        box('m4', xc - 0.15, yc - 0.15, xt + 0.15, yc + 0.15)
        yr += RES_PITCH
    box('m1', ends[0].left, ends[0].bottom, ends[1].right, ends[1].top)
    yr += 1.0

X_CAP = 4.0
CAPS = [(22.31, 'yp', 'out'), (5.72, 'zp', 'out'),     # miller C1, C2
        (22.31, 'yn', 'out'), (5.72, 'zn', 'out')]     # miller C3, C4
yc = Y_RES0 - 66.0
for size, top_net, bottom_net in CAPS:
    cap = pcell('cmim', w=f'{size:g}u', l=f'{size:g}u')
    place(cap, X_CAP, yc)

    # top plate out to a Metal5 island on the left
    box('tm1', X_CAP - 3.4, yc + 0.445, X_CAP + 2.0, yc + 0.445 + 1.64)
    ty = yc + 0.445 + 0.82
    pad('topvia1', X_CAP - 2.4, ty, 0.21)
    box('m5', X_CAP - 2.9, ty - 0.5, X_CAP - 1.9, ty + 0.5)
    via('via4', X_CAP - 2.4, ty)
    xt = to_trunk(top_net, ty, 'm4')
    box('m4', X_CAP - 2.6, ty - 0.15, xt + 0.15, ty + 0.15)

    # bottom plate from its right edge
    by = yc + size / 2 + 0.5
    via('via4', X_CAP + size + 0.3, by)
    xt = to_trunk(bottom_net, by, 'm4')
    box('m4', X_CAP + size + 0.1, by - 0.15, xt + 0.15, by + 0.15)
    yc += size + 2.5


# trunks and labels

LABELS = ['vdd', 'vss', 'inp', 'inn', 'out', 'modeq', 'modeqb', 'off', 'offb', 'vbp', 'vbpc', 'vbn',
          'vbnc', 'vabp', 'vabn', 'gp', 'gn', 'hp', 'hn', 'fg', 'fh']
for net, ys in TRUNK_Y.items():
    if not ys:
        raise RuntimeError(f'trunk {net} has no connection')
for net, owner in SHARED.items():
    if min(TRUNK_Y[net]) < max(TRUNK_Y[owner]) + 2.0 and min(TRUNK_Y[owner]) < max(TRUNK_Y[net]) + 2.0:
        raise RuntimeError(f'trunks {owner} and {net} meet in their shared column')
for net, ys in TRUNK_Y.items():
    x = TRUNK_X[net]
    half = 0.5 if net in WIDE else 0.2
    box('m3', x - half, min(ys) - 0.2, x + half, max(ys) + 0.2)
    if net in LABELS:
        yl = max(ys)
        box('m3pin', x - half, yl - 0.2, x + half, yl + 0.2)
        top.shapes(LAYER['m3pin']).insert(pya.DText(net, pya.DTrans(x, yl)))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f'wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um')

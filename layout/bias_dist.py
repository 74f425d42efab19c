# bias_dist layout: the vbn and vbp mirrors interdigitated with their diodes, SG13_dev PCells
# run: klayout -zz -r layout/bias_dist.py (KLAYOUT_PATH at the kit's klayout folder), writes build/gds/bias_dist.gds
import os
import pya

OUT = os.environ.get('BIAS_DIST_GDS', 'build/gds/bias_dist.gds')

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('bias_dist')

LAYER = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'm1': (8, 0), 'm2': (10, 0),
    'psd': (14, 0), 'via1': (19, 0), 'via2': (29, 0), 'm3': (30, 0), 'm3pin': (30, 2),
    'nwell': (31, 0), 'tgo': (44, 0)}.items()}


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


def place(cell, x, y):
    trans = pya.DTrans(0, False, snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


CUTS = {'via1': ('m1', 'm2'), 'via2': ('m2', 'm3')}


def via(name, x, y):
    lower, upper = CUTS[name]
    pad(name, x, y, 0.095)
    pad(lower, x, y, 0.2)
    pad(upper, x, y, 0.2)


# trunks: one vertical Metal3 line per net, running over the rows

X_ROWS = 0.0
TRUNK_PITCH = 1.4
TRUNKS = ['vss', 'vdd', 'vbn', 'refx', 'ref', 'vbp', 'vbpc', 'vabp', 'vbpx', 'vbnc', 'vabn', 'sn', 'sp',
          'bncx', 'bpcx', 'ibias', 'modeq', 'modeqb', 'off', 'offb']
WIDE = ('vdd', 'vss')
TRUNK_X = {net: X_ROWS + 2.5 + TRUNK_PITCH * k for k, net in enumerate(TRUNKS)}
TRUNK_Y = {net: [] for net in TRUNKS}


def to_trunk(net, y, layer):
    x = TRUNK_X[net]
    if layer == 'm1':
        via('via1', x, y)
    via('via2', x, y)
    TRUNK_Y[net].append(y)
    return x


# transistor rows

GAP = 0.6          # between units of a row, activ to activ
GATE_STEP = 0.6    # gate buses above the activ
TAP_GAP = 1.6      # tap bottom to activ bottom
ROW_GAP = 0.3      # top gate bus to the next row's tap
TRACK = 0.4        # Metal2 track width, as wide as the via pads so that no notch is left between them
P_ROWS = []


def devices(kind, y_act, units, tracks):
    """Place units left to right from X_ROWS; every S/D stripe drops to the Metal2 track of its net.

    units: (w per finger, l, ng, gate, source, drain) with stripes source, drain, source...
    tracks: net -> y of its Metal2 track from the activ bottom (negative: below the activ)
    Returns the row's x extent and its gate fingers (x, half width, bottom, top, gate).
    """
    model = 'pmosHV' if kind == 'p' else 'nmosHV'
    x = X_ROWS + 1.0
    spans = {net: [] for net in tracks}
    fingers = []
    for w, l, ng, gate, source, drain in units:
        cell = pcell(model, w=f'{w * ng:g}u', l=f'{l:g}u', ng=ng)
        bbox = shapes_of(cell, 'activ')
        left = min(b.left for b in bbox)
        trans = place(cell, x - left, y_act)
        stripes = sorted(shapes_of(cell, 'm1', trans), key=lambda b: b.left)
        for k, stripe in enumerate(stripes):
            net = source if k % 2 == 0 else drain
            xc = stripe.center().x
            spans[net].append(xc)
            ty = y_act + tracks[net]
            if ty - 0.2 < stripe.bottom or ty + 0.2 > stripe.top:
                box('m1', stripe.left, min(ty - 0.2, stripe.bottom), stripe.right, max(ty + 0.2, stripe.top))
            via('via1', xc, ty)
        for finger in shapes_of(cell, 'poly', trans):
            fingers.append((finger.center().x, max(finger.width(), 0.3) / 2, finger.bottom, finger.top, gate))
        x += max(b.right for b in bbox) - left + GAP

    for net, ty in tracks.items():
        xt = to_trunk(net, y_act + ty, 'm2')
        box('m2', min(xt, min(spans[net])) - 0.15, y_act + ty - TRACK / 2,
            max(xt, max(spans[net])) + 0.15, y_act + ty + TRACK / 2)
    return X_ROWS + 1.0, x - GAP, fingers


def gate_buses(fingers, gates, bus_y):
    """Each finger's poly runs up or down to the Metal1 bus of its gate, and each bus to its trunk."""
    spans = {gate: [] for gate in gates}
    for xc, half, bottom, top_edge, gate in fingers:
        gy = bus_y[gates.index(gate)]
        if gy > top_edge:
            box('poly', xc - half, top_edge - 0.05, xc + half, gy + 0.15)
        else:
            box('poly', xc - half, gy - 0.15, xc + half, bottom + 0.05)
        pad('cont', xc, gy, 0.08)
        spans[gate].append(xc)
    for gate, gy in zip(gates, bus_y):
        xt = to_trunk(gate, gy, 'm1')
        box('m1', min(xt, min(spans[gate])) - 0.15, gy - 0.13, max(xt, max(spans[gate])) + 0.15, gy + 0.13)


def tap_row(kind, y, first, last):
    tap = pcell('ntap1' if kind == 'p' else 'ptap1', w=f'{snap(last - first + 1.0):g}u', l='1u')
    place(tap, first - 0.5, y)
    to_trunk('vdd' if kind == 'p' else 'vss', y + 0.5, 'm1')


def row(y0, kind, units, tracks, gates, tap=True):
    """One row over its tap (or over the tap of the pair below, with tap=False), gate buses above."""
    depth = max([0.0] + [-t for t in tracks.values()])
    y_act = snap(y0 + TAP_GAP + depth + (0.6 if depth else 0.0))
    height = max(u[0] for u in units)
    first, last, fingers = devices(kind, y_act, units, tracks)
    bus_y = [y_act + height + GATE_STEP * (1 + k) for k in range(len(gates))]
    gate_buses(fingers, gates, bus_y)

    # wells and tap
    top_y = y_act + height + GATE_STEP * (len(gates) + 1)
    box('tgo', first - 0.6, y_act - 0.6, last + 0.6, y_act + height + 0.6)
    if kind == 'p':
        box('psd', first - 0.3, y_act - 0.4, last + 0.3, y_act + height + 0.4)
    if tap:
        tap_row(kind, y0, first, last)
    if kind == 'p':
        P_ROWS.append((y0, top_y + ROW_GAP, last))
    return top_y + ROW_GAP


def pair(y0, lower, upper, gates, bottom_tap):
    """Two NMOS rows of 4 um units facing one band of gate buses, a tap under and over them.

    lower and upper: (units, tracks). Returns the y of the top tap, which the next pair shares.
    """
    y_lower = snap(y0 + TAP_GAP)
    bus_y = [y_lower + 4 + GATE_STEP * (1 + k) for k in range(len(gates))]
    y_upper = y_lower + 4 + GATE_STEP * (len(gates) + 1)
    first, last_lower, fingers = devices('n', y_lower, *lower)
    _, last_upper, upper_fingers = devices('n', y_upper, *upper)

    # a lower finger rising past the bus of the upper finger above it would meet that finger's poly
    for xc, _, _, _, gate in fingers:
        for x_up, _, _, _, gate_up in upper_fingers:
            if abs(x_up - xc) < 1.0 and gate != gate_up and gates.index(gate) >= gates.index(gate_up):
                raise RuntimeError(f'{gate} finger at {xc:.2f} under a {gate_up} finger')
    gate_buses(fingers + upper_fingers, gates, bus_y)

    last = max(last_lower, last_upper)
    box('tgo', first - 0.6, y_lower - 0.6, last + 0.6, y_upper + 4.6)
    if bottom_tap:
        tap_row('n', y0, first, last)
    y_top = y_upper + 4 + TAP_GAP - 1.0
    tap_row('n', y_top, first, last)
    return y_top


# device table: (w per finger, l, ng, gate, source, drain)

N_DUMMY = (4, 6, 1, 'vss', 'vss', 'vss')
P_DUMMY = (4, 1, 1, 'vdd', 'vdd', 'vdd')
VBN = {  # vbn mirror, one 4/6 unit each
    'A': (4, 6, 1, 'vbn', 'vss', 'vbn'),     # M2, diode, 5 units
    'B': (4, 6, 1, 'vbn', 'vss', 'refx'),    # M3, low power, 30 units
    'C': (4, 6, 1, 'vbn', 'vss', 'vbp'),     # M5, 3 units
    'D': (4, 6, 1, 'vbn', 'vss', 'vbpc'),    # M7
    'E': (4, 6, 1, 'vbn', 'vss', 'vabp'),    # M16, 2 units
    'F': (4, 6, 1, 'vbn', 'vss', 'vbpx'),    # M29
    'R': (4, 6, 1, 'ref', 'vbn', 'ref'),     # M1, on top of the diode
}
VBP = {  # vbp mirror and the vbpx copy, one 4/1 unit each
    'A': (4, 1, 1, 'vbp', 'vdd', 'vbp'),     # M6, diode, 3 units
    'B': (4, 1, 1, 'vbp', 'vdd', 'vbnc'),    # M9
    'C': (4, 1, 1, 'vbp', 'vdd', 'vabn'),    # M11, 2 units
    'X': (4, 1, 1, 'vbpx', 'vdd', 'vbpx'),   # M30
}


def units(table, pattern, dummy):
    return [dummy] + [table[letter] for letter in pattern] + [dummy]


# vbn mirror in three pairs of rows, 1:5:30 of M1, M2 and M3 and the outputs about the middle pair
VBN_ROWS = ['BBBBBBB', 'BBBABBBB', 'BACFRAB', 'CAEDEAC', 'BBBBBBB', 'BBBBBBB']
assert ''.join(VBN_ROWS).count('B') == 30 and ''.join(VBN_ROWS).count('A') == 5


def vbn_row(pattern):
    nets = {VBN[letter][5] for letter in pattern} | {VBN[letter][4] for letter in pattern}
    order = [net for net in ('vss', 'refx', 'vbn', 'vbp', 'vbpc', 'vabp', 'vbpx', 'ref') if net in nets]
    return units(VBN, pattern, N_DUMMY), {net: 0.3 + 0.65 * k for k, net in enumerate(order)}


y = 0.0
for k in range(0, len(VBN_ROWS), 2):
    lower, upper = VBN_ROWS[k], VBN_ROWS[k + 1]
    gates = ['ref', 'vbn', 'vss'] if 'R' in lower else ['vss', 'vbn']
    y = pair(y, vbn_row(lower), vbn_row(upper), gates, bottom_tap=(k == 0))

# vbnc diode and its fast-mode part, the low-power switch, the vabn stack and the power-down pulls
y = row(y, 'n', [(1.3, 20, 1, 'vbnc', 'vss', 'vbnc'),       # M10
                 (1.05, 20, 1, 'vbnc', 'vss', 'bncx'),      # M19
                 (1, 0.45, 1, 'modeq', 'bncx', 'vbnc'),     # M20
                 (0.3, 0.45, 1, 'off', 'vss', 'vbnc'),      # M24
                 (2, 0.45, 1, 'modeqb', 'refx', 'vbn'),     # M4
                 (0.3, 0.45, 1, 'off', 'vss', 'vbn'),       # M23
                 (2, 1, 1, 'vabn', 'sn', 'vabn'),           # M12
                 (1.6, 0.6, 1, 'sn', 'vss', 'sn'),          # M13
                 (0.3, 0.45, 1, 'off', 'vss', 'vabn')],     # M25
        {'vss': 0.3, 'vbnc': 1.0, 'bncx': 1.65, 'refx': -0.6, 'vbn': -1.25, 'sn': -1.9, 'vabn': -2.55},
        ['vbnc', 'modeq', 'off', 'modeqb', 'vabn', 'sn'], tap=False)
y += 2.0

# every PMOS in one row: vbp mirror with the vbpx copy, the vabp stack, vbpc diode, switches and pulls
y = row(y, 'p', units(VBP, 'CAXABAC', P_DUMMY)
        + [(4.8, 0.6, 1, 'sp', 'vdd', 'sp'),            # M14
           (4, 1, 1, 'vabp', 'sp', 'vabp'),             # M15
           (0.6, 0.4, 1, 'offb', 'vdd', 'vabp'),        # M28
           (1.3, 12, 1, 'vbpc', 'vdd', 'vbpc'),         # M8
           (1.3, 12, 1, 'vbpc', 'vdd', 'bpcx'),         # M17
           (1, 0.4, 1, 'modeqb', 'bpcx', 'vbpc'),       # M18
           (0.6, 0.4, 1, 'offb', 'vdd', 'vbpc'),        # M27
           (0.6, 0.4, 1, 'offb', 'vdd', 'vbp'),         # M26
           (2, 0.4, 1, 'offb', 'vdd', 'ibias'),         # M22
           (4, 0.4, 1, 'off', 'ibias', 'ref')],         # M21
        {'vdd': 0.3, 'vbp': 0.95, 'vbnc': 1.6, 'vabn': 2.25, 'vbpx': 2.9, 'sp': 3.55, 'vabp': 4.2,
         'vbpc': -0.6, 'bpcx': -1.25, 'ibias': -1.9, 'ref': -2.55},
        ['vbp', 'vbpx', 'vdd', 'sp', 'vabp', 'vbpc', 'modeqb', 'offb', 'off'])

for bottom, top_edge, last in P_ROWS:
    box('nwell', X_ROWS - 0.5, bottom - 0.6, last + 1.5, top_edge - 0.4)


# trunks and labels

PORTS = ['vdd', 'vss', 'ibias', 'modeq', 'modeqb', 'off', 'offb', 'vbp', 'vbpc', 'vbn', 'vbnc', 'vabp',
         'vabn', 'vbpx']
for net, ys in TRUNK_Y.items():
    if not ys:
        raise RuntimeError(f'trunk {net} has no connection')
    x = TRUNK_X[net]
    half = 0.5 if net in WIDE else 0.2
    box('m3', x - half, min(ys) - 0.2, x + half, max(ys) + 0.2)
    if net in PORTS:
        yl = max(ys)
        box('m3pin', x - half, yl - 0.2, x + half, yl + 0.2)
        top.shapes(LAYER['m3pin']).insert(pya.DText(net, pya.DTrans(x, yl)))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
box_um = top.dbbox()
print(f'wrote {OUT}: {box_um.width():.1f} x {box_um.height():.1f} um, {box_um.width() * box_um.height():.0f} um2')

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


def row(y0, kind, units, tracks, gates):
    """Place units left to right; every S/D stripe drops to the Metal2 track of its net, gates to Metal1 buses above.

    units: (w per finger, l, ng, gate, source, drain) with stripes source, drain, source...
    tracks: net -> y of its Metal2 track from the activ bottom (negative: below the activ)
    gates: gate nets from the lowest bus up
    """
    model = 'pmosHV' if kind == 'p' else 'nmosHV'
    depth = max([0.0] + [-t for t in tracks.values()])
    y_tap = y0
    y_act = snap(y0 + TAP_GAP + depth + (0.6 if depth else 0.0))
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
        fingers = sorted(shapes_of(cell, 'poly', trans), key=lambda b: b.left)
        for k, stripe in enumerate(stripes):
            net = source if k % 2 == 0 else drain
            xc = stripe.center().x
            spans[net].append(xc)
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
        box('m2', min(xt, min(spans[net])) - 0.15, y_act + ty - TRACK / 2,
            max(xt, max(spans[net])) + 0.15, y_act + ty + TRACK / 2)
    for k, gate in enumerate(gates):
        gy = y_act + height + GATE_STEP * (1 + k)
        xt = to_trunk(gate, gy, 'm1')
        box('m1', min(xt, min(spans[gate])) - 0.15, gy - 0.13, max(xt, max(spans[gate])) + 0.15, gy + 0.13)

    # wells and tap
    top_y = y_act + height + GATE_STEP * (len(gates) + 1)
    box('tgo', first - 0.6, y_act - 0.6, last + 0.6, y_act + height + 0.6)
    if kind == 'p':
        box('psd', first - 0.3, y_act - 0.4, last + 0.3, y_act + height + 0.4)
    tap = pcell('ntap1' if kind == 'p' else 'ptap1', w=f'{snap(last - first + 1.0):g}u', l='1u')
    place(tap, first - 0.5, y_tap)
    supply = 'vdd' if kind == 'p' else 'vss'
    to_trunk(supply, y_tap + 0.5, 'm1')
    if kind == 'p':
        P_ROWS.append((y0, top_y + ROW_GAP, last))
    return top_y + ROW_GAP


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


# vbn mirror in four rows, 1:5:30 of M1, M2 and M3 and the outputs spread about the middle
VBN_ROWS = ['BBBBBBBBBBB', 'BBACEDECABB', 'BBACFARABB', 'BBBBBBBBBBB']
for pattern in VBN_ROWS:
    assert len(pattern) in (10, 11)
assert ''.join(VBN_ROWS).count('B') == 30 and ''.join(VBN_ROWS).count('A') == 5

y = 0.0
for pattern in VBN_ROWS:
    nets = {VBN[letter][5] for letter in pattern} | {VBN[letter][4] for letter in pattern}
    order = [net for net in ('vss', 'refx', 'vbn', 'vbp', 'vbpc', 'vabp', 'vbpx', 'ref') if net in nets]
    tracks = {net: 0.3 + 0.65 * k for k, net in enumerate(order)}
    gates = ['vbn', 'ref', 'vss'] if 'R' in pattern else ['vbn', 'vss']
    y = row(y, 'n', units(VBN, pattern, N_DUMMY), tracks, gates)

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
        ['vbnc', 'modeq', 'off', 'modeqb', 'vabn', 'sn'])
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

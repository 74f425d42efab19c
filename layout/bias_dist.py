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


# trunks: one vertical Metal3 line per net, over the rows; tracks of one row only need none

TRUNK_X = dict(zip(['vss', 'vbn', 'ref', 'refx', 'vbp', 'vbpc', 'vbpx', 'vbnc', 'vabn', 'sn', 'ibias',
                    'modeq', 'modeqb', 'off', 'offb', 'vdd', 'vabp', 'sp'],
                   [0.8, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16.2, 46, 54]))
WIDE = ('vdd', 'vss')
TRUNK_Y = {net: [] for net in TRUNK_X}


def to_trunk(net, y, layer):
    x = TRUNK_X[net]
    if layer == 'm1':
        via('via1', x, y)
    via('via2', x, y)
    TRUNK_Y[net].append(y)
    return x


# transistor rows

X0 = 0.6           # first activ
GAP = 0.3          # activ to activ where two units share no stripe
STEP = 0.6         # gate bus pitch, and first bus to activ
TRACK = 0.4        # Metal2 track width, as wide as the via pads so that no notch is left between them
TAP_GAP = 0.6      # tap to activ: pSD.j1 asks 0.4 from the tap's pSD to an NMOS gate
TRACK_PITCH = 0.65
M2_SPANS = []


def stripe_track(stripe, ty, net, spans):
    if ty - 0.2 < stripe.bottom or ty + 0.2 > stripe.top:
        box('m1', stripe.left, min(ty - 0.2, stripe.bottom), stripe.right, max(ty + 0.2, stripe.top))
    via('via1', stripe.center().x, ty)
    spans[net].append(stripe.center().x)


def devices(kind, y_act, items, tracks, rail, tie_y):
    """Place items left to right from X0, each next to the last and on its last stripe where they share it.

    items: (w per finger, l, ng, gate, stripe nets left to right); gate None is a dummy tied to the rail
    tracks: net -> y of its Metal2 track above the activ bottom
    tie_y: y where the rail stripes end and the dummies' gates meet them, at the tap
    Returns the last activ edge and the gate fingers (x, bottom, top, gate).
    """
    model = 'pmosHV' if kind == 'p' else 'nmosHV'
    x = X0
    last = None
    spans = {net: [] for net in tracks}
    fingers = []
    for w, l, ng, gate, nets in items:
        assert len(nets) == ng + 1
        cell = pcell(model, w=f'{snap(w * ng):g}u', l=f'{l:g}u', ng=ng)
        activ = max(shapes_of(cell, 'activ'), key=lambda b: b.width())
        if last is not None:
            shared = last[0] == nets[0] and abs(last[1] - w) < 1e-6
            x = last[2] - 0.3 if shared else last[2] + GAP
        trans = place(cell, x - activ.left, y_act)
        stripes = sorted(shapes_of(cell, 'm1', trans), key=lambda b: b.left)
        for stripe, net in zip(stripes, nets):
            if net == rail:
                box('m1', stripe.left, min(stripe.bottom, tie_y), stripe.right, max(stripe.top, tie_y))
            else:
                stripe_track(stripe, y_act + tracks[net], net, spans)
        polys = sorted(shapes_of(cell, 'poly', trans), key=lambda b: b.left)
        for poly in polys:
            if gate is None:
                tie(poly, tie_y, stripes)
            else:
                fingers.append((poly.center().x, poly.bottom, poly.top, gate))
        end = x + activ.width()
        last = (nets[-1], w, end)

    for net, ty in tracks.items():
        if not spans[net]:
            raise RuntimeError(f'track {net} has no stripe')
        reach = spans[net] + ([to_trunk(net, y_act + ty, 'm2')] if net in TRUNK_X else [])
        x1, x2 = min(reach) - 0.2, max(reach) + 0.2
        for y2, a, b, other in M2_SPANS:
            if abs(y2 - (y_act + ty)) < 0.6 and a < x2 + 0.21 and x1 < b + 0.21:
                raise RuntimeError(f'Metal2 tracks of {net} and {other} meet at y {y_act + ty:.2f}')
        M2_SPANS.append((y_act + ty, x1, x2, net))
        box('m2', x1, y_act + ty - TRACK / 2, x2, y_act + ty + TRACK / 2)
    return last[2], fingers


def tie(poly, tie_y, stripes):
    """A dummy's gate runs out on the tap side and over to its left stripe; both its stripes are on the rail."""
    xc = poly.center().x
    up = tie_y > poly.top
    yc = poly.top - 0.18 + TAP_GAP / 2 if up else poly.bottom + 0.18 - TAP_GAP / 2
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
        xt = to_trunk(gate, gy, 'm1')
        box('m1', min(xt, min(spans[gate])) - 0.2, gy - 0.13, max(xt, max(spans[gate])) + 0.2, gy + 0.13)


def tap_row(kind, y):
    tap = pcell('ntap1' if kind == 'p' else 'ptap1', w=f'{snap(WIDTH - 0.2):g}u', l='1u')
    place(tap, 0.1, y)
    to_trunk('vdd' if kind == 'p' else 'vss', y + 0.5, 'm1')


def height(items):
    return max(w for w, *_ in items)


def pair(y0, lower, upper, gates):
    """Two NMOS rows facing one band of gate buses, a tap under and over them.

    lower and upper: (items, tracks); gates: bus nets from the lower row up. Returns the top tap's y.
    """
    (low_items, low_tracks), (up_items, up_tracks) = lower, upper
    low_h, up_h = height(low_items), height(up_items)
    depth = max([0.0] + [-t for t in low_tracks.values()])
    y_low = snap(max(y0 + 1.0 + TAP_GAP, y0 + 1.4 + depth))
    reach = max(low_tracks.values()) + 0.51
    bus_y = {gate: snap(y_low + max(low_h + STEP, reach) + STEP * k) for k, gate in enumerate(gates)}
    y_up = max(bus_y.values()) + STEP
    y_top = snap(y_up + up_h + TAP_GAP)
    assert all(0.3 <= t <= up_h - 0.3 for t in up_tracks.values())

    last_low, low_fingers = devices('n', y_low, low_items, low_tracks, 'vss', y0 + 0.5)
    last_up, up_fingers = devices('n', y_up, up_items, up_tracks, 'vss', y_top + 0.5)
    for xc, _, _, gate in low_fingers:
        for x_up, _, _, gate_up in up_fingers:
            if abs(x_up - xc) < 0.8 and gate != gate_up and gates.index(gate) >= gates.index(gate_up):
                raise RuntimeError(f'{gate} finger at {xc:.2f} under a {gate_up} finger')
    gate_buses(low_fingers + up_fingers, bus_y)

    # one ThickGateOx over both rows, wider than the taps and meeting them where they are near
    tgo_bottom = y_low - 0.52 if y_low - 0.52 >= y0 + 1.27 else y0 + 1.0
    box('tgo', 0.0, tgo_bottom, WIDTH, y_top)
    if max(last_low, last_up) > WIDTH - 0.6:
        raise RuntimeError(f'rows at {y0:.2f} end at {last_low:.2f} and {last_up:.2f}, past the taps')
    tap_row('n', y_top)
    return y_top


def pmos_row(y0, items, tracks, gates):
    """The PMOS row over the last NMOS tap: gate buses below it, its tracks and the ntap above."""
    row_h = height(items)
    bus_y = {gate: snap(y0 + 1.0 + STEP * (1 + k)) for k, gate in enumerate(gates)}
    y_act = max(bus_y.values()) + STEP + 0.1
    y_tap = snap(y_act + max(row_h + 0.9, max(tracks.values()) + 0.45))
    last, fingers = devices('p', y_act, items, tracks, 'vdd', y_tap + 0.5)
    gate_buses(fingers, bus_y)

    box('tgo', X0 - 0.27, y_act - 0.62, last + 0.27, y_act + row_h + 0.62)
    if last > WIDTH - 0.6:
        raise RuntimeError(f'PMOS row ends at {last:.2f}, past the tap')
    box('psd', X0 - 0.3, y_act - 0.4, last + 0.3, y_act + row_h + 0.4)
    tap_row('p', y_tap)
    box('nwell', 0.0, y_act - 0.62, WIDTH, y_tap + 1.24)
    return y_tap + 1.24


# device lists: (w per finger, l, ng, gate, stripe nets left to right)

WIDTH = 54.6


def out(drain, flip=False):
    """One 4/6 unit of the vbn mirror: M2 (drain vbn), M5, M7, M16 or M29."""
    return (4, 6, 1, 'vbn', [drain, 'vss'] if flip else ['vss', drain])


def m3(fingers, start='vss'):
    other = 'refx' if start == 'vss' else 'vss'
    return (4.05, 3, fingers, 'vbn', [start if k % 2 == 0 else other for k in range(fingers + 1)])


# Row-end dummies are 1 um long. They give the end fingers a neighbour gate and diffusion at the
# row's pitch, and a dummy as long as the units at every row end would not fit the area budget.
def dummy(rail, w=4):
    return (w, 1, 1, None, [rail, rail])


def vbn_tracks(items):
    """One Metal2 track for each net of a vbn mirror row, in a fixed order up from the activ bottom."""
    nets = {net for item in items for net in item[4]}
    order = [net for net in ('refx', 'vbn', 'vbp', 'vbpc', 'vabp', 'vbpx', 'ref') if net in nets]
    return {net: 0.3 + TRACK_PITCH * k for k, net in enumerate(order)}


M1 = (4, 6, 1, 'ref', ['vbn', 'ref'])

# vbnc diode and its fast-mode part, power-down pulls, low-power switch, vabn stack
MISC = [(1.3, 20, 1, 'vbnc', ['vss', 'vbnc']),          # M10
        (0.3, 0.45, 1, 'off', ['vbnc', 'vss']),          # M24
        (0.3, 0.45, 1, 'off', ['vss', 'vbn']),           # M23
        (2, 0.45, 1, 'modeqb', ['vbn', 'refx']),         # M4
        (1, 0.45, 1, 'modeq', ['vbnc', 'bncx']),         # M20
        (1.05, 20, 1, 'vbnc', ['bncx', 'vss']),         # M19
        (0.3, 0.45, 1, 'off', ['vss', 'vabn']),          # M25
        (2, 1, 1, 'vabn', ['vabn', 'sn']),               # M12
        (1.6, 0.6, 1, 'sn', ['sn', 'vss'])]              # M13

# vbn mirror: the diode's five units spread over two rows among the outputs and M1, M3 beside them
# and in the row above
CORE_LOW = ([dummy('vss'), out('vabp'), out('vabp', True), out('vbn'), M1]
            + [out('vbpc', True), out('vbn'), out('vbn', True)]
            + [m3(1, 'refx'), dummy('vss', 4.05)])
CORE_HIGH = ([dummy('vss', 4.05), m3(2)]
             + [out('vbn'), out('vbn', True), out('vbp')]
             + [out('vbpx', True), out('vbp'), out('vbp', True)]
             + [m3(1, 'refx'), dummy('vss', 4.05)])
M3_ROW = [dummy('vss', 4.05), m3(14), dummy('vss', 4.05)]
assert sum(item[2] for item in CORE_LOW + CORE_HIGH + M3_ROW if item[1] == 3) == 18

# vbp mirror with the vbpx copy, then the vbpc diodes, switches, pulls and the vabp stack
PMOS = [dummy('vdd'),
        (4, 1, 1, 'vbp', ['vdd', 'vbnc']),            # M9
        (4, 1, 1, 'vbp', ['vabn', 'vdd']),            # M11
        (4, 1, 1, 'vbp', ['vdd', 'vbp']),             # M6
        (4, 1, 1, 'vbp', ['vbp', 'vdd']),             # M6
        (4, 1, 1, 'vbp', ['vdd', 'vabn']),            # M11
        (4, 1, 1, 'vbp', ['vbp', 'vdd']),             # M6
        (4, 1, 1, 'vbpx', ['vdd', 'vbpx']),           # M30
        (1.3, 12, 1, 'vbpc', ['vbpc', 'vdd']),        # M8
        (1.3, 12, 1, 'vbpc', ['vdd', 'bpcx']),        # M17
        (1, 0.4, 1, 'modeqb', ['bpcx', 'vbpc']),      # M18
        (0.6, 0.4, 1, 'offb', ['vbpc', 'vdd']),       # M27
        (0.6, 0.4, 1, 'offb', ['vdd', 'vbp']),        # M26
        (0.6, 0.4, 1, 'offb', ['vabp', 'vdd']),       # M28
        (2, 0.4, 1, 'offb', ['vdd', 'ibias']),        # M22
        (4, 0.4, 1, 'off', ['ibias', 'ref']),         # M21
        (4.8, 0.6, 1, 'sp', ['vdd', 'sp']),           # M14
        (4, 1, 1, 'vabp', ['sp', 'vabp'])]            # M15

y = 0.0
tap_row('n', y)
y = pair(y, (MISC, {'vbnc': 0.3, 'bncx': 0.95, 'refx': 1.6, 'sn': 2.25, 'vbn': -0.6, 'vabn': -1.25}),
         (CORE_LOW, vbn_tracks(CORE_LOW)),
         ['vbnc', 'modeq', 'off', 'modeqb', 'vabn', 'sn', 'vbn', 'ref'])
y = pair(y, (CORE_HIGH, vbn_tracks(CORE_HIGH)), (M3_ROW, vbn_tracks(M3_ROW)), ['vbn'])

# sp and vabp keep to the right end of the row, so they share the levels of vbnc and vabn
y = pmos_row(y, PMOS, {'vbnc': 0.3, 'vabn': 0.95, 'vbp': 1.6, 'vbpx': 2.25, 'vbpc': 2.9, 'bpcx': 3.55,
                       'ibias': 4.2, 'ref': 4.85, 'sp': 0.3, 'vabp': 0.95},
             ['vbp', 'vbpx', 'vbpc', 'modeqb', 'offb', 'off', 'sp', 'vabp'])


# trunks and labels

PORTS = ['vdd', 'vss', 'ibias', 'modeq', 'modeqb', 'off', 'offb', 'vbp', 'vbpc', 'vbn', 'vbnc', 'vabp',
         'vabn', 'vbpx']
# every port's trunk runs on to an edge, ibias to the bottom and the rest to the top
Y_BOTTOM, Y_TOP = top.dbbox().bottom, top.dbbox().top
for net, ys in TRUNK_Y.items():
    if not ys:
        raise RuntimeError(f'trunk {net} has no connection')
    x = TRUNK_X[net]
    half = 0.5 if net in WIDE else 0.2
    low, high = min(ys) - 0.2, max(ys) + 0.2
    if net in PORTS:
        if net == 'ibias':
            low, yl = Y_BOTTOM, Y_BOTTOM + 0.2
        else:
            high, yl = Y_TOP, Y_TOP - 0.2
        box('m3pin', x - half, yl - 0.2, x + half, yl + 0.2)
        top.shapes(LAYER['m3pin']).insert(pya.DText(net, pya.DTrans(x, yl)))
    box('m3', x - half, low, x + half, high)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
box_um = top.dbbox()
print(f'wrote {OUT}: {box_um.width():.1f} x {box_um.height():.1f} um, {box_um.width() * box_um.height():.0f} um2')

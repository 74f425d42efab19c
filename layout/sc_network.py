# sc_network layout: the switch array under a row of five MIM units (dummy, Cint, Cs, Cint, dummy)
# run: klayout -zz -r layout/sc_network.py (KLAYOUT_PATH at the kit's klayout folder)
import os
import pya

OUT = 'build/gds/sc_network.gds'

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('sc_network')

LAYER = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'm1': (8, 0), 'm1pin': (8, 2), 'm2': (10, 0),
    'via1': (19, 0), 'via2': (29, 0), 'm3': (30, 0), 'm3pin': (30, 2), 'nwell': (31, 0),
    'tgo': (44, 0), 'via3': (49, 0), 'm4': (50, 0), 'm4pin': (50, 2), 'via4': (66, 0),
    'm5': (67, 0), 'topvia1': (125, 0), 'tm1': (126, 0)}.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                             snap(max(x1, x2)), snap(max(y1, y2))))


def pad(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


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


CUTS = {'via1': ('m1', 'm2'), 'via2': ('m2', 'm3'), 'via3': ('m3', 'm4'), 'via4': ('m4', 'm5')}


def via(name, x, y):
    lower, upper = CUTS[name]
    pad(name, x, y, 0.095)
    pad(lower, x, y, 0.2)
    pad(upper, x, y, 0.2)


def stack(x, y, low, high):
    for name in ['via1', 'via2', 'via3', 'via4'][low - 1:high - 1]:
        via(name, x, y)


def column(layer, x, y1, y2):
    box(layer, x - 0.15, y1 - 0.15, x + 0.15, y2 + 0.15)


def pin(layer, net, x, y):
    pad(layer + 'pin', x, y, 0.15)
    top.shapes(LAYER[layer + 'pin']).insert(pya.DText(net, pya.DTrans(snap(x), snap(y))))


# capacitor row

UNIT = 25.76
PLATE = 0.6            # bottom plate (Metal5) beyond the MIM
Y_CAP = 13.2
ROW = ['dummy', 'cint', 'cs', 'cint', 'dummy']
# bottom plate to bottom plate: Cs stands further from the Cint units, whose top plates on vg
# would otherwise pick up its bottom plate's swing
GAPS = [1.2, 3.6, 3.6, 1.2]
CAP_X = [PLATE + k * (UNIT + 2 * PLATE) + sum(GAPS[:k]) for k in range(len(ROW))]
WIDTH = CAP_X[-1] + UNIT + PLATE

Y_ISLAND = Y_CAP - 2.4   # topvia1 and via4 on the islands and tabs below each unit
Y_TURN = Y_CAP - 3.6     # Metal3 to Metal4 for top and bot, and bot's jog to Cs

# vg joins both Cint units, Sr, S4 and xcomp on TopMetal1 over the switch array, far above
# every other net
Y_VG = 7.32
VG_HALF = 0.82


def top_plate_island(x):
    """Top plate (TopMetal1) brought down past the bottom plate to a Metal5 island at x."""
    box('tm1', x - 0.82, Y_ISLAND - 1.0, x + 0.82, Y_CAP + 2.0)
    pad('topvia1', x, Y_ISLAND, 0.21)
    pad('m5', x, Y_ISLAND, 0.5)
    via('via4', x, Y_ISLAND)


def bottom_plate_tab(x):
    box('m5', x - 0.5, Y_ISLAND - 0.5, x + 0.5, Y_CAP - PLATE)
    via('via4', x, Y_ISLAND)


unit = pcell('cmim', w=f'{UNIT}u', l=f'{UNIT}u')
for x in CAP_X:
    place(unit, x, Y_CAP)

# dummies: both plates on vss through one tab at the cell's edge
X_DUMMY = [1.2, WIDTH - 1.2]
for xs in X_DUMMY:
    bottom_plate_tab(xs)
    box('tm1', xs - 0.82, Y_ISLAND - 1.0, xs + 0.82, Y_CAP + 2.0)
    pad('topvia1', xs, Y_ISLAND, 0.21)

# Cint1's top plate joins vg at its right edge, so that vg's line starts clear of S1 and S3
X_CINT = [(CAP_X[1] + UNIT - 1.5, CAP_X[1] + 13.24), (CAP_X[3] + 6.0, CAP_X[3] + 9.3)]
X_CS_BOT = CAP_X[2] + 2.0
X_CS_TOP = CAP_X[2] + 12.7
for x_vg, x_out in X_CINT:
    box('tm1', x_vg - 0.82, Y_VG, x_vg + 0.82, Y_CAP + 2.0)
    bottom_plate_tab(x_out)
bottom_plate_tab(X_CS_BOT)
top_plate_island(X_CS_TOP)
for x in (X_CS_BOT, X_CS_TOP):
    box('m4', x - 0.15, Y_TURN - 0.2, x + 0.15, Y_ISLAND + 0.2)
    via('via3', x, Y_TURN)


# switch array: each switch one NMOS and one PMOS of many fingers, in pairs [Xn Xp | Yp Yn]
# that share an NWell; S/D stripes go to two Metal2 tracks below the active, gates to Metal1
# buses above it, and Metal3 columns take the nets up to the capacitors or down to the pins

Y_JOIN = {'p2e': 0.6, 'p2eb': 1.2}   # phase lines used by two switches, joined at the bottom
Y_TAP = 1.8
Y_OUT = -1.0      # Metal4: out below the array, away from vg's track
Y_EDGE = Y_OUT - 0.2
Y_ACT = 4.6
TRACK = {'A': Y_ACT - 0.6, 'B': Y_ACT - 1.3, 'C': Y_ACT + 1.45}
Y_NTAP = 7.4

# name, fingers, stripe nets from the first (alternating), NMOS gate, PMOS gate
SWITCHES = {
    'S1': (12, ('vin', 'bot'), 'p1', 'p1b'),
    'S3': (12, ('vref', 'bot'), 'p2', 'p2b'),
    'ST': (1, ('bot', 'top'), None, 'vdd'),   # Sr's twin across Cs, a PMOS held off
    'S2': (4, ('vcm', 'top'), 'p1e', 'p1eb'),
    'S4': (12, ('top', 'vg'), 'p2e', 'p2eb'),
    'S4D': (7, ('vg', 'vg'), 'p2eb', 'p2e'),   # S4's dummies, source and drain on vg
    'SR': (3, ('vg', 'out'), 'sr', 'srb'),
}

# Sr takes out above its active, so that its out stripes run beside vg's only over the
# channel: below it they added about 0.8 fF across Cint
NET_TRACK = {'vin': 'A', 'vref': 'A', 'vcm': 'A', 'vg': 'A', 'bot': 'B', 'top': 'B', 'out': 'C'}
TWIN_TRACK = {'top': 'A'}

# left to right; a PMOS next to an NMOS crosses an NWell edge
ORDER = [('S1', 'n'), ('S1', 'p'), ('S3', 'p'), ('S3', 'n'), ('ST', 'p'),
         ('S2', 'n'), ('S2', 'p'), ('S4', 'p'), ('S4', 'n'),
         ('S4D', 'n'), ('S4D', 'p'), ('SR', 'p'), ('SR', 'n')]
SPUR = 4.0
PAIR_STARTS = {('S2', 'n'), ('S4D', 'n')}

N_TO_WELL = 1.8        # NMOS active to the PMOS active across the NWell edge
GAP = 0.8              # active to active in one well
PAIR_GAP = 1.2


def track_of(name, net):
    return TWIN_TRACK.get(net, NET_TRACK[net]) if name == 'ST' else NET_TRACK[net]


spans = {}
devices = {}
wells = []
x = 2.5
previous = None
for name, kind in ORDER:
    fingers, nets, gate_n, gate_p = SWITCHES[name]
    w = 0.3 if kind == 'n' else 1.0
    cell = pcell('nmosHV' if kind == 'n' else 'pmosHV', w=f'{w * fingers:g}u',
                 l='0.45u' if kind == 'n' else '0.4u', ng=fingers)
    if previous is not None:
        x += N_TO_WELL if kind != previous else GAP
        if (name, kind) in PAIR_STARTS:
            x += PAIR_GAP - GAP
    if kind == 'p' and previous != 'p':
        wells.append([x, None])
    trans = place(cell, x, Y_ACT)
    stripes = sorted(shapes_of(cell, 'm1', trans), key=lambda b: b.left)
    stripes = [s for s in stripes if s.height() >= w - 0.01]
    fingers_x = sorted(b.center().x for b in shapes_of(cell, 'poly', trans) if b.height() > w)
    for k, stripe in enumerate(stripes):
        net = nets[k % 2]
        track = track_of(name, net)
        ty = TRACK[track]
        box('m1', stripe.left, min(ty - 0.2, stripe.bottom), stripe.right, max(ty + 0.2, stripe.top))
        via('via1', stripe.center().x, ty)
        spans.setdefault((net, track), []).append(stripe.center().x)
    gate_y = Y_ACT + w + 0.6
    if any(NET_TRACK[net] == 'C' for net in nets):
        gate_y = TRACK['C'] + 0.65
    for xc in fingers_x:
        half = 0.225 if kind == 'n' else 0.2
        box('poly', xc - half, Y_ACT + w, xc + half, gate_y + 0.15)
        pad('cont', xc, gate_y, 0.08)
    box('m1', fingers_x[0] - 0.15, gate_y - 0.13, fingers_x[-1] + 0.15, gate_y + 0.13)
    right_edge = max(b.right for b in shapes_of(cell, 'activ', trans))
    devices[(name, kind)] = (x, fingers_x[0], gate_y, gate_n if kind == 'n' else gate_p)
    if kind == 'p':
        wells[-1][1] = right_edge
    x = right_edge
    previous = kind
X_ARRAY_END = x + PAIR_GAP

# thick gate oxide over the band, NWell and ntap per pair, ptap along the bottom
first_x = devices[('S1', 'n')][0]
box('tgo', first_x - 0.7, Y_ACT - 0.7, X_ARRAY_END, Y_ACT + 1.7)
for lo, hi in wells:
    box('nwell', lo - 0.62, Y_ACT - 0.62, hi + 0.62, Y_NTAP + 1.24)
    place(pcell('ntap1', w=f'{snap(hi - lo):g}u', l='1u'), lo, Y_NTAP)
box('m1', first_x - 1.0, Y_NTAP + 0.2, X_ARRAY_END - 0.5, Y_NTAP + 0.8)
place(pcell('ptap1', w=f'{snap(WIDTH - 1.0):g}u', l='1u'), 0.5, Y_TAP)


# columns: (switch, device, offset from the device's first gate, net, track or 'gate', up or down)
COLUMNS = [
    ('S1', 'n', 0.0, 'p1', 'gate', 'down'), ('S1', 'n', 0.8, 'vin', 'A', 'down'),
    ('S1', 'p', 0.0, 'p1b', 'gate', 'down'),
    ('S3', 'p', 0.0, 'p2b', 'gate', 'down'),
    ('S3', 'n', 0.0, 'p2', 'gate', 'down'), ('S3', 'n', 0.8, 'vref', 'A', 'down'),
    ('S3', 'n', 8.0, 'bot', 'B', 'up'),
    ('ST', 'p', 0.4, 'top', 'A', 'twin'),
    ('S2', 'n', 0.0, 'p1e', 'gate', 'down'), ('S2', 'n', 0.8, 'vcm', 'A', 'down'),
    ('S2', 'p', 0.0, 'p1eb', 'gate', 'down'),
    ('S4', 'p', 0.0, 'p2eb', 'gate', 'down'),
    ('S4', 'n', 0.0, 'p2e', 'gate', 'down'),
    ('S4D', 'n', 0.0, 'p2eb', 'gate', 'down'),
    ('S4D', 'p', 0.0, 'p2e', 'gate', 'down'),
    ('SR', 'p', 0.0, 'srb', 'gate', 'down'),
    ('SR', 'n', 0.0, 'sr', 'gate', 'down'), ('SR', 'p', 0.8, 'out', 'C', 'low'),
    ('SR', 'n', 1.6, 'vg', 'A', 'up'),
]
PINS_BELOW = ['p1', 'vin', 'p1b', 'p2b', 'p2', 'vref', 'p1e', 'vcm', 'p1eb', 'p2eb', 'p2e', 'srb', 'sr']
column_x = {}
for name, kind, offset, net, origin, way in COLUMNS:
    _, gate_x, gate_y, gate_net = devices[(name, kind)]
    xc = gate_x + offset
    if origin == 'gate':
        if net != gate_net:
            raise RuntimeError(f'column {net} on the gate of {name} {kind}, which is {gate_net}')
        y0 = gate_y
        via('via1', xc, y0)
        via('via2', xc, y0)
    else:
        y0 = TRACK[origin]
        via('via2', xc, y0)
        spans[(net, origin)].append(xc)
    if way == 'low':
        column('m3', xc, Y_OUT, y0)
    if way == 'down':
        column('m3', xc, Y_EDGE + 0.15, y0)
        if net in Y_JOIN:
            via('via2', xc, Y_JOIN[net])
    column_x.setdefault(net, []).append(xc)

# Metal2 tracks, as tall as the via pads so that no notch forms between them; Sr's twin has
# a piece of top of its own on track A
for (net, track), xs in spans.items():
    ty = TRACK[track]
    box('m2', min(xs) - 0.2, ty - 0.2, max(xs) + 0.2, ty + 0.2)
for track in TRACK:
    pieces = sorted((min(xs), max(xs), key[0]) for key, xs in spans.items() if key[1] == track)
    for (_, end, a), (start, _, b) in zip(pieces, pieces[1:]):
        if start - end < 0.7:
            raise RuntimeError(f'tracks of {a} and {b} meet')

for net, y in Y_JOIN.items():
    xs = column_x[net]
    box('m2', min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)

# A Metal3 spur of p2e over vg's track along the NMOS dummies adds about 0.1 fF from p2e to
# vg, which trims the charge that S4's opening leaves on Cint (hold_step at ff_hot)
x_spur = column_x['p2e'][1]
box('m3', x_spur - SPUR, TRACK['A'] - 0.15, x_spur + 0.15, TRACK['A'] + 0.15)

# nets up to the capacitor row
# Sr's twin: its PMOS gate rises on Metal1 to the vdd rail, and its piece of top joins the
# top plate's column on a Metal3 line low in the array, far from bot's jog
_, gate_x, gate_y, _ = devices[('ST', 'p')]
box('m1', gate_x - 0.13, gate_y, gate_x + 0.13, Y_NTAP + 0.5)
x_twin = column_x['top'][0]
Y_TWIN = Y_NTAP - 0.4
column('m3', x_twin, TRACK['A'], Y_TWIN)
box('m3', x_twin - 0.15, Y_TWIN - 0.15, X_CS_TOP + 0.15, Y_TWIN + 0.15)

x_bot = column_x['bot'][0]
column('m3', x_bot, TRACK['B'], Y_TURN)
box('m3', x_bot - 0.15, Y_TURN - 0.15, X_CS_BOT + 0.15, Y_TURN + 0.15)
column('m3', X_CS_TOP, TRACK['B'], Y_TURN)
via('via2', X_CS_TOP, TRACK['B'])
# out from both Cint units and Sr
x_out = column_x['out'][0]
for _, x_tab in X_CINT:
    column('m4', x_tab, Y_OUT, Y_ISLAND)
via('via3', x_out, Y_OUT)
box('m4', X_CINT[0][1] - 0.2, Y_OUT - 0.2, max(X_CINT[1][1], x_out) + 0.2, Y_OUT + 0.2)
x_vg = column_x['vg'][0]
column('m3', x_vg, TRACK['A'], Y_VG)
stack(x_vg, Y_VG, 3, 5)
pad('topvia1', x_vg, Y_VG, 0.21)
pad('m5', x_vg, Y_VG, 0.5)

# xcomp: vg to vbpx, right of the array, its top plate up to the vg line
X_COMP = X_ARRAY_END + 2.0
Y_COMP = 3.6
X_COMP_TOP = X_COMP + 1.975
place(pcell('cmim', w='3.95u', l='3.95u'), X_COMP, Y_COMP)
box('tm1', X_COMP + 0.085, Y_COMP + 0.5, X_COMP + 3.865, Y_VG)
box('tm1', X_CINT[0][0] - 0.82, Y_VG - VG_HALF, X_COMP + 3.865, Y_VG + VG_HALF)
box('m5', X_COMP + 4.55, Y_COMP + 1.5, X_COMP + 5.8, Y_COMP + 2.5)
via('via4', X_COMP + 5.3, Y_COMP + 2.0)

# dummies down to the ptap
for x in X_DUMMY:
    column('m4', x, Y_TAP + 0.5, Y_ISLAND)
    stack(x, Y_TAP + 0.5, 1, 4)


# vg, out and vcm up to the top edge, towards the op amp

# vg from Cint1's top plate through the gap before Cs
X_VG_UP = CAP_X[1] + UNIT + 1.9
Y_VG_UP = Y_CAP + UNIT - 1.5
box('tm1', CAP_X[1] + UNIT - 1.5, Y_VG_UP - 0.82, X_VG_UP + 0.82, Y_VG_UP + 0.82)
pad('topvia1', X_VG_UP, Y_VG_UP, 0.21)
pad('m5', X_VG_UP, Y_VG_UP, 0.31)
via('via4', X_VG_UP, Y_VG_UP)

# out from a tab on top of Cint2's bottom plate
Y_PLATE_TOP = Y_CAP + UNIT + PLATE
Y_TOP = Y_PLATE_TOP + 0.4
x_out_up = X_CINT[1][1]
box('m5', x_out_up - 0.5, Y_PLATE_TOP - 0.1, x_out_up + 0.5, Y_TOP - 0.055)
via('via4', x_out_up, Y_TOP - 0.2)

# vcm on Metal4 from its column, under Cint1
x_vcm = column_x['vcm'][0]
via('via3', x_vcm, Y_ACT - 2.1)
for x, y in ((X_VG_UP, Y_VG_UP), (x_out_up, Y_TOP - 0.2), (x_vcm, Y_ACT - 2.1)):
    box('m4', x - 0.15, y, x + 0.15, Y_TOP)

# vdd, vss and vbpx out at the right edge, towards bias_dist
X_RIGHT = WIDTH - 0.5
box('m1', X_ARRAY_END - 0.5, Y_NTAP + 0.2, WIDTH, Y_NTAP + 0.8)
stack(X_RIGHT, Y_NTAP + 0.5, 1, 3)
for net, x, y in (('vdd', X_RIGHT, Y_NTAP + 0.5), ('vss', X_DUMMY[1], Y_TAP + 0.5),
                  ('vbpx', X_COMP + 5.3, Y_COMP + 2.0)):
    box('m3', x, y - 0.15, WIDTH, y + 0.15)
via('via3', X_COMP + 5.3, Y_COMP + 2.0)


# pins, each at the cell's edge
for net in PINS_BELOW:
    pin('m3', net, column_x[net][0], Y_EDGE + 0.15)
pin('m4', 'vg', X_VG_UP, Y_TOP - 0.15)
pin('m4', 'out', x_out_up, Y_TOP - 0.15)
pin('m4', 'vcm', x_vcm, Y_TOP - 0.15)
pin('m3', 'vdd', WIDTH - 0.15, Y_NTAP + 0.5)
pin('m3', 'vss', WIDTH - 0.15, Y_TAP + 0.5)
pin('m3', 'vbpx', WIDTH - 0.15, Y_COMP + 2.0)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f'wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um')

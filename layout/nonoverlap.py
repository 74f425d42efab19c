# nonoverlap layout: rows of 3.3 V gates drawn with the SG13_dev PCells
# run: klayout -zz -r layout/nonoverlap.py (KLAYOUT_PATH at the kit's klayout folder), writes build/gds/nonoverlap.gds
import os
import pya

OUT = os.environ.get('NONOVERLAP_GDS', 'build/gds/nonoverlap.gds')

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('nonoverlap')

LAYER = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    'poly': (5, 0), 'cont': (6, 0), 'm1': (8, 0), 'm2': (10, 0), 'm2pin': (10, 2), 'via1': (19, 0),
    'via2': (29, 0), 'm3': (30, 0), 'm3pin': (30, 2), 'nwell': (31, 0), 'tgo': (44, 0)}.items()}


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


def place(cell, x, y, mirror=False):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, mirror, snap(x), snap(y))))


# gate kinds: NMOS and PMOS chains as stripe, gate, stripe, ... from left to right

class Gate:
    def __init__(self, name, n, p, wn, wp, ln=0.45, lp=0.4):
        self.name, self.n, self.p = name, n, p
        self.wn, self.wp, self.ln, self.lp = wn, wp, ln, lp


def inverter(name, a, z, wn=0.3, wp=0.6):
    return Gate(name, ['vss', a, z], ['vdd', a, z], wn, wp)


def delay(name, a, z, wn=0.3, wp=0.6):
    return Gate(name, ['vss', a, z], ['vdd', a, z], wn, wp, 1.5, 1.5)


def tgate(name, a, b, on, onb):
    return Gate(name, [a, on, b], [a, onb, b], 0.3, 0.6)


def nor2(name, a, b, z, wn, wp):
    s = f'{name.lower()}_s'
    return Gate(name, ['vss', a, z, b, 'vss'], ['vdd', a, s, b, z], wn, wp)


def nor3(name, a, b, c, z, wn, wp):
    s1, s2 = f'{name.lower()}_s1', f'{name.lower()}_s2'
    return Gate(name, ['vss', a, z, b, 'vss', c, z], ['vdd', a, s1, b, s2, c, z], wn, wp)


def nand2(name, a, b, z, wn, wp):
    s = f'{name.lower()}_s'
    return Gate(name, [z, a, s, b, 'vss'], ['vdd', a, z, b, 'vdd'], wn, wp)


def aoi211(name, a, b, c, d, z, wn, wp):
    # z = !(a + b + c d); s2 ends the PMOS chain on both sides, so it takes a track of its own
    s1, s2, s3 = (f'{name.lower()}_s{k}' for k in (1, 2, 3))
    return Gate(name, [z, a, 'vss', b, z, c, s3, d, 'vss'], ['vdd', a, s1, b, s2, c, z, d, s2], wn, wp)


def wake_stage(k):
    d = 'vdd' if k == 1 else f'wq{k - 1}'
    wm, wmb, wmf, ws, wq, wsf = (f'{n}{k}' for n in ('wm', 'wmb', 'wmf', 'ws', 'wq', 'wsf'))
    return [tgate(f'TW{k}1', d, wm, 'a1b', 'a1'),
            inverter(f'W{k}1', wm, wmb), inverter(f'W{k}2', wmb, wmf),
            tgate(f'TW{k}2', wmf, wm, 'a1', 'a1b'),
            tgate(f'TW{k}3', wmb, ws, 'a1', 'a1b'),
            inverter(f'W{k}3', ws, wq),
            nand2(f'W{k}4', wq, 'offb', wsf, 0.3, 0.6),
            tgate(f'TW{k}4', wsf, ws, 'a1b', 'a1')]


def backwards(gates):
    return [Gate(gate.name, gate.n[::-1], gate.p[::-1], gate.wn, gate.wp, gate.ln, gate.lp)
            for gate in reversed(gates)]


# rows in signal-flow order, from left to right except the last wake stage, which runs back
# towards its input above the third stage

ROWS = [
    # clock input, phase 1
    [nor2('CKG', 'off', 'clk', 'clkb', 0.3, 0.6), inverter('CK', 'clkb', 'ck'),
     nor3('NOR1', 'off', 'clkb', 'p2', 'a1', 0.3, 1.8),
     # D11 is three times wider than the other delays, because a1b also clocks every latch
     delay('D11', 'a1', 'a1b', 0.9, 1.8), delay('D12', 'a1b', 'a1_2'), delay('D13', 'a1_2', 'a1_3'),
     delay('D14', 'a1_3', 'a1d'),
     inverter('B1', 'a1d', 'p1b', 0.6, 1.5), inverter('T1', 'p1b', 'p1', 0.6, 1.5),
     inverter('NE1', 'a1', 'p1eb', 0.6, 1.5), inverter('E1', 'p1eb', 'p1e', 0.6, 1.5)],
    # mode latch master, phase 2
    [tgate('TM1', 'mode', 'ms', 'a1b', 'a1'), inverter('M1', 'ms', 'msb'), inverter('M2', 'msb', 'msf'),
     tgate('TM2', 'msf', 'ms', 'a1', 'a1b'),
     nor2('NOR2', 'ck', 'p1', 'a2', 0.3, 1.2),
     delay('D21', 'a2', 'a2b'), delay('D22', 'a2b', 'a2_2'), delay('D23', 'a2_2', 'a2_3'),
     delay('D24', 'a2_3', 'a2d'),
     inverter('B2', 'a2d', 'p2b', 0.6, 1.5), inverter('T2', 'p2b', 'p2', 0.6, 1.5),
     inverter('NE2', 'a2', 'p2eb', 0.6, 1.5), inverter('E2', 'p2eb', 'p2e', 0.6, 1.5)],
    # mode outputs and change detect, reset request, reset latch master, mode latch slave
    [inverter('QB', 'slb', 'modeqb', 0.6, 1.5), inverter('Q', 'modeqb', 'modeq', 0.6, 1.5),
     tgate('TX1', 'msb', 'change', 'modeq', 'modeqb'), tgate('TX2', 'msf', 'change', 'modeqb', 'modeq'),
     aoi211('RD', 'rst', 'busy', 'rq', 'change', 'rdb', 0.3, 1.2), inverter('RD2', 'rdb', 'rd'),
     tgate('TR1', 'rd', 'rm', 'a1b', 'a1'), inverter('R1', 'rm', 'rmb'), inverter('R2', 'rmb', 'rmf'),
     tgate('TR2', 'rmf', 'rm', 'a1', 'a1b'),
     tgate('TS1', 'msb', 'sl', 'a1', 'a1b'), inverter('S1', 'sl', 'slb'), inverter('S2', 'slb', 'slf'),
     tgate('TS2', 'slf', 'sl', 'a1b', 'a1')],
    # first wake stage, reset latch slave and its outputs
    wake_stage(1) + [tgate('TR3', 'rmb', 'rs', 'a1', 'a1b'), inverter('R3', 'rs', 'rq'),
                     nor2('R4', 'rq', 'off', 'rsf', 0.3, 0.6), tgate('TR4', 'rsf', 'rs', 'a1b', 'a1'),
                     inverter('SRB', 'rq', 'srb'), inverter('SR', 'srb', 'sr')],
    # wake stages two and three, but for the last gate of three
    wake_stage(2) + wake_stage(3)[:-1],
    # power-down buffers, choice of count, wake stage four, last gate of stage three
    [inverter('PD1', 'pd', 'offb', 0.6, 1.5), inverter('PD2', 'offb', 'off', 0.6, 1.5),
     tgate('TB1', 'wsf4', 'busy', 'modeq', 'modeqb'), tgate('TB2', 'wsf2', 'busy', 'modeqb', 'modeq')]
    + backwards(wake_stage(4)) + wake_stage(3)[-1:],
]

# ports leave on a track of the named row, the phases on the right and the inputs on the left
PORTS = {'pd': ('left', 5), 'clk': ('left', 0), 'mode': ('left', 1), 'rst': ('left', 2),
         'p1': ('right', 0), 'p1b': ('right', 0), 'p1e': ('right', 0), 'p1eb': ('right', 0),
         'p2': ('right', 1), 'p2b': ('right', 1), 'p2e': ('right', 1), 'p2eb': ('right', 1),
         'sr': ('right', 3), 'srb': ('right', 3)}

# ports that leave at the top edge, on their columns through the top row
TOP_PORTS = ('modeqb', 'modeq', 'off', 'offb')

# labelled on a track of the named row: the nets that benches set or probe
LABELS = {'rq': 3, 'sl': 2, 'ws1': 3, 'ws2': 4, 'ws3': 4, 'ws4': 5}


# row geometry, from the vss tap line of a row drawn upright

GAP = 0.21          # activ to activ between gates
Y_N = 0.6           # NMOS activ bottom, pSD.j1 from the tap
TO_TRACK = 0.4      # activ edge to the nearest track
PITCH = 0.42        # Metal2 tracks
WELL = 0.62         # NWell around N+ and P+ activ inside ThickGateOx
P_TO_TAP = 1.0      # PMOS activ top to the vdd tap line
STUB = 0.08         # half width of a Metal1 stub


# placement

class Pin:
    """A terminal that reaches the channel: a stripe's Metal1 stub or a gate's poly contact."""

    def __init__(self, net, side, gate, xn, xp, size):
        self.net, self.side, self.gate, self.xn, self.xp, self.size = net, side, gate, xn, xp, size

    @property
    def x(self):
        return self.xn if self.side == 'n' else self.xp

    @property
    def centre(self):
        """Middle of the stripe or of the gate."""
        wn, wp, ln, lp = self.size
        return self.x + ((ln if self.side == 'n' else lp) / 2 if self.gate else 0)


def place_gate(gate, x):
    """Devices, pins, supply stripes and junction bridges of one gate whose activ starts at x.

    A gate of several inputs is drawn one device per column, NMOS and PMOS on one centre line:
    shared diffusion would pull each PMOS gate 0.05 um further off its NMOS gate, and the gate
    contacts then came within M1.b of the stripes beside them.
    """
    ng = len(gate.n) // 2
    len_n, len_p = gate.ln + 0.68, gate.lp + 0.68
    pitch = len_n + 0.22
    shift = snap((len_n - len_p) / 2)
    size = (gate.wn, gate.wp, gate.ln, gate.lp)
    devices = [('nmosHV', gate.wn, gate.ln, x + k * pitch) for k in range(ng)]
    devices += [('pmosHV', gate.wp, gate.lp, x + shift + k * pitch) for k in range(ng)]
    pins, rails, bridges = [], [], []

    # stripes; a junction between two devices is reached from the left one's stripe
    for k in range(ng + 1):
        net_n, net_p = gate.n[2 * k], gate.p[2 * k]
        xn = snap(x + (k - 1) * pitch + len_n - 0.15 if k else x + 0.15)
        xp = snap(xn - len_n + len_p + shift if k else xn + shift)
        if 0 < k < ng:
            bridges.append(('n', xn, snap(x + k * pitch + 0.15), size))
            bridges.append(('p', xp, snap(x + k * pitch + shift + 0.15), size))
        if net_n == net_p:
            if net_n in ('vss', 'vdd'):
                rails.append(('both', xn, xp, size))
            else:
                pins.append(Pin(net_n, 'both', False, xn, xp, size))
            continue
        for net, side, supply in ((net_n, 'n', 'vss'), (net_p, 'p', 'vdd')):
            if net == supply:
                rails.append((side, xn, xp, size))
            elif net in ('vss', 'vdd'):
                raise RuntimeError(f'{gate.name}: {net} on the {side} side')
            else:
                pins.append(Pin(net, side, False, xn, xp, size))

    # gates
    for k in range(ng):
        net_n, net_p = gate.n[2 * k + 1], gate.p[2 * k + 1]
        xn, xp = snap(x + k * pitch + 0.34), snap(x + shift + k * pitch + 0.34)
        if net_n == net_p:
            pins.append(Pin(net_n, 'both', True, xn, xp, size))
        else:
            pins.append(Pin(net_n, 'n', True, xn, xp, size))
            pins.append(Pin(net_p, 'p', True, xn, xp, size))
    return (ng - 1) * pitch + len_n, devices, pins, rails, bridges


def place_row(gates):
    x = 0.0
    devices, pins, rails, bridges = [], [], [], []
    for gate in gates:
        width, more_devices, more_pins, more_rails, more_bridges = place_gate(gate, x)
        devices += more_devices
        pins += more_pins
        rails += more_rails
        bridges += more_bridges
        x += width + GAP
    return devices, pins, rails, bridges, x - GAP


PLACED = [place_row(gates) for gates in ROWS]

# a stripe net with one pin in the whole cell stays inside its gate
COUNT = {}
for _, pins, *_ in PLACED:
    for pin in pins:
        COUNT[pin.net] = COUNT.get(pin.net, 0) + 1
PLACED = [(devices, [pin for pin in pins if pin.gate or COUNT[pin.net] > 1 or pin.net in PORTS or pin.net in LABELS],
           rails, bridges, width) for devices, pins, rails, bridges, width in PLACED]

EDGE_LEFT = -0.6
EDGE_RIGHT = max(width for *_, width in PLACED) + 0.6
EDGES = (EDGE_LEFT, EDGE_RIGHT)


# Metal3 columns between rows: net, x and the rows where the column drops onto the net's tracks

COLUMNS = [
    ('a1', 12.0, (0, 2, 3, 4, 5)), ('a1b', 13.45, (0, 2, 3, 4, 5)), ('a1', 0.4, (1, 3)), ('a1b', 0.85, (1, 3)),
    ('off', 3.5, (0, 5)), ('off', 16.84, (0, 3)), ('offb', 9.97, (3, 4, 5)), ('ck', 4.8, (0, 1)),
    ('p1', 20.27, (0, 1)), ('p2', 20.8, (0, 1)), ('msb', 3.0, (1, 2)), ('msf', 4.0, (1, 2)),
    ('modeqb', 1.72, (2, 5)), ('modeq', 2.15, (2, 5)), ('busy', 2.57, (2, 5)), ('rq', 14.75, (2, 3)),
    ('rmb', 13.9, (2, 3)), ('wq1', 8.2, (3, 4)), ('wq3', 19.9, (4, 5)), ('ws3', 18.39, (4, 5)),
    ('wsf3', 20.7, (4, 5)), ('wsf2', 8.8, (4, 5))]


# Metal2 tracks of each row, from the NMOS side up. A net on two tracks of a row takes its NMOS
# gates on the lower one and its PMOS gates on the upper one, because a transmission gate's two
# gates share a column and its NMOS gate must reach the lower track.

TRACKS = [
    # row 0
    ['clk ck p2 p1e',
     'off p1b',
     'clkb a1b a1_3 a1d p1',
     'a1',
     'a1_2 p1eb'],
    # row 1
    ['a1b msb ck p1 p2eb',
     'mode ms a2 p2e',
     'a1 a2b a2_2 a2_3 a2d p2',
     'msf p2b',
     'a1b'],
    # row 2
    ['modeqb rdb a1b',
     'rst rq rmf sl',
     'modeq rd_s2 a1',
     'slb',
     'modeqb msf rd a1b slf',
     'busy rm',
     'msb',
     'change rmb'],
    # row 3
    ['a1b srb',
     'wm1 ws1 rmb rsf sr',
     'a1',
     'wmb1 wq1 offb rs',
     'a1b rq',
     'wmf1 wsf1 off'],
    # row 4
    ['a1b wmb3 ws3 wsf3',
     'wq1 offb',
     'a1 wq3',
     'wm2 ws2 wm3',
     'a1b',
     'wmb2 wq2 wmf3',
     'wmf2 wsf2'],
    # row 5
    ['pd modeqb a1b',
     'offb wmb4 wq3',
     'modeq a1',
     'off wsf2 wm4 wsf3',
     'modeqb wq4 a1b ws3',
     'busy ws4 wmf4',
     'wsf4'],
]


# rows stacked upward; odd rows are mirrored, so that neighbours share a tap line

class Row:
    def __init__(self, index, devices, pins, rails, bridges, width, tracks, y0):
        self.index, self.devices, self.pins, self.rails, self.bridges = index, devices, pins, rails, bridges
        self.width, self.y0 = width, y0
        self.upright = index % 2 == 0
        self.tracks = [line.split() for line in tracks]
        self.n_top = Y_N + max(w for model, w, *_ in devices if model == 'nmosHV')
        self.wp = max(w for model, w, *_ in devices if model == 'pmosHV')
        self.track_y = [snap(self.n_top + TO_TRACK + k * PITCH) for k in range(len(self.tracks))]
        self.p_bottom = snap(max(self.track_y[-1] + TO_TRACK, self.n_top + 2 * WELL))
        self.p_top = snap(self.p_bottom + self.wp)
        self.height = snap(self.p_top + P_TO_TAP)

    def y(self, local):
        return self.y0 + local if self.upright else self.y0 + self.height - local

    def box(self, layer, x1, y1, x2, y2):
        box(layer, x1, self.y(y1), x2, self.y(y2))

    def via(self, x, local):
        pad('via1', x, self.y(local), 0.095)

    def net_tracks(self, net):
        found = [k for k, nets in enumerate(self.tracks) if net in nets]
        if not found:
            raise RuntimeError(f'row {self.index}: net {net} has no track')
        return found

    def reach(self):
        """Columns and port edges that each net's tracks in this row must reach."""
        reach = {pin.net: [] for pin in self.pins}
        for net, x, rows in COLUMNS:
            if self.index in rows:
                if net not in reach:
                    raise RuntimeError(f'column {net} at {x} drops into row {self.index}, which has no {net} pin')
                reach[net].append(x)
        for net, (side, index) in PORTS.items():
            if index == self.index:
                reach[net].append(EDGE_LEFT if side == 'left' else EDGE_RIGHT)
        return reach


ROW = []
y0 = 0.0
for index, (placed, tracks) in enumerate(zip(PLACED, TRACKS)):
    ROW.append(Row(index, *placed, tracks, y0))
    y0 = snap(y0 + ROW[-1].height)
Y_TOP = y0
Y_EDGE = Y_TOP + 0.45


def tracks_of(row, pin):
    tracks = row.net_tracks(pin.net)
    if pin.side == 'both' and not pin.gate:
        return tracks
    return [max(tracks)] if pin.side == 'p' else [min(tracks)]


def draw_gate_pin(row, pin, level):
    wn, wp, ln, lp = pin.size
    if pin.side != 'p':
        row.box('poly', pin.xn, Y_N + wn, pin.xn + ln, level + 0.15)
    if pin.side != 'n':
        row.box('poly', pin.xp, level - 0.15, pin.xp + lp, row.p_top - wp)
    left = pin.xp if pin.side == 'p' else pin.xn
    right = pin.xn + ln if pin.side == 'n' else pin.xp + lp
    if pin.side == 'both':
        left, right = min(pin.xn, pin.xp), max(pin.xn + ln, pin.xp + lp)
        row.box('poly', left, level - 0.15, right, level + 0.15)
    x = snap((left + right) / 2)
    row.box('cont', x - 0.08, level - 0.08, x + 0.08, level + 0.08)
    # tall enough for M1.d on its own
    row.box('m1', x - 0.105, level - 0.215, x + 0.105, level + 0.215)
    row.via(x, level)
    return x


def draw_stripe_pin(row, pin, tracks):
    """Metal1 from the stripe to each of its tracks and a Via1 there; the via x on each track."""
    levels = [row.track_y[t] for t in tracks]
    if pin.side == 'n':
        row.box('m1', pin.xn - STUB, Y_N, pin.xn + STUB, levels[0])
    elif pin.side == 'p':
        row.box('m1', pin.xp - STUB, levels[0], pin.xp + STUB, row.p_top)
    else:
        row.box('m1', pin.xn - STUB, Y_N, pin.xn + STUB, levels[0] + STUB)
        row.box('m1', pin.xp - STUB, levels[0] - STUB, pin.xp + STUB, row.p_top)
    vias = {}
    for t, level in zip(tracks, levels):
        left = min(pin.xn, pin.xp) if pin.side == 'both' and t == tracks[0] else pin.x
        right = max(pin.xn, pin.xp) if pin.side == 'both' and t == tracks[0] else pin.x
        row.box('m1', left - 0.105, level - 0.145, right + 0.105, level + 0.145)
        vias[t] = snap((left + right) / 2)
        row.via(vias[t], level)
    return vias


def draw_row(row):
    for model, w, l, x in row.devices:
        local = Y_N if model == 'nmosHV' else row.p_top - w
        place(pcell(model, w=f'{w:g}u', l=f'{l:g}u', ng=1), x, row.y(local), mirror=not row.upright)

    # supply stripes straight to the tap lines, and junctions between devices
    for side, xn, xp, (wn, wp, _, _) in row.rails:
        if side == 'n':
            row.box('m1', xn - STUB, 0, xn + STUB, Y_N + wn)
        elif side == 'p':
            row.box('m1', xp - STUB, row.p_top - wp, xp + STUB, row.height)
        else:
            middle = snap((row.n_top + row.p_bottom) / 2)
            row.box('m1', xn - STUB, Y_N, xn + STUB, middle + STUB)
            row.box('m1', xp - STUB, middle - STUB, xp + STUB, row.height)
            row.box('m1', min(xn, xp) - STUB, middle - STUB, max(xn, xp) + STUB, middle + STUB)
    for side, left, right, (wn, wp, _, _) in row.bridges:
        bottom, upper = (Y_N, Y_N + wn) if side == 'n' else (row.p_top - wp, row.p_top)
        row.box('m1', left - STUB, bottom, right + STUB, upper)

    # pins onto their tracks; an NMOS pin and a PMOS pin in one column must leave a track between them
    spans = {}
    single = []
    for pin in row.pins:
        tracks = tracks_of(row, pin)
        if pin.gate:
            vias = {tracks[0]: draw_gate_pin(row, pin, row.track_y[tracks[0]])}
        else:
            vias = draw_stripe_pin(row, pin, tracks)
        for t, x in vias.items():
            spans.setdefault((pin.net, t), []).append(x)
        if pin.side != 'both':
            single.append((pin, tracks[0]))
    for lower, t_lower in single:
        for upper, t_upper in single:
            if lower.side == 'n' and upper.side == 'p' and abs(lower.centre - upper.centre) < 0.3 \
                    and t_upper < t_lower + 2:
                raise RuntimeError(f'row {row.index}: {lower.net} and {upper.net} meet in one column')

    # Metal2 tracks, at least 0.8 um long for Mn.d
    reach = row.reach()
    for t, nets in enumerate(row.tracks):
        level = row.track_y[t]
        runs = []
        for net in nets:
            xs = spans.get((net, t), []) + reach.get(net, [])
            if not xs:
                raise RuntimeError(f'row {row.index}: track {t} lists {net}, which has no pin there')
            left = min(x if x in EDGES else x - 0.15 for x in xs)
            right = max(x if x in EDGES else x + 0.15 for x in xs)
            if right - left < 0.8:
                left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
            runs.append((left, right, net))
            row.box('m2', left, level - 0.1, right, level + 0.1)
        runs.sort()
        for (_, end, net), (start, _, other) in zip(runs, runs[1:]):
            if start - end < 0.21:
                raise RuntimeError(f'row {row.index}: {net} and {other} overlap on track {t}')
    row.spans = spans


for row in ROW:
    draw_row(row)


# Metal3 columns

drawn = []
for net, x, rows in COLUMNS:
    levels = []
    for index in rows:
        row = ROW[index]
        for t in row.net_tracks(net):
            levels.append(row.y(row.track_y[t]))
            pad('via2', x, levels[-1], 0.095)
    bottom, upper = min(levels) - 0.15, max(levels) + 0.15
    if net in TOP_PORTS and len(ROW) - 1 in rows:
        upper = Y_EDGE
        box('m3pin', x - 0.1, Y_EDGE - 0.2, x + 0.1, Y_EDGE)
        top.shapes(LAYER['m3pin']).insert(pya.DText(net, pya.DTrans(snap(x), snap(Y_EDGE - 0.1))))
    box('m3', x - 0.1, bottom, x + 0.1, upper)
    for other_x, other_bottom, other_upper, other in drawn:
        if abs(other_x - x) < 0.41 and bottom < other_upper + 0.21 and other_bottom < upper + 0.21:
            raise RuntimeError(f'columns {other} and {net} collide at x {x}')
    drawn.append((x, bottom, upper, net))

# every net in one piece: the tracks of a row are joined by a stripe that crosses the channel
# or by a column, and the rows by columns
joined = {}


def root(node):
    while joined.setdefault(node, node) != node:
        node = joined[node]
    return node


def join(first, second):
    joined[root(first)] = root(second)


for row in ROW:
    for pin in row.pins:
        tracks = [(pin.net, row.index, t) for t in tracks_of(row, pin)]
        for node in tracks:
            join(node, tracks[0])
    for net, x, rows in COLUMNS:
        if row.index in rows:
            for t in row.net_tracks(net):
                join((net, row.index, t), (net, rows[0], ROW[rows[0]].net_tracks(net)[0]))
for net in {pin.net for row in ROW for pin in row.pins}:
    pieces = {root((net, row.index, t)) for row in ROW if net in {pin.net for pin in row.pins}
              for t in row.net_tracks(net)}
    if len(pieces) > 1:
        raise RuntimeError(f'net {net} is drawn in {len(pieces)} pieces')


# tap lines, supply rails and straps, one NWell over each pair of PMOS rows

# the supply straps run over the rows in a lane that no column uses
X_VSS, X_VDD = 5.8, 6.6
for x in (X_VSS, X_VDD):
    for other_x, _, _, other in drawn:
        if abs(other_x - x) < 0.5:
            raise RuntimeError(f'a supply strap at x {x} meets the column of {other}')
tap_left = EDGE_LEFT + WELL
tap_width = snap(EDGE_RIGHT - WELL - tap_left)
straps = {'vss': [], 'vdd': []}
for line in range(len(ROW) + 1):
    level = ROW[line].y0 if line < len(ROW) else Y_TOP
    if line % 2 == 0:
        place(pcell('ptap1', w=f'{tap_width:g}u', l='0.3u'), tap_left, level - 0.15)
        box('m1', EDGE_LEFT, level - 0.15, EDGE_RIGHT, level + 0.15)
        supply, x = 'vss', X_VSS
    else:
        place(pcell('ntap1', w=f'{tap_width:g}u', l='1u'), tap_left, level - 0.5)
        box('m1', EDGE_LEFT, level - 0.3, EDGE_RIGHT, level + 0.3)
        below, above = ROW[line - 1], ROW[line] if line < len(ROW) else None
        well_top = above.y(above.p_bottom - WELL) if above else level + 0.5 + WELL
        box('nwell', EDGE_LEFT, below.y(below.p_bottom - WELL), EDGE_RIGHT, well_top)
        supply, x = 'vdd', X_VDD
    pad('via1', x, level, 0.095)
    pad('m2', x, level, 0.2)
    pad('via2', x, level, 0.095)
    straps[supply].append(level)
for supply, x in (('vss', X_VSS), ('vdd', X_VDD)):
    levels = straps[supply]
    box('m3', x - 0.19, min(levels) - 0.2, x + 0.19, Y_EDGE)
    box('m3pin', x - 0.19, Y_EDGE - 0.4, x + 0.19, Y_EDGE)
    top.shapes(LAYER['m3pin']).insert(pya.DText(supply, pya.DTrans(x, snap(Y_EDGE - 0.2))))

# one ThickGateOx over the whole cell, 0.3 um past the outer tap lines
box('tgo', EDGE_LEFT, -0.45, EDGE_RIGHT, Y_EDGE)


# labels on Metal2

def label(row, net, x):
    level = row.y(row.track_y[row.net_tracks(net)[0]])
    box('m2pin', x - 0.1, level - 0.1, x + 0.1, level + 0.1)
    top.shapes(LAYER['m2pin']).insert(pya.DText(net, pya.DTrans(snap(x), snap(level))))


for net, (side, index) in PORTS.items():
    label(ROW[index], net, EDGE_LEFT + 0.1 if side == 'left' else EDGE_RIGHT - 0.1)
for net, index in LABELS.items():
    row = ROW[index]
    label(row, net, (row.spans.get((net, row.net_tracks(net)[0])) or row.reach()[net])[0])

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f'wrote {OUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {top.dbbox().area():.0f} um2')

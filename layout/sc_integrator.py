# sc_integrator layout: the four drawn cells placed as one macro and joined by straight straps
# run: klayout -zz -r layout/sc_integrator.py (KLAYOUT_PATH at the kit's klayout folder), after the four cells
import os
import pya

OUT = os.environ.get('SC_INTEGRATOR_GDS', 'build/gds/sc_integrator.gds')

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('sc_integrator')

LAYER = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    'm2': (10, 0), 'm2pin': (10, 2), 'via2': (29, 0), 'm3': (30, 0), 'm3pin': (30, 2), 'via3': (49, 0),
    'm4': (50, 0), 'm4pin': (50, 2)}.items()}
METALS = ['m2', 'm3', 'm4']


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(LAYER[layer]).insert(shape)
    return shape


def label(layer, net, x, y):
    top.shapes(LAYER[layer]).insert(pya.DText(net, pya.DTrans(snap(x), snap(y))))


# cells, with the pins that reach their edges

# the kit's PCells have the same names in every file, so each file's cells keep their own copies
options = pya.LoadLayoutOptions()
options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.RenameCell
CELL = {}
for name in ['ota', 'sc_network', 'bias_dist', 'nonoverlap']:
    layout.read(f'build/gds/{name}.gds', options)
    CELL[name] = layout.cell(name)
    if CELL[name] is None:
        raise RuntimeError(f'build/gds/{name}.gds holds no cell {name}')


def edge_pins(cell):
    """Each labelled pin shape that touches the cell's outline: [(port, metal, box)]."""
    frame = cell.dbbox()
    pins = []
    for metal in METALS:
        shapes = list(cell.shapes(LAYER[metal + 'pin']).each())
        boxes = [shape.dbbox() for shape in shapes if not shape.is_text()]
        for text in (shape.dtext for shape in shapes if shape.is_text()):
            found = [b for b in boxes if b.enlarged(0.001, 0.001).contains(pya.DPoint(text.x, text.y))]
            if not found:
                raise RuntimeError(f'{cell.name}: label {text.string} lies on no pin shape')
            pin = found[0]
            if not pin.inside(frame.enlarged(-0.002, -0.002)):
                pins.append((text.string, metal, pin))
    return pins


def edge_of(pin, frame):
    for edge, touches in (('bottom', abs(pin.bottom - frame.bottom) < 0.002),
                          ('top', abs(pin.top - frame.top) < 0.002),
                          ('left', abs(pin.left - frame.left) < 0.002),
                          ('right', abs(pin.right - frame.right) < 0.002)):
        if touches:
            return edge


SIZE = {name: cell.dbbox() for name, cell in CELL.items()}


# floorplan: nonoverlap and sc_network in one strip over the phase channel; the op amp and
# bias_dist, turned upside down so that its outputs face down, in a row over the strap channel

TRACK = 0.3        # Metal4 track width
SPACE = 0.3        # between tracks and columns
MARGIN = 0.6       # channel edge to the first track, gap edge to the first column
CELL_GAP = 2.0     # between the op amp and bias_dist
WIDE = {'vdd': 1.0, 'vss': 1.0}

# Phase channel under the strip, from the strip down; the same nets take columns in the gap
# after nonoverlap, from nonoverlap rightwards. p2e and p2eb open S4 and must not lag one another,
# so they take the two ends, each beside a line that is still at that edge (p1 and srb).
PHASES = ['p2e', 'p1', 'p1b', 'p1e', 'p1eb', 'p2', 'p2b', 'sr', 'srb', 'p2eb']

# Strap channel over the strip, from the strip up. vg runs between vss and vcm, far from out and
# the mode and power-down lines. A net rising from the strip takes a lower track than one
# falling from the row above in the same column.
STRAPS = ['vss', 'vg', 'vcm', 'vdd', 'out', 'vbpx', 'vbn', 'vbnc', 'vbp', 'vbpc', 'vabn', 'vabp',
          'modeq', 'modeqb', 'off', 'offb']

# columns in the gap after sc_network, from sc_network rightwards, up to the strap channel
RISERS = ['vdd', 'vbpx', 'vss']

# op amp ports on the macro's nets
NET = {('ota', 'inp'): 'vcm', ('ota', 'inn'): 'vg'}

ABOVE = ('ota', 'bias_dist')


def width(net):
    return WIDE.get(net, TRACK)


def levels(nets, start, step):
    """Centre of each track, from start on in the direction of step (+1 or -1)."""
    found, edge = {}, start + step * MARGIN
    for net in nets:
        found[net] = edge + step * width(net) / 2
        edge += step * (width(net) + SPACE)
    return found, edge - step * SPACE + step * MARGIN


Y_PHASE, y_strip = levels(PHASES, 0.0, -1)
y_strip = -y_strip
Y_PHASE = {net: y + y_strip for net, y in Y_PHASE.items()}
X_COLUMN, gap_left = levels(PHASES, SIZE['nonoverlap'].width(), 1)
X_RISER, strip_right = levels(RISERS, gap_left + SIZE['sc_network'].width(), 1)

ORIGIN = {'nonoverlap': (0.0, y_strip), 'sc_network': (gap_left, y_strip)}
strip_top = max(y + SIZE[name].height() for name, (x, y) in ORIGIN.items())
Y_STRAP, row_bottom = levels(STRAPS, strip_top, 1)

# the op amp's pins start right of nonoverlap, whose mode and power-down lines rise to the top tracks
ota_pins = [pin.left for port, metal, pin in edge_pins(CELL['ota']) if edge_of(pin, SIZE['ota']) == 'bottom']
if not ota_pins:
    raise RuntimeError('build/gds/ota.gds has no pins on its bottom edge')
first_pin = min(ota_pins) - SIZE['ota'].left
ORIGIN['ota'] = (max(0.0, SIZE['nonoverlap'].width() + MARGIN - first_pin), row_bottom)
MIRROR = {'bias_dist': pya.DTrans.M0}

# bias_dist's outputs fall past the risers where they would meet
x_bias = ORIGIN['ota'][0] + SIZE['ota'].width() + CELL_GAP
bias_pins = [pin.center().x - SIZE['bias_dist'].left for port, metal, pin in edge_pins(CELL['bias_dist'])
             if edge_of(pin, SIZE['bias_dist']) == 'top']
riser_left, riser_right = min(X_RISER.values()) - 1.0, max(X_RISER.values()) + 1.0
if any(riser_left < x_bias + x < riser_right for x in bias_pins):
    x_bias = max(x_bias, riser_right - min(bias_pins))
ORIGIN['bias_dist'] = (x_bias, row_bottom)

RIGHT = max(strip_right, ORIGIN['bias_dist'][0] + SIZE['bias_dist'].width())
TOP = row_bottom + max(SIZE[name].height() for name in ABOVE)

PLACED = []
for name, (x, y) in ORIGIN.items():
    turn = MIRROR.get(name, pya.DTrans.R0)
    frame = SIZE[name].transformed(turn)
    trans = pya.DTrans(pya.DVector(snap(x - frame.left), snap(y - frame.bottom))) * turn
    top.insert(pya.DCellInstArray(CELL[name].cell_index(), trans))
    frame = SIZE[name].transformed(trans)
    for port, metal, pin in edge_pins(CELL[name]):
        pin = pin.transformed(trans)
        PLACED.append((name, NET.get((name, port), port), (metal, pin, edge_of(pin, frame))))


# straps: Metal3 runs vertically and Metal4 horizontally, each straight

DRAWN = {metal: [] for metal in METALS}


def strap(layer, net, x1, y1, x2, y2):
    DRAWN[layer].append((box(layer, x1, y1, x2, y2), net))


def cuts(layer, area):
    """Vias of one kind over an area, at the rules' pitch."""
    columns = max(1, int((area.width() - 0.1) // 0.41))
    rows = max(1, int((area.height() - 0.1) // 0.41))
    for i in range(columns):
        for j in range(rows):
            x = area.left + area.width() * (i + 0.5) / columns
            y = area.bottom + area.height() * (j + 0.5) / rows
            box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def vertical(net, pin, y_end, reach):
    """A Metal3 strap from a pin on the top or bottom edge straight to y_end and reach beyond it.
    A pin on Metal4 takes a via where it lies."""
    metal, shape, edge = pin
    half = shape.width() / 2
    x = shape.center().x
    start = shape.top if edge == 'top' else shape.bottom
    way = 1 if y_end > start else -1
    if metal != 'm3':
        y_via = shape.center().y
        cuts('via3', pya.DBox(x - 0.095, y_via - 0.095, x + 0.095, y_via + 0.095))
        start = y_via - way * 0.145
    strap('m3', net, x - half, start, x + half, y_end + way * reach)
    return x, half


def reach(net):
    return max(0.145, width(net) / 2)


spans = {net: [] for net in PHASES + STRAPS}


def land(net, x, half, y):
    """Vias from a Metal3 strap onto the net's Metal4 track at y."""
    track = width(net) / 2
    cuts('via3', pya.DBox(x - half, y - track, x + half, y + track))
    spans[net] += [x - max(half, 0.145), x + max(half, 0.145)]


def edge_pin(net, x, half, y):
    box('m3pin', x - half, y - 0.2, x + half, y + 0.2)
    label('m3pin', net, x, y)


for name, net, pin in PLACED:
    metal, shape, edge = pin
    if net in PHASES and name == 'sc_network':
        land(net, *vertical(net, pin, Y_PHASE[net], reach(net)), Y_PHASE[net])
    elif net in PHASES and name == 'nonoverlap':
        x = X_COLUMN[net]
        y = shape.center().y
        strap(metal, net, shape.right, shape.bottom, x + 0.145, shape.top)
        cuts('via2', pya.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        strap('m3', net, x - TRACK / 2, Y_PHASE[net] - 0.145, x + TRACK / 2, y + 0.145)
        land(net, x, TRACK / 2, Y_PHASE[net])
    elif name == 'sc_network' and net in RISERS and edge == 'right':
        x = X_RISER[net]
        strap(metal, net, shape.right, shape.bottom, x + TRACK / 2, shape.top)
        strap('m3', net, x - TRACK / 2, shape.bottom, x + TRACK / 2, Y_STRAP[net] + reach(net))
        land(net, x, TRACK / 2, Y_STRAP[net])
    elif net in STRAPS and edge == ('bottom' if name in ABOVE else 'top'):
        land(net, *vertical(net, pin, Y_STRAP[net], reach(net)), Y_STRAP[net])
    elif net in ('vin', 'vref', 'vcm') and edge == 'bottom':
        x, half = vertical(net, pin, 0.0, 0.0)
        edge_pin(net, x, half, 0.2)
    elif net == 'ibias' and edge == 'top':
        x, half = vertical(net, pin, TOP, 0.0)
        edge_pin(net, x, half, TOP - 0.2)
    elif name == 'nonoverlap' and edge == 'left':
        box('m2pin', shape.left, shape.bottom, shape.right, shape.top)
        label('m2pin', net, shape.left + 0.1, shape.center().y)
    else:
        raise RuntimeError(f'{name} pin {net} on its {edge} edge has no strap')

# tracks, from their first strap to their last; the supplies and out run on to the macro's edges
for net, y in list(Y_PHASE.items()) + list(Y_STRAP.items()):
    xs = spans[net]
    if len(xs) < 4:
        raise RuntimeError(f'net {net} reaches its track from {len(xs) // 2} pin(s)')
    left, right = min(xs), max(xs)
    if net in ('vdd', 'vss'):
        left, right = 0.0, RIGHT
    if net == 'out':
        right = RIGHT
    strap('m4', net, left, y - width(net) / 2, right, y + width(net) / 2)
    for x in ([left] if net in ('vdd', 'vss') else []) + ([RIGHT] if net in ('vdd', 'vss', 'out') else []):
        x_pin = x + 0.2 if x == left else x - 0.2
        box('m4pin', x_pin - 0.2, y - width(net) / 2, x_pin + 0.2, y + width(net) / 2)
        label('m4pin', net, x_pin, y)


# straps of two nets on one metal must keep the rules' spacing
for metal, shapes in DRAWN.items():
    for k, (first, net) in enumerate(shapes):
        for second, other in shapes[k + 1:]:
            if net != other and first.enlarged(0.21, 0.21).overlaps(second):
                raise RuntimeError(f'{metal} straps of {net} and {other} meet near {first.center()}')

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
frame = top.dbbox()
print(f'wrote {OUT}: {frame.width():.1f} x {frame.height():.1f} um, {frame.area():.0f} um2')

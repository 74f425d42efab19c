"""Model parameters from the node voltages and currents that the model decks write."""

import math
import re

import numpy as np


class ExtractError(Exception):
    pass


def read_columns(path, vectors):
    """A wrdata file of `vectors` complex (2) or real (1) columns each, after its scale.

    Returns the scale and one array for each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ExtractError(f'{path}: {error}') from None
    widths = list(vectors)
    if data.shape[0] == 0 or data.shape[1] != sum(w + 1 for w in widths):
        raise ExtractError(f'{path}: {data.shape[1]} columns, expected {sum(w + 1 for w in widths)}')
    if not np.all(np.isfinite(data)):
        raise ExtractError(f'{path}: a value is not finite')
    scale = data[:, 0]
    out, column = [], 0
    for width in widths:
        part = data[:, column + 1:column + 1 + width]
        out.append(part[:, 0] + 1j * part[:, 1] if width == 2 else part[:, 0])
        column += width + 1
    return scale, out


def crossing(x, y, level, rising=None):
    """First x where y crosses level, interpolated linearly (x on a log scale if all positive)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    above = y >= level
    for i in range(len(y) - 1):
        if above[i] == above[i + 1]:
            continue
        if rising is True and above[i]:
            continue
        if rising is False and not above[i]:
            continue
        fraction = (level - y[i]) / (y[i + 1] - y[i])
        if x[i] > 0 and x[i + 1] > 0:
            return float(math.exp(math.log(x[i]) + fraction * (math.log(x[i + 1]) - math.log(x[i]))))
        return float(x[i] + fraction * (x[i + 1] - x[i]))
    raise ExtractError(f'no crossing of {level:g}')


def interpolate(f, values, at):
    """values at frequency `at`, linear in log f."""
    if not f[0] <= at <= f[-1]:
        raise ExtractError(f'{at:g} Hz lies outside the sweep')
    return np.interp(math.log(at), np.log(f), values)


# Op amp, open loop: A(f) = -v(out) with 1 V on inn

def dc_gain(f, gain):
    return float(abs(gain[0]))


def gain_bandwidth(f, gain):
    """The dominant-pole asymptote f |A|, read a decade below unity gain."""
    magnitude = np.abs(gain)
    f_unity = crossing(f, magnitude, 1.0, rising=False)
    f_read = f_unity / 10
    return float(f_read * interpolate(f, magnitude, f_read)), f_unity


def excess_phase(f, gain):
    """Phase lag beyond the dominant pole's 90 degrees, radians, unwrapped from DC."""
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    return -phase - math.pi / 2


def second_pole(f, gain, k):
    """Equivalent second pole (rad/s) that gives the phase margin of a loop with feedback
    factor k: the lag beyond 90 degrees where |k A| = 1 is atan(w_c / w2)."""
    f_cross = crossing(f, np.abs(k * gain), 1.0, rising=False)
    lag = float(interpolate(f, excess_phase(f, gain), f_cross))
    if not 0 < lag < math.pi / 2:
        raise ExtractError(f'phase lag {math.degrees(lag):.1f} deg at the crossover is no second pole')
    return 2 * math.pi * f_cross / math.tan(lag), f_cross


def pole_from_two_loads(load_a, w2_a, load_b, w2_b):
    """gm2 and Cx from w2 = gm2 / (CL + Cx) at two loads.

    Cx holds what the output sees besides the load: the op amp's own output capacitance, and the
    lag that the second pole stands for at crossover (the Miller effect of the gp/gn capacitance,
    the mirror pole, the nulling resistors), which does not scale with the load."""
    if load_a == load_b:
        raise ExtractError('the two loads are equal')
    slope = (1 / w2_b - 1 / w2_a) / (load_b - load_a)
    if slope <= 0:
        raise ExtractError(f'second pole does not fall with the load (slope {slope:g} s/F)')
    gm2 = 1 / slope
    return gm2, gm2 / w2_a - load_a


def gp_gn_capacitance(Cx, load, Cf):
    """C1 of w2 = gm2 / (CL + C1 (1 + CL/Cf)) that gives the same pole as Cx at `load`."""
    return Cx / (1 + load / Cf)


def input_capacitance(f, y_in, at):
    omega = 2 * math.pi * at
    return float(interpolate(f, y_in.imag, at)) / omega


def slew_rate(t, v, low, high):
    """Rising slew rate between two output levels."""
    return (high - low) / (crossing(t, v, high, rising=True) - crossing(t, v, low, rising=True))


# Integrator network at one frequency, in charge transfer

def network(frequency, i_vg, i_out, i_vref, i_out_driven):
    """Cs with its series resistance, Cint, the rest of vg to ground, and the load on out.

    i_* are the currents into the positive terminals of the sources: vg driven with out and
    vref at AC ground, then out driven with vg at AC ground."""
    omega = 2 * math.pi * frequency
    total = -i_vg
    impedance = 1 / i_vref
    cs = -1 / (omega * impedance.imag)
    ron = impedance.real
    cint = i_out.imag / omega
    parasitic = (total - i_out - i_vref).imag / omega
    load = (-i_out_driven).imag / omega - cint
    values = dict(Cu=cs, Ron=ron, CI=cint, Cp=parasitic, CL=load)
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ExtractError(f'{name} = {value:g} from the network')
    return values


def capacitance(frequency, i_source):
    """Capacitance driven by a 1 V source whose current is i_source."""
    value = (-i_source).imag / (2 * math.pi * frequency)
    if not value > 0:
        raise ExtractError(f'capacitance {value:g} F')
    return value


# Miller capacitors as built

SIZE = re.compile(r'^([wlm])=([0-9.eE+-]+)(u?)$', re.IGNORECASE)


def subcircuits(netlist_text):
    """{name: (ports, body lines)} of a SPICE netlist, continuation lines joined."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        else:
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        if words[0].lower() == '.subckt':
            name = words[1]
            found[name] = ([w for w in words[2:] if '=' not in w], [])
        elif words[0].lower() == '.ends':
            name = None
        elif name is not None:
            found[name][1].append(words)
    return found


def miller_capacitors(netlist_text, cell='ota', node='out'):
    """(w, l) in um of every cap_cmim with a terminal on `node` of `cell`, through its hierarchy."""
    cells = subcircuits(netlist_text)
    if cell not in cells:
        raise ExtractError(f'no subckt {cell}')
    found = []

    def visit(name, nets, depth):
        if depth > 20:
            raise ExtractError(f'{cell} nests too deep')
        for words in cells[name][1]:
            if not words[0].lower().startswith('x'):
                continue
            pins = [w for w in words[1:] if '=' not in w]
            model = pins[-1] if pins else ''
            pins = pins[:-1]
            if model == 'cap_cmim':
                if len(pins) != 2:
                    raise ExtractError(f'cap_cmim with {len(pins)} terminals: {" ".join(words)}')
                if node not in (nets.get(pins[0]), nets.get(pins[1])):
                    continue
                size = {}
                for word in words:
                    match = SIZE.match(word)
                    if match:
                        key, number, micro = match.groups()
                        size[key.lower()] = float(number) * (1 if micro or key.lower() == 'm' else 1e6)
                if not {'w', 'l'} <= set(size):
                    raise ExtractError(f'cap_cmim without w and l: {" ".join(words)}')
                found.extend([(size['w'], size['l'])] * int(size.get('m', 1)))
            elif model in cells:
                ports = cells[model][0]
                if len(ports) != len(pins):
                    raise ExtractError(f'{words[0]}: {len(pins)} nets for {len(ports)} ports of {model}')
                inner = {port: nets.get(pin, f'{words[0]}.{pin}') for port, pin in zip(ports, pins)}
                visit(model, inner, depth + 1)

    visit(cell, {port: port for port in cells[cell][0]}, 0)
    if not found:
        raise ExtractError(f'no cap_cmim on {node} in {cell}')
    return found


def miller_banks(sizes):
    """Low power keeps the largest capacitors (C1, C3); fast mode adds the rest (C2, C4)."""
    largest = max(w * l for w, l in sizes)
    low_power = [s for s in sizes if s[0] * s[1] > 0.5 * largest]
    return sizes, low_power

# Merges the parallel MOS fingers of a flat extraction into one instance with m, as Magic's
# "ext2spice merge conservative" would: only fingers on the same four nets with every
# parameter equal, so that the simulated circuit is the same. Capacitors, resistors and
# every other line pass through unchanged.
# run: python3 layout/merge_parallel.py build/extracted/CELL.spice build/reduced/CELL.spice
import os
import sys

MOS_MODELS = ('sg13_hv_nmos', 'sg13_hv_pmos', 'sg13_lv_nmos', 'sg13_lv_pmos')

# a finger whose drain and source are swapped is the same device with its junctions swapped
SWAPPED = {'ad': 'as', 'as': 'ad', 'pd': 'ps', 'ps': 'pd'}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith('+'):
            if not lines:
                raise NetlistError(f'line {number}: continuation with nothing before it')
            lines[-1] = (lines[-1][0], lines[-1][1] + ' ' + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def mos_key(number, fields):
    if len(fields) < 7:
        raise NetlistError(f'line {number}: a MOS needs four nets, a model and its sizes')
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, sep, value = field.partition('=')
        if not sep or not key or not value:
            raise NetlistError(f'line {number}: "{field}" is no parameter')
        params[key.lower()] = value
    if 'w' not in params or 'l' not in params:
        raise NetlistError(f'line {number}: {name} has no w or l')
    multiplier = float(params.pop('m', '1'))
    if drain > source:
        drain, source = source, drain
        params = {SWAPPED.get(key, key): value for key, value in params.items()}
    return name, (model, drain, gate, source, bulk, tuple(sorted(params.items()))), multiplier


def merge(text):
    """Returns the netlist with parallel fingers merged, and the MOS count before and after."""
    out = []
    group = None
    before = 0
    after = 0
    subckts = 0
    for number, line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower() if fields else ''
        if head == '.subckt':
            if group is not None:
                raise NetlistError(f'line {number}: .subckt inside a .subckt')
            group = {}
            subckts += 1
            out.append(line)
        elif head == '.ends':
            if group is None:
                raise NetlistError(f'line {number}: .ends with no .subckt')
            for key, (name, slot, multiplier) in group.items():
                model, drain, gate, source, bulk, params = key
                sizes = ' '.join(f'{k}={v}' for k, v in params)
                out[slot] = f'{name} {drain} {gate} {source} {bulk} {model} {sizes} m={multiplier:g}'
            after += len(group)
            group = None
            out.append(line)
        elif group is not None and len(fields) >= 6 and fields[5].lower() in MOS_MODELS:
            name, key, multiplier = mos_key(number, fields)
            before += 1
            if key in group:
                group[key][2] += multiplier
            else:
                group[key] = [name, len(out), multiplier]
                out.append(None)
        else:
            out.append(line)
    if group is not None:
        raise NetlistError('the last .subckt has no .ends')
    if subckts == 0:
        raise NetlistError('no .subckt in the netlist')
    return '\n'.join(out) + '\n', before, after


def main(argv):
    if len(argv) != 3:
        sys.exit('usage: merge_parallel.py EXTRACTED.spice OUT.spice')
    try:
        with open(argv[1]) as handle:
            text, before, after = merge(handle.read())
    except (OSError, NetlistError) as error:
        sys.exit(f'error: {argv[1]}: {error}')
    os.makedirs(os.path.dirname(argv[2]) or '.', exist_ok=True)
    with open(argv[2], 'w') as handle:
        handle.write(text)
    print(f'wrote {argv[2]}: {before} MOS fingers as {after} instances')


if __name__ == '__main__':
    main(sys.argv)

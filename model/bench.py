#!/usr/bin/env python3
"""Command bench `model`: the settling model with parameters from the netlist under test, against
that netlist's own step, in both modes at the corner that signoff sets."""

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import extract, noise, settling  # noqa: E402

FIGURE = re.compile(r'^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$')
INNER = re.compile(r'\bxdut\.(x\w+)\.(\w+)')
OSDI = ['psp103.osdi', 'psp103_nqs.osdi', 'r3_cmc.osdi', 'mosvar.osdi']
MODES = {'fast': 1, 'lp': 0}
STEP_IN = 2.4          # vin - vref in the settle benches
LOADS = (2e-12, 3e-12)  # the loads of benches/model_ota.sp
NETWORK_HZ = 10e6       # the frequency of benches/model_network.sp


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f'{name} is not set')
    return value


def miller_subckt(name, sizes):
    lines = [f'.subckt {name} a b']
    for i, (w, l) in enumerate(sizes):
        lines.append(f'xc{i} a b cap_cmim w={w:g}u l={l:g}u')
    lines.append('.ends')
    return '\n'.join(lines)


def setup_text(fast, header, netlist, banks):
    lines = [f'.include {header}', f'.include {netlist}']
    lines.append(f'.param fast={fast}')
    lines.append(miller_subckt('miller_fast', banks[0]))
    lines.append(miller_subckt('miller_lp', banks[1]))
    return '\n'.join(lines) + '\n'


def is_flat(netlist_text, cell='sc_integrator'):
    """True where the cell holds no instance of another subcircuit of the netlist, as in an
    extraction."""
    cells = extract.subcircuits(netlist_text)
    if cell not in cells:
        raise extract.ExtractError(f'no subckt {cell}')
    for words in cells[cell][1]:
        pins = [word for word in words[1:] if '=' not in word]
        if words[0].lower().startswith('x') and pins and pins[-1] in cells:
            return False
    return True


def flat_names(text):
    """Inner nets of xdut as a flat extraction names them: xdut.xphase.sl becomes xdut.xphase_sl."""
    previous = None
    while text != previous:
        previous, text = text, INNER.sub(r'xdut.\1_\2', text)
    return text


def run_deck(deck, folder, setup, flat=False):
    """Run benches/DECK.sp in its own folder; return its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2/libs.tech/ngspice/osdi'
    init = ['set num_threads=1', 'set ng_nomodcheck'] + [f'osdi {pdk / name}' for name in OSDI]
    (folder / '.spiceinit').write_text('\n'.join(init) + '\n')
    (folder / 'model_setup.spice').write_text(setup)
    text = (ROOT / 'benches' / f'{deck}.sp').read_text()
    if flat:
        text = flat_names(text)
    (folder / f'{deck}.sp').write_text(text)
    result = subprocess.run(['ngspice', '-b', f'{deck}.sp'], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f'{deck}.log').write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith('error') or 'failed!' in line or 'aborted' in line]
    if result.returncode != 0 or bad:
        raise BenchError(f'{deck} in {folder.name}: ' + (bad[0] if bad else f'ngspice exit {result.returncode}'))
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f'{deck}: unparsed figure: {line.strip()}') from None
    return figures


def network_values(folder):
    frequency = NETWORK_HZ
    _, (i_vg, i_out, i_vref, i_ccf, i_ccl) = extract.read_columns(folder / 'vg_driven', [2] * 5)
    _, (i_out_driven,) = extract.read_columns(folder / 'out_driven', [2])
    values = extract.network(frequency, i_vg[0], i_out[0], i_vref[0], i_out_driven[0])
    values['Cf_fast'] = extract.capacitance(frequency, i_ccf[0])
    values['Cf_lp'] = extract.capacitance(frequency, i_ccl[0])
    return values


def ota_values(folder, net, Cf):
    """Op amp parameters in one mode, with the network's feedback factor for the crossover."""
    curves = {}
    for load in LOADS:
        name = f'ac_{load * 1e12:g}p'
        f, (v_out, i_stim) = extract.read_columns(folder / name, [2, 2])
        curves[load] = (f, -v_out, -i_stim)
    f, gain, y_in = curves[LOADS[0]]
    A0 = extract.dc_gain(f, gain)
    gbw, f_unity = extract.gain_bandwidth(f, gain)
    k_bare = net['CI'] / (net['Cu'] + net['Cp'] + net['CI'])
    f_cross = extract.crossing(f, abs(k_bare * gain), 1.0, rising=False)
    Cin = extract.input_capacitance(f, y_in, f_cross)
    k = net['CI'] / (net['Cu'] + net['Cp'] + Cin + net['CI'])
    poles = [extract.second_pole(*curves[load][:2], k)[0] for load in LOADS]
    gm2, Cx = extract.pole_from_two_loads(LOADS[0], poles[0], LOADS[1], poles[1])
    vg_side = net['Cu'] + net['Cp'] + Cin
    C1 = extract.gp_gn_capacitance(Cx, net['CL'] + settling.series(vg_side, net['CI']), Cf)
    t, (v,) = extract.read_columns(folder / 'slew', [1])
    sr = extract.slew_rate(t, v, 0.9, 1.5)
    f_noise, (density,) = extract.read_columns(folder / 'noise_in', [1])

    # Above crossover the input-referred density climbs as the gain falls, and the closed loop
    # does not shape the output stage's noise by one pole, so we stop at ten closed-loop bandwidths.
    f_cl = k * gbw
    if f_noise[-1] < 10 * f_cl:
        raise extract.ExtractError(f'noise sweep ends below {10 * f_cl:g} Hz')
    last = int(np.searchsorted(f_noise, 10 * f_cl)) + 1
    return dict(A0=A0, gbw=gbw, f_unity=f_unity, Cin=Cin, gm2=gm2, C1=C1, Cx=Cx, slew=sr,
                w2_a=poles[0], w2_b=poles[1], k=k,
                noise_f=f_noise[:last], noise_psd=density[:last] ** 2)


def main():
    folder = Path(setting('SIGNOFF_DIR'))
    header, netlist = setting('SIGNOFF_HEADER'), setting('SIGNOFF_NETLIST')
    temperature = float(setting('SIGNOFF_TEMP')) + 273.15
    netlist_text = Path(netlist).read_text()
    sizes = extract.miller_capacitors(netlist_text)
    flat = is_flat(netlist_text)
    banks = extract.miller_banks(sizes)

    run_deck('model_network', folder / 'network', setup_text(1, header, netlist, banks))
    net = network_values(folder / 'network')
    figures, record = {}, {'network': net}

    # two ngspice runs at a time, each on one thread, so that the bench is not the last to end
    setups = {mode: setup_text(fast, header, netlist, banks) for mode, fast in MODES.items()}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {(deck, mode): pool.submit(run_deck, f'model_{deck}', folder / f'{deck}_{mode}',
                                          setups[mode], flat)
                for deck in ('step', 'ota') for mode in MODES}
        steps = {mode: jobs[('step', mode)].result() for mode in MODES}
        for mode in MODES:
            jobs[('ota', mode)].result()

    for mode in MODES:
        Cf = net[f'Cf_{mode}']
        ota = ota_values(folder / f'ota_{mode}', net, Cf)
        p = settling.Integrator(
            I0=ota['slew'] * Cf, gm1=2 * math.pi * ota['gbw'] * Cf, gm2=ota['gm2'], A0=ota['A0'],
            Cf=Cf, C1=ota['C1'], CL=net['CL'], Cu=net['Cu'], CI=net['CI'],
            Cin=ota['Cin'] + net['Cp'], Ron=net['Ron'])
        model = settling.transfer(p, STEP_IN)
        budget = noise.per_sample(p.Cu, p.CI, p.Cin, temperature, ota['noise_f'], ota['noise_psd'],
                                  ota['gbw'])

        step = steps[mode]
        for name in ('tsettle_ns', 'ring_ratio', 'step_v', 't0_ns'):
            if name not in step:
                raise BenchError(f'model_step ({mode}) printed no {name}')
        if abs(step['step_v'] / settling.ideal_step(p, STEP_IN) - 1) > 0.05:
            raise BenchError(f'model_step ({mode}): out moved {step["step_v"]:g} V, not '
                             f'{settling.ideal_step(p, STEP_IN):.3f} V')
        measured = step['tsettle_ns'] * 1e-9
        error = 100 * abs(model.t_exit - measured) / measured

        figures.update({
            f'{mode}_err_pct': error,
            f'{mode}_model_ns': model.t_exit * 1e9,
            f'{mode}_transistor_ns': measured * 1e9,
            f'{mode}_paper_ns': model.t_paper * 1e9,
            f'{mode}_slew_ns': model.Ts * 1e9,
            f'{mode}_model_ring': model.ring_ratio,
            f'{mode}_transistor_ring': step['ring_ratio'],
            f'{mode}_zeta': model.zeta,
            f'{mode}_gm1_us': p.gm1 * 1e6,
            f'{mode}_gm2_us': p.gm2 * 1e6,
            f'{mode}_i0_ua': p.I0 * 1e6,
            f'{mode}_a0_db': 20 * math.log10(p.A0),
            f'{mode}_cf_ff': p.Cf * 1e15,
            f'{mode}_c1_ff': p.C1 * 1e15,
            f'{mode}_cin_ff': ota['Cin'] * 1e15,
            f'{mode}_noise_uv': budget.total * 1e6,
        })
        record[mode] = dict(parameters=dataclasses.asdict(p),
                            model=dict(t_exit=model.t_exit, t_paper=model.t_paper, Ts=model.Ts,
                                       ring_ratio=model.ring_ratio, zeta=model.zeta,
                                       v_final=model.v_final),
                            transistor=step,
                            noise=dict(sampling=budget.sampling, transfer=budget.transfer,
                                       ota=budget.ota, total=budget.total))
        write_wave(folder / f'model_wave_{mode}', model)

    figures.update({'cs_ff': net['Cu'] * 1e15, 'cint_ff': net['CI'] * 1e15,
                    'cp_ff': net['Cp'] * 1e15, 'cl_ff': net['CL'] * 1e15, 'ron_ohm': net['Ron']})
    (folder / 'model.json').write_text(json.dumps(record, indent=1, default=float))
    for name, value in figures.items():
        print(f'{name} = {value:.6g}')


def write_wave(path, model):
    """The model's error over the transfer, in bands, for the datasheet plots."""
    t = np.linspace(0, 1.5 * model.t_paper, 1500)
    band = model.E * abs(settling.ideal_step(model.p, model.Vi))
    error = (model.v0(t) - model.v_final) / band
    np.savetxt(path, np.column_stack([t, -error]))


if __name__ == '__main__':
    try:
        main()
    except (BenchError, extract.ExtractError, ValueError) as problem:
        print(f'error: {problem}', file=sys.stderr)
        sys.exit(1)

"""Output noise per sample of the SC integrator, an estimate rather than a noise analysis."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23   # J/K


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f'{name} must be positive and finite, got {value}')


def _not_negative(name, value):
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(f'{name} must be finite and not negative, got {value}')


def ktc_sampling(Cu, CI, T):
    """kT/Cu sampled on Cu, at the output (V^2)."""
    _positive('Cu', Cu)
    _positive('CI', CI)
    _positive('T', T)
    return BOLTZMANN * T / Cu * (Cu / CI) ** 2


def ktc_transfer(Cu, CI, Cin, T):
    """Switch noise of the transfer phase, kT/(Cu + Cin), at the output (V^2).

    We take the switch noise as band-limited by the switch time constant only and integrate it
    fully, which holds while that time constant is well below the settling time.
    """
    _positive('Cu', Cu)
    _positive('CI', CI)
    _not_negative('Cin', Cin)
    _positive('T', T)
    return BOLTZMANN * T / (Cu + Cin) * (Cu / CI) ** 2


def ota_output(f, psd_in, k, f_cl):
    """Op amp noise at the output (V^2): psd_in (V^2/Hz) times (1/k)^2 and one closed-loop pole."""
    f = np.asarray(f, dtype=float)
    psd_in = np.asarray(psd_in, dtype=float)
    _positive('k', k)
    _positive('f_cl', f_cl)
    if f.ndim != 1 or f.shape != psd_in.shape or f.size < 2:
        raise ValueError('f and psd_in must be one-dimensional arrays of the same length')
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError('f must be positive, finite and increasing')
    if not np.all(np.isfinite(psd_in)) or np.any(psd_in < 0):
        raise ValueError('psd_in must be finite and not negative')
    # the pole cuts the integrand only slowly, so the axis must run well past it
    if f[-1] < 10.0 * f_cl:
        raise ValueError(f'f ends at {f[-1]:g} Hz, below 10 f_cl = {10.0 * f_cl:g} Hz')
    shaped = psd_in / k ** 2 / (1.0 + (f / f_cl) ** 2)
    return float(np.trapezoid(shaped, f))


@dataclass(frozen=True)
class NoiseBudget:
    sampling: float         # V rms at the output
    transfer: float         # V rms at the output
    ota: float              # V rms at the output
    total: float            # V rms at the output
    input_referred: float   # V rms, total divided by Cu/CI


def per_sample(Cu, CI, Cin, T, f, psd_in, f_u):
    """Noise budget of one sample. f_u is the op amp's unity-gain frequency in Hz."""
    _positive('f_u', f_u)
    sampling = ktc_sampling(Cu, CI, T)
    transfer = ktc_transfer(Cu, CI, Cin, T)
    k = CI / (Cu + Cin + CI)
    ota = ota_output(f, psd_in, k, k * f_u)
    total = math.sqrt(sampling + transfer + ota)
    return NoiseBudget(math.sqrt(sampling), math.sqrt(transfer), math.sqrt(ota), total,
                       total / (Cu / CI))

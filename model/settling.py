"""Charge-transfer and hold settling of the SC integrator, after T. Fulop, "Amplifier slew rate and
frequency dependent gain effects in switched-capacitor circuits"."""

import math
import numbers
from dataclasses import MISSING, dataclass, field, fields

import numpy as np
from scipy.optimize import brentq


def series(a, b):
    """Series combination a x b of two capacitors."""
    return a * b / (a + b)


@dataclass(frozen=True)
class Integrator:
    I0: float    # A, first-stage current limit (slewing)
    gm1: float   # S
    gm2: float   # S
    A0: float    # V/V, DC open-loop gain
    Cf: float    # F, Miller capacitance (the paper's C_f)
    C1: float    # F, first-stage output node capacitance (gp/gn)
    CL: float    # F, load on the op amp output, without C_I
    Cu: float    # F, sampling capacitor
    CI: float    # F, integrating capacitor
    Cin: float = 0.0   # F, op amp input plus virtual-ground parasitics, from v1 to ground
    Ron: float = 0.0   # ohm, switch resistance in series with Cu in charge transfer

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise ValueError(f'{item.name} must be a number, got {value!r}')
            if not math.isfinite(value):
                raise ValueError(f'{item.name} must be finite, got {value}')
        for name in ('I0', 'gm1', 'gm2', 'A0', 'Cf', 'CL', 'Cu', 'CI'):
            if getattr(self, name) <= 0:
                raise ValueError(f'{name} must be positive, got {getattr(self, name)}')
        for name in ('C1', 'Cin', 'Ron'):
            if getattr(self, name) < 0:
                raise ValueError(f'{name} must not be negative, got {getattr(self, name)}')

    @classmethod
    def from_dict(cls, values):
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.default is MISSING}
        missing = sorted(required - set(values))
        unknown = sorted(set(values) - names)
        problems = [f'missing {name}' for name in missing] + [f'unknown {name}' for name in unknown]
        if problems:
            raise ValueError('integrator parameters: ' + ', '.join(problems))
        return cls(**values)


# Input parasitics
# Cin sits in parallel with Cu at v1, so the paper's network holds with Cu' = Cu + Cin driven by
# Vi' = Vi Cu/Cu'. The final output -Cu Vi/CI does not change.

def transfer_capacitor(p):
    return p.Cu + p.Cin


def effective_step(p, Vi):
    return Vi * p.Cu / transfer_capacitor(p)


# Transient analysis, start values (eqs. 8 to 11)

def start_values(p):
    """U and L of eqs. 8 and 10: v1(+0) = U Vi', v0(+0) = L Vi', v2(+0) = 0."""
    Cu = transfer_capacitor(p)
    U = Cu / (Cu + series(p.CI, p.CL))
    L = series(Cu, p.CI) / (p.CL + series(Cu, p.CI))
    return U, L


def feedback_factor(p):
    """k under eq. 23, taken as C_I/(C_u + C_I), the form that reproduces Table I."""
    return p.CI / (transfer_capacitor(p) + p.CI)


def ideal_step(p, Vi):
    """alpha Vi of eq. 28."""
    return p.Cu * Vi / p.CI


# Op amp poles (Op amp model for transient analysis, eq. 3, and eq. 20)

def omega_1(p):
    return p.gm1 / (p.A0 * p.Cf)


def miller_pole(gm2, load, C1, Cf):
    # The paper drops C1 under eq. 3. We keep it with the two-pole Miller (pole-splitting) result,
    # which is gm2/load again for C1 = 0.
    return gm2 / (load + C1 * (1.0 + load / Cf))


def omega_2_star(p):
    """Eq. 20, the second pole in charge transfer, with C1."""
    return miller_pole(p.gm2, p.CL + series(transfer_capacitor(p), p.CI), p.C1, p.Cf)


def omega_2_hold(p):
    """Second pole in hold (eq. 41), with C1 and the load CL + CI x Cin."""
    return miller_pole(p.gm2, p.CL + series(p.CI, p.Cin), p.C1, p.Cf)


def switch_delay(p):
    # Our first-order addition, not the paper's: the step through Ron delays both settling times
    rest = p.Cin + series(p.CI, p.CL)
    return p.Ron * p.Cu * rest / (p.Cu + rest)


# Transient analysis, case (i) A, slewing period (eqs. 17 to 23)

def slewing(p, Vi):
    U, _ = start_values(p)
    return U * effective_step(p, Vi) > p.I0 / p.gm1


def slew_output(p, Vi, t):
    """v0(t) while i1 = I0, eq. 19."""
    t = np.asarray(t, dtype=float)
    w1, w2 = omega_1(p), omega_2_star(p)
    _, L = start_values(p)
    rise = 1.0 - w2 / (w2 - w1) * np.exp(-w1 * t) + w1 / (w2 - w1) * np.exp(-w2 * t)
    return -p.I0 * p.A0 / p.gm1 * rise + L * effective_step(p, Vi) * np.exp(-w2 * t)


def slew_first_stage(p, t):
    """v2(t) from eq. 17 with i1 = I0 (eq. 18)."""
    t = np.asarray(t, dtype=float)
    return -p.I0 * p.A0 / p.gm1 * -np.expm1(-omega_1(p) * t)


def slew_input(p, Vi, t):
    """v1(t) from eqs. 14 and 15, the right-hand side of eq. 23."""
    U, L = start_values(p)
    Vi_eff = effective_step(p, Vi)
    return U * Vi_eff + feedback_factor(p) * (slew_output(p, Vi, t) - L * Vi_eff)


def slew_time(p, Vi):
    """T_s from eq. 23, v1(T_s) = I0/gm1 (eq. 22)."""
    threshold = p.I0 / p.gm1

    def excess(t):
        return float(slew_input(p, Vi, t)) - threshold

    if excess(0.0) <= 0:
        raise ValueError(f'Vi = {Vi} V does not slew (U Vi\' is not above I0/gm1)')

    # v0 falls monotonically while slewing (it lags v2, which only falls), so v1 does too and the
    # root is unique. Its limit for t -> infinity tells whether the stage ever leaves slewing.
    U, L = start_values(p)
    Vi_eff = effective_step(p, Vi)
    k = feedback_factor(p)
    if U * Vi_eff - k * (p.I0 * p.A0 / p.gm1 + L * Vi_eff) - threshold >= 0:
        raise ValueError('no sign change in eq. 23: the first stage never leaves slewing')

    # Upper end starts at the charge estimate (v1 falls by U Vi' at the slew rate I0/Cf through k)
    # and doubles until v1 is below the threshold.
    high = (U * Vi_eff / k + L * Vi_eff) * p.Cf / p.I0 + 1.0 / omega_2_star(p)
    while excess(high) > 0:
        high *= 2.0
    return brentq(excess, 0.0, high, xtol=1e-18, rtol=1e-13, maxiter=500)


# Transient analysis, linear region (eqs. 24 to 35) and hold (eqs. 41 to 47)

def damping(w1, w2, A0k):
    """zeta and omega_n of eqs. 25 and 28 (eqs. 41 and 43 in hold, where k = 1)."""
    omega_n = math.sqrt((1.0 + A0k) * w1 * w2)
    return (w1 + w2) / (2.0 * omega_n), omega_n


def ring_coefficients(zeta, omega_n, w1, w2, A0k, target, v0, v2):
    """K and beta of eqs. 29 to 32 (eqs. 44 to 47 in hold) for zeta < 1."""
    root = math.sqrt(1.0 - zeta * zeta)
    X = (1.0 - 2.0 * zeta * zeta + zeta * (w1 / omega_n + v2 / v0 * w2 / omega_n)
         + A0k / (1.0 + A0k) * target / v0)
    Y = root * w2 / omega_n * (1.0 - v2 / v0)
    K = (1.0 + A0k) / A0k * v0 / target * math.hypot(X, Y)
    # atan2, because arctg(Y/X) alone leaves the quadrant open and a wrong one flips the ringing
    beta = math.atan2(Y, X) + math.atan2(root, zeta)
    return K, beta


@dataclass(frozen=True)
class Ringing:
    """Second-order linear response from t0: eq. 27 in charge transfer, eq. 42 in hold.

    The output tends to -target A0k/(1 + A0k). target is alpha Vi in charge transfer and
    -v_I(T/2) in hold.
    """
    t0: float
    target: float
    A0k: float
    w1: float
    w2: float
    v0_start: float
    v2_start: float
    zeta: float = field(init=False)
    omega_n: float = field(init=False)
    K: float = field(init=False)
    beta: float = field(init=False)

    def __post_init__(self):
        zeta, omega_n = damping(self.w1, self.w2, self.A0k)
        object.__setattr__(self, 'zeta', zeta)
        object.__setattr__(self, 'omega_n', omega_n)
        K, beta = math.nan, math.nan
        if zeta < 1.0:
            K, beta = ring_coefficients(zeta, omega_n, self.w1, self.w2, self.A0k, self.target,
                                        self.v0_start, self.v2_start)
        object.__setattr__(self, 'K', K)
        object.__setattr__(self, 'beta', beta)

    @property
    def v_final(self):
        return -self.target * self.A0k / (1.0 + self.A0k)

    @property
    def sigma(self):
        return 0.5 * (self.w1 + self.w2)

    @property
    def omega_d(self):
        return self.omega_n * math.sqrt(1.0 - self.zeta ** 2) if self.zeta < 1.0 else 0.0

    @property
    def amplitude(self):
        """Error amplitude -v_final K/sqrt(1 - zeta^2) in front of the sine of eq. 27."""
        return -self.v_final * self.K / math.sqrt(1.0 - self.zeta ** 2)

    # Start error and slope for the no-ringing case
    def _start(self):
        e0 = self.v0_start - self.v_final
        return e0, self.w2 * (self.v2_start - self.v0_start)

    def _real_poles(self):
        # Slow pole from the product of the roots, to avoid cancellation when w2 is far out.
        spread = self.omega_n * math.sqrt(max(self.zeta ** 2 - 1.0, 0.0))
        fast = self.sigma + spread
        return fast, self.omega_n ** 2 / fast, spread

    def error(self, t, order=0):
        """v0(t) - v_final (order 0) or its time derivative (order 1)."""
        tau = np.asarray(t, dtype=float) - self.t0
        if self.zeta < 1.0:
            phase = self.omega_d * tau + self.beta
            decay = self.amplitude * np.exp(-self.sigma * tau)
            if order == 0:
                return decay * np.sin(phase)
            return decay * (self.omega_d * np.cos(phase) - self.sigma * np.sin(phase))

        # No ringing: eq. 27 does not apply, so we fit two real modes (or a double pole) to the
        # start error and slope that v0(t_i) and v2(t_i) give through eq. 16.
        e0, slope = self._start()
        fast, slow, spread = self._real_poles()
        if spread < 1e-6 * self.sigma:
            s = self.sigma
            a, b = e0, slope + s * e0
            if order == 0:
                return (a + b * tau) * np.exp(-s * tau)
            return (b - s * (a + b * tau)) * np.exp(-s * tau)
        c_slow = (slope + fast * e0) / (fast - slow)
        c_fast = e0 - c_slow
        if order == 0:
            return c_fast * np.exp(-fast * tau) + c_slow * np.exp(-slow * tau)
        return -fast * c_fast * np.exp(-fast * tau) - slow * c_slow * np.exp(-slow * tau)

    def output(self, t):
        """Eq. 27 (eq. 42 in hold)."""
        return self.v_final + self.error(t)

    def first_stage(self, t):
        """v2(t) from eq. 16, v2 = v0 + (dv0/dt)/omega_2."""
        return self.output(t) + self.error(t, order=1) / self.w2

    # Settling in the band

    def settling(self, band):
        """(t_paper, t_exit, ring_ratio), all measured from t0."""
        if self.zeta < 1.0:
            return self._settling_ringing(band)
        t = self._settling_monotonic(band)
        return t, t, 0.0

    def _peak(self, n):
        # Extrema of the error lie at omega_d tau + beta = phi + n pi, tan(phi) = omega_d/sigma.
        phi = math.atan2(math.sqrt(1.0 - self.zeta ** 2), self.zeta)
        tau = (phi - self.beta + n * math.pi) / self.omega_d
        return tau, abs(self.amplitude) * math.sin(phi) * math.exp(-self.sigma * tau)

    def _settling_ringing(self, band):
        phi = math.atan2(math.sqrt(1.0 - self.zeta ** 2), self.zeta)
        first = math.floor((self.beta - phi) / math.pi) + 1
        while self._peak(first)[0] <= 0:
            first += 1
        while self._peak(first - 1)[0] > 0:
            first -= 1

        # First peak inside the band, from the envelope, then checked
        envelope = abs(self.amplitude) * math.sin(phi)
        needed = math.log(envelope / band) / self.sigma if envelope > band else 0.0
        inside = max(first, math.ceil((needed * self.omega_d + self.beta - phi) / math.pi))
        while inside > first and self._peak(inside - 1)[1] <= band:
            inside -= 1
        while self._peak(inside)[1] > band:
            inside += 1
        t_paper, peak = self._peak(inside)

        def excess(tau):
            return abs(float(self.error(self.t0 + tau))) - band

        # |error| falls monotonically from the last peak outside the band to the next zero.
        if inside > first:
            start = self._peak(inside - 1)[0]
            t_exit = brentq(excess, start, start + (math.pi - phi) / self.omega_d, xtol=1e-18)
        elif excess(0.0) > 0:
            t_exit = brentq(excess, 0.0, t_paper - phi / self.omega_d, xtol=1e-18)
        else:
            t_exit = 0.0
        return t_paper, t_exit, peak / band

    def _settling_monotonic(self, band):
        def excess(tau):
            return abs(float(self.error(self.t0 + tau))) - band

        # At most one extremum of the error for tau > 0, and only after its one zero crossing.
        # From there on |error| decays monotonically.
        e0, slope = self._start()
        fast, slow, spread = self._real_poles()
        peak = 0.0
        if spread >= 1e-6 * self.sigma:
            c_slow = (slope + fast * e0) / (fast - slow)
            c_fast = e0 - c_slow
            if c_slow != 0 and -c_fast * fast / (c_slow * slow) > 1.0:
                peak = math.log(-c_fast * fast / (c_slow * slow)) / (fast - slow)
        else:
            b = slope + self.sigma * e0
            if b != 0 and (b - self.sigma * e0) / (self.sigma * b) > 0:
                peak = (b - self.sigma * e0) / (self.sigma * b)

        if excess(peak) > 0:
            low, high = peak, peak + 1.0 / slow
            while excess(high) > 0:
                high = peak + 2.0 * (high - peak)
        elif excess(0.0) > 0:
            low, high = 0.0, peak
        else:
            return 0.0
        return brentq(excess, low, high, xtol=1e-18)

    def eq33(self, E):
        """T_SL of eq. 33, as printed, with E as a fraction."""
        if self.zeta >= 1.0:
            return math.nan
        root = math.sqrt(1.0 - self.zeta ** 2)
        phi = math.atan(root / self.zeta)
        # |K|, because K of eq. 29 takes the sign of v0(t_i), which is negative after slewing
        inner = 100.0 / (100.0 * E) * abs(self.K) / root * math.sin(phi)
        return 2.0 / (self.w1 + self.w2) * (math.log(inner) + phi)


# Transient analysis, charge transfer interval (eqs. 7 to 35)

@dataclass(frozen=True)
class Transfer:
    p: Integrator
    Vi: float
    E: float
    Ts: float
    t_paper: float
    t_exit: float
    ring_ratio: float
    zeta: float
    omega_n: float
    omega_d: float
    omega1: float
    omega2_star: float
    k: float
    U: float
    L: float
    v_final: float
    gain_error: float
    slewing: bool
    tau_sw: float
    t_sl_eq33: float
    linear: Ringing

    def _piecewise(self, t, slew, linear):
        t = np.asarray(t, dtype=float)
        if np.any(t < 0):
            raise ValueError('the charge transfer starts at t = 0')
        if not self.slewing:
            return linear(t)
        # each formula only on its own interval, to avoid overflow far outside it
        out = np.empty_like(t)
        early = t < self.Ts
        out[early] = slew(t[early])
        out[~early] = linear(t[~early])
        return out

    def v0(self, t):
        """Output over the charge transfer: eq. 19 before T_s, eq. 27 after."""
        return self._piecewise(t, lambda x: slew_output(self.p, self.Vi, x), self.linear.output)

    def v2(self, t):
        return self._piecewise(t, lambda x: slew_first_stage(self.p, x), self.linear.first_stage)

    def v1(self, t):
        """Virtual ground from eqs. 14 and 15 (charge at v1)."""
        return self.k * (ideal_step(self.p, self.Vi) + self.v0(t))


def transfer(p, Vi, E=1e-3):
    """Charge transfer of a step Vi > 0 applied at t = 0, settled to E of alpha Vi."""
    if not (math.isfinite(Vi) and Vi > 0):
        raise ValueError(f'Vi must be positive and finite, got {Vi}')
    if not (math.isfinite(E) and 0 < E < 1):
        raise ValueError(f'E must lie between 0 and 1, got {E}')

    k = feedback_factor(p)
    U, L = start_values(p)
    w1, w2 = omega_1(p), omega_2_star(p)
    step = ideal_step(p, Vi)
    A0k = p.A0 * k

    # case (i) slews first, case (ii) is linear from t = +0 (eq. 35)
    slews = slewing(p, Vi)
    if slews:
        Ts = slew_time(p, Vi)
        v0_start = float(slew_output(p, Vi, Ts))
        v2_start = float(slew_first_stage(p, Ts))
    else:
        Ts = 0.0
        v0_start = L * effective_step(p, Vi)
        v2_start = 0.0
    linear = Ringing(Ts, step, A0k, w1, w2, v0_start, v2_start)

    # eq. 27 final value, error band of alpha Vi
    tau_sw = switch_delay(p)
    t_paper, t_exit, ring_ratio = linear.settling(E * step)
    return Transfer(
        p=p, Vi=Vi, E=E, Ts=Ts,
        t_paper=Ts + t_paper + tau_sw, t_exit=Ts + t_exit + tau_sw, ring_ratio=ring_ratio,
        zeta=linear.zeta, omega_n=linear.omega_n, omega_d=linear.omega_d,
        omega1=w1, omega2_star=w2, k=k, U=U, L=L,
        v_final=linear.v_final, gain_error=1.0 / (1.0 + A0k),
        slewing=slews, tau_sw=tau_sw, t_sl_eq33=linear.eq33(E), linear=linear)


# Transient analysis, hold interval (eqs. 36 to 47)

def hold_response(p, tr, half_period):
    """The hold transient from the node voltages at T/2.

    With Cin the held plate of CI is not isolated, so v_I moves with v1 as in eq. 14 with Cu -> Cin,
    and the loop gain is A0 CI/(CI + Cin). For Cin = 0 this is eqs. 36 to 47 as printed.
    """
    if half_period <= tr.Ts:
        raise ValueError('the hold starts in slewing; eq. 42 needs the linear region at T/2')
    v0 = float(tr.v0(half_period))
    v2 = float(tr.v2(half_period))
    v1 = float(tr.v1(half_period))
    k_hold = p.CI / (p.CI + p.Cin)
    target = (v1 - k_hold * v0) / k_hold
    return Ringing(half_period, target, p.A0 * k_hold, omega_1(p), omega_2_hold(p), v0, v2)


def hold(p, tr, t, half_period):
    """Output in hold, eq. 42, for t >= T/2."""
    t = np.asarray(t, dtype=float)
    if np.any(t < half_period):
        raise ValueError('the hold starts at T/2')
    return hold_response(p, tr, half_period).output(t)

# ---------------------------------------------------------------------------------------------
# measure.py    delays, slews, hazards and settling from sampled waveforms
# ---------------------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import OrsacError

SETTLE_FRACTION = 0.01          # of the swing, against the state's own DC level


class MeasureError(OrsacError):
    pass


# == Thresholds ===============================================================================

@dataclass(frozen=True)
class Thresholds:
    vdd: float
    input_rise: float = 50.0        # percent of the swing
    input_fall: float = 50.0
    output_rise: float = 50.0
    output_fall: float = 50.0
    slew_lower_rise: float = 20.0
    slew_upper_rise: float = 80.0
    slew_lower_fall: float = 20.0
    slew_upper_fall: float = 80.0
    slew_derate: float = 1.0

    def level(self, pct: float) -> float:
        return self.vdd * pct / 100.0


# == Crossings ================================================================================

def crossings(t: np.ndarray, v: np.ndarray, level: float,
              smooth: bool = False) -> tuple[np.ndarray, np.ndarray]:
    """Times at which v crosses level and their senses (+1 up, -1 down).

    The time is linear between samples. With smooth=True, for a cell's output, it comes from
    the cubic through the four samples around the crossing where that cubic is monotone, which
    takes out most of the error of a straight line across a coarse time step. Inputs are
    straight ramps sampled at their corners and are read linearly."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("crossings: time and value vectors differ in shape")
    if t.size < 2:
        return np.empty(0), np.empty(0, dtype=int)
    above = v >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    frac = (level - v0) / (v1 - v0)
    times = t0 + frac * (t1 - t0)
    senses = np.where(above[idx + 1], 1, -1)
    if smooth and t.size >= 4:
        times = _cubic_refine(t, v, level, idx, times)
    return times, senses


def _cubic_refine(t, v, level, idx, linear):
    """Refine crossings in [t[i], t[i+1]] with the cubic through samples i-1 .. i+2."""
    out = linear.copy()
    n = t.size
    for m, i in enumerate(idx):
        j0 = min(max(i - 1, 0), n - 4)
        tt = t[j0:j0 + 4] - t[i]
        vv = v[j0:j0 + 4] - level
        if np.any(np.diff(tt) <= 0):
            continue
        # Lagrange cubic on a fine grid, then one secant step
        h = t[i + 1] - t[i]
        xs = np.linspace(0.0, h, 33)
        ys = np.zeros_like(xs)
        for a in range(4):
            term = np.full_like(xs, vv[a])
            for b in range(4):
                if b != a:
                    term *= (xs - tt[b]) / (tt[a] - tt[b])
            ys += term
        d = np.diff(ys)
        if not (np.all(d > 0) or np.all(d < 0)):
            continue                    # not monotone, straight line kept
        k = int(np.nonzero(np.sign(ys[1:]) != np.sign(ys[:-1]))[0][0]) if np.any(
            np.sign(ys[1:]) != np.sign(ys[:-1])) else None
        if k is None:
            continue
        x = xs[k] - ys[k] * (xs[k + 1] - xs[k]) / (ys[k + 1] - ys[k])
        out[m] = t[i] + x
    return out


# == Integrals ================================================================================

def value_at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    return float(np.interp(when, t, v))


def integrate(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Trapezoidal integral of y over [t0, t1], interpolating at both ends."""
    i0 = int(np.searchsorted(t, t0, side="right"))
    i1 = int(np.searchsorted(t, t1, side="left"))
    ts = np.concatenate(([t0], t[i0:i1], [t1]))
    ys = np.concatenate(([value_at(t, y, t0)], y[i0:i1], [value_at(t, y, t1)]))
    return float(np.trapezoid(ys, ts))


# == Inputs ===================================================================================

def input_time(t, v, rising: bool, th: Thresholds, what: str) -> float:
    """The input's threshold crossing in the window (its last one, in the expected sense)."""
    level = th.level(th.input_rise if rising else th.input_fall)
    times, senses = crossings(t, v, level)
    want = 1 if rising else -1
    times = times[senses == want]
    if times.size == 0:
        raise MeasureError(f"{what}: the input never crosses {level:.4g} V")
    return float(times[-1])


def first_input_time(t, inputs: dict[str, tuple[np.ndarray, bool]], th: Thresholds, what: str):
    """(earliest threshold time, latest threshold time) over the changing inputs."""
    # The transition delay runs from the first changing input to reach its threshold, however
    # far the others are skewed, to the last crossing of the last changing output (An Improved
    # Input Test Pattern for Characterization of Full Adder Circuits, sect. II). It may be
    # negative.
    if not inputs:
        raise MeasureError(f"{what}: no changing input")
    times = [input_time(t, v, rising, th, f"{what}, input {name}")
             for name, (v, rising) in inputs.items()]
    return min(times), max(times)


# == Outputs ==================================================================================

@dataclass
class OutputResult:
    changes: bool
    rising: bool | None
    n_cross: int
    last_cross: float | None        # time of the last threshold crossing
    slew: float | None
    hazard: bool
    glitch: bool


def output_edge(t, v, exp_prev: int, exp_cur: int, th: Thresholds, dc_final: float,
                what: str) -> OutputResult:
    """Judge one output over one window against its expected values.

    dc_final is the output's DC level in the window's final state."""
    # An output not settled to that level at the end of the window is an error, never a
    # shorter result.
    swing = th.vdd
    end_v = float(v[-1])
    if abs(end_v - dc_final) > SETTLE_FRACTION * swing:
        raise MeasureError(f"{what}: unsettled at the end of the window "
                           f"({end_v:.4g} V against the state's DC level {dc_final:.4g} V)")

    # steady output, any crossing a glitch
    if exp_prev == exp_cur:
        level = th.level(th.output_rise if exp_cur == 0 else th.output_fall)
        times, _ = crossings(t, v, level, smooth=True)
        return OutputResult(False, None, int(times.size), None, None, False, times.size > 0)

    # changing output, several crossings a hazard
    rising = exp_cur == 1
    level = th.level(th.output_rise if rising else th.output_fall)
    times, senses = crossings(t, v, level, smooth=True)
    n = int(times.size)
    if n == 0:
        raise MeasureError(f"{what}: the output should {'rise' if rising else 'fall'} "
                           f"but never crosses {level:.4g} V")
    if n % 2 == 0:
        raise MeasureError(f"{what}: hazard with an even count of crossings ({n}): the output "
                           f"ends where it started")
    if senses[-1] != (1 if rising else -1):
        raise MeasureError(f"{what}: the last crossing is in the wrong sense")

    # An arc delay ends at the output's own last crossing in the window, not at another
    # output's or at its own first.
    last = float(times[-1])

    # slew of the final edge
    lo_pct = th.slew_lower_rise if rising else th.slew_lower_fall
    hi_pct = th.slew_upper_rise if rising else th.slew_upper_fall
    lo, hi = th.level(lo_pct), th.level(hi_pct)
    t_lo, s_lo = crossings(t, v, lo, smooth=True)
    t_hi, s_hi = crossings(t, v, hi, smooth=True)
    want = 1 if rising else -1
    # far threshold's last crossing, near threshold's last before it
    far_t, far_s, near_t, near_s = (t_hi, s_hi, t_lo, s_lo) if rising else (t_lo, s_lo, t_hi, s_hi)
    far = far_t[far_s == want]
    if far.size == 0:
        raise MeasureError(f"{what}: the output never crosses the slew threshold {hi_pct if rising else lo_pct} %")
    t_far = far[-1]
    near = near_t[(near_s == want) & (near_t <= t_far)]
    if near.size == 0:
        raise MeasureError(f"{what}: the output's final edge has no {lo_pct if rising else hi_pct} % crossing")
    slew = (t_far - near[-1]) / th.slew_derate
    return OutputResult(True, rising, n, last, float(slew), n > 1, False)

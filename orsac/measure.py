# ---------------------------------------------------------------------------------------------
# measure.py    delays, slews, hazards and settling from sampled waveforms
# ---------------------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import asdict, dataclass, fields

import numpy as np

from . import OrsacError

SETTLE_FRACTION = 0.01          # of the swing, against the state's own DC level


class MeasureError(OrsacError):
    pass


# == Thresholds ===============================================================================

@dataclass(frozen=True)
class Thresholds:
    """Trip points in percent of the swing, named as the Liberty header names them."""
    vdd: float
    input_threshold_pct_rise:      float = 50.0
    input_threshold_pct_fall:      float = 50.0
    output_threshold_pct_rise:     float = 50.0
    output_threshold_pct_fall:     float = 50.0
    slew_lower_threshold_pct_rise: float = 20.0
    slew_upper_threshold_pct_rise: float = 80.0
    slew_lower_threshold_pct_fall: float = 20.0
    slew_upper_threshold_pct_fall: float = 80.0
    slew_derate_from_library:      float = 1.0

    @classmethod
    def from_header(cls, header: dict, vdd: float) -> "Thresholds":
        """The trip points of a library header read as a dict (kit.Kit.header)."""
        names = [f.name for f in fields(cls) if f.name != "vdd"]
        missing = [name for name in names if name not in header]
        if missing:
            raise OrsacError(f"the library header gives no {', '.join(missing)}")
        return cls(vdd=vdd, **{name: header[name] for name in names})

    def level(self, pct: float) -> float:
        return self.vdd * pct / 100.0

    def key_fields(self) -> dict:
        """The trip points as a cache key spells them."""
        return {KEY_NAMES.get(name, name): value for name, value in asdict(self).items()}


# The cache key spells the trip points with the names the fields had when the cache's format
# was first written, so that results measured before they took Liberty's names are found again.
KEY_NAMES = {
    "input_threshold_pct_rise":      "input_rise",
    "input_threshold_pct_fall":      "input_fall",
    "output_threshold_pct_rise":     "output_rise",
    "output_threshold_pct_fall":     "output_fall",
    "slew_lower_threshold_pct_rise": "slew_lower_rise",
    "slew_upper_threshold_pct_rise": "slew_upper_rise",
    "slew_lower_threshold_pct_fall": "slew_lower_fall",
    "slew_upper_threshold_pct_fall": "slew_upper_fall",
    "slew_derate_from_library":      "slew_derate",
}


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
    idx, times, senses = _linear(t, v, level)
    if smooth and t.size >= 4:
        lo = np.zeros_like(idx)
        times = _cubic_refine(t, v, level, idx, times, lo, lo + t.size)
    return times, senses


def _linear(t, v, level):
    """Sample index before each crossing, its straight-line time and its sense."""
    above = v >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    frac = (level - v0) / (v1 - v0)
    return idx, t0 + frac * (t1 - t0), np.where(above[idx + 1], 1, -1)


CUBIC_POINTS = 33                   # cubic samples across the crossing's interval


def _cubic_refine(t, v, level, idx, linear, lo, hi):
    """Refine crossings in [t[i], t[i+1]] with the cubic through samples i-1 .. i+2, kept
    within samples lo .. hi - 1 of the crossing's own window."""
    out = linear.copy()
    if idx.size == 0:
        return out
    j0 = np.minimum(np.maximum(idx - 1, lo), hi - 4)
    stencil = j0[:, None] + np.arange(4)
    tt = t[stencil] - t[idx][:, None]
    vv = v[stencil] - level
    ok = np.all(np.diff(tt, axis=1) > 0, axis=1)

    # Lagrange cubic on a fine grid, then one secant step; a stencil with repeated times is
    # worked through and then dropped
    h = t[idx + 1] - t[idx]
    xs = np.linspace(0.0, h, CUBIC_POINTS, axis=1)
    ys = np.zeros_like(xs)
    with np.errstate(divide="ignore", invalid="ignore"):
        for a in range(4):
            term = np.repeat(vv[:, a:a + 1], CUBIC_POINTS, axis=1)
            for b in range(4):
                if b != a:
                    term *= (xs - tt[:, b:b + 1]) / (tt[:, a:a + 1] - tt[:, b:b + 1])
            ys += term
    d = np.diff(ys, axis=1)
    ok &= np.all(d > 0, axis=1) | np.all(d < 0, axis=1)
    change = np.sign(ys[:, 1:]) != np.sign(ys[:, :-1])
    ok &= change.any(axis=1)
    rows = np.nonzero(ok)[0]
    k = np.argmax(change[rows], axis=1)
    x0, x1 = xs[rows, k], xs[rows, k + 1]
    y0, y1 = ys[rows, k], ys[rows, k + 1]
    out[rows] = t[idx[rows]] + (x0 - y0 * (x1 - x0) / (y1 - y0))
    return out


# == Sampled waves =============================================================================

class Wave:
    """One vector sampled over one window."""

    def __init__(self, t, v):
        self.t, self.v = t, v

    def crossings(self, level: float, smooth: bool = False):
        return crossings(self.t, self.v, level, smooth)

    @property
    def end(self) -> float:
        return float(self.v[-1])


class Trace:
    """One analysis cut into windows. Each vector's crossings of a level are found once for
    the whole analysis and handed out window by window, exactly as if each window's samples
    had been measured alone."""

    def __init__(self, t, vectors: dict[str, np.ndarray], bounds: list[tuple[float, float]]):
        self.t = np.ascontiguousarray(t, dtype=float)
        self.vectors = {name: np.ascontiguousarray(v, dtype=float) for name, v in vectors.items()}
        self.bounds = bounds
        self.i0 = np.searchsorted(self.t, [b[0] for b in bounds], side="left")
        self.i1 = np.searchsorted(self.t, [b[1] for b in bounds], side="right")
        self._found: dict = {}

    def wave(self, w: int, name: str) -> "TraceWave":
        return TraceWave(self, w, name)

    def crossings(self, w: int, name: str, level: float, smooth: bool):
        key = (name, level, smooth)
        if key not in self._found:
            self._found[key] = self._find(name, level, smooth)
        window, times, senses = self._found[key]
        a, b = np.searchsorted(window, [w, w + 1])
        return times[a:b], senses[a:b]

    def _find(self, name, level, smooth):
        """Every crossing of the analysis with its window; one between two windows' samples
        belongs to neither."""
        t, v = self.t, self.vectors[name]
        idx, times, senses = _linear(t, v, level)
        w = np.searchsorted(self.i0, idx, side="right") - 1
        inside = (w >= 0) & (idx + 1 <= self.i1[np.maximum(w, 0)] - 1)
        idx, times, senses, w = idx[inside], times[inside], senses[inside], w[inside]
        if smooth:
            lo, hi = self.i0[w], self.i1[w]
            big = hi - lo >= 4
            refined = _cubic_refine(t, v, level, idx[big], times[big], lo[big], hi[big])
            times = times.copy()
            times[big] = refined
        return w, times, senses

    def integral(self, w: int, name: str, sign: float = 1.0) -> float:
        """Integral of the vector over window w's bounds, from its samples and one on each
        side for the end values."""
        t0, t1 = self.bounds[w]
        a = max(int(self.i0[w]) - 1, 0)
        b = int(self.i1[w]) + 1
        return integrate(self.t[a:b], sign * self.vectors[name][a:b], t0, t1)


class TraceWave:
    """One vector of a Trace over one window, read like a Wave."""

    def __init__(self, trace: Trace, w: int, name: str):
        self.trace, self.w, self.name = trace, w, name

    def crossings(self, level: float, smooth: bool = False):
        return self.trace.crossings(self.w, self.name, level, smooth)

    @property
    def end(self) -> float:
        return float(self.trace.vectors[self.name][self.trace.i1[self.w] - 1])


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

def input_time(wave, rising: bool, th: Thresholds, what: str) -> float:
    """The input's threshold crossing in the window (its last one, in the expected sense)."""
    level = th.level(th.input_threshold_pct_rise if rising else th.input_threshold_pct_fall)
    times, senses = wave.crossings(level)
    want = 1 if rising else -1
    times = times[senses == want]
    if times.size == 0:
        raise MeasureError(f"{what}: the input never crosses {level:.4g} V")
    return float(times[-1])


def first_input_time(inputs: dict[str, tuple[Wave, bool]], th: Thresholds, what: str):
    """(earliest threshold time, latest threshold time) over the changing inputs."""
    # The switching delay runs from the first changing input to reach its threshold, however
    # far the others are skewed, to the last crossing of the last changing output (An Improved
    # Input Test Pattern for Characterization of Full Adder Circuits, sect. II). It may be
    # negative.
    if not inputs:
        raise MeasureError(f"{what}: no changing input")
    times = [input_time(wave, rising, th, f"{what}, input {name}")
             for name, (wave, rising) in inputs.items()]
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


def output_edge(wave, exp_prev: int, exp_cur: int, th: Thresholds, dc_final: float,
                what: str) -> OutputResult:
    """Judge one output over one window (a Wave) against its expected values.

    dc_final is the output's DC level in the window's final state."""
    # An output not settled to that level at the end of the window is an error, never a
    # shorter result.
    swing = th.vdd
    end_v = wave.end
    if abs(end_v - dc_final) > SETTLE_FRACTION * swing:
        raise MeasureError(f"{what}: unsettled at the end of the window "
                           f"({end_v:.4g} V against the state's DC level {dc_final:.4g} V)")

    # steady output, any crossing a glitch
    if exp_prev == exp_cur:
        level = th.level(th.output_threshold_pct_rise if exp_cur == 0
                          else th.output_threshold_pct_fall)
        times, _ = wave.crossings(level, smooth=True)
        return OutputResult(False, None, int(times.size), None, None, False, times.size > 0)

    # changing output, several crossings a hazard
    rising = exp_cur == 1
    level = th.level(th.output_threshold_pct_rise if rising else th.output_threshold_pct_fall)
    times, senses = wave.crossings(level, smooth=True)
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
    lo_pct = th.slew_lower_threshold_pct_rise if rising else th.slew_lower_threshold_pct_fall
    hi_pct = th.slew_upper_threshold_pct_rise if rising else th.slew_upper_threshold_pct_fall
    lo, hi = th.level(lo_pct), th.level(hi_pct)
    t_lo, s_lo = wave.crossings(lo, smooth=True)
    t_hi, s_hi = wave.crossings(hi, smooth=True)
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
    slew = (t_far - near[-1]) / th.slew_derate_from_library
    return OutputResult(True, rising, n, last, float(slew), n > 1, False)

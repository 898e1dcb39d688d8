"""Coherent FFT of steady-state transients, and the power figures built on it.

A transient from ngspice has a non-uniform time step.  The waveform is resampled (cubic
spline) onto a uniform grid spanning a whole number of periods of the fundamental f0, so
harmonic k falls exactly on FFT bin k * n_periods: no window, no leakage.  The analysis
window ends at the last simulated time; the start-up part before it is discarded.

Steady state is checked, not assumed: the same analysis is done on the window just before,
and if the phasors of the two windows differ by more than a tolerance a NotSettledError is
raised (simulate longer, or fix the bench).

Phasors are peak amplitudes: x(t) = X0 + sum_k |Xk| cos(k w0 t + arg Xk), with t measured
from simulation time zero (so phases of different nodes of one run compare directly).

For accurate harmonics, bound the simulator step (`.tran tstep tstop 0 tmax` with
tmax <= T0 / (20 * highest harmonic)); the spline then adds errors far below 1e-4.
"""
from __future__ import annotations

import dataclasses
import math

import numpy as np
from scipy.interpolate import CubicSpline


class NotSettledError(RuntimeError):
    """Two consecutive analysis windows disagree: the transient is not in steady state."""


@dataclasses.dataclass
class Spectrum:
    """Phasors of one window: `h[0]` is the DC value, `h[k]` the peak phasor of harmonic k."""

    f0: float
    h: np.ndarray  # complex, length n_harm + 1
    t_start: float
    t_stop: float

    @property
    def dc(self) -> float:
        return float(self.h[0].real)

    def amp(self, k: int = 1) -> float:
        return float(abs(self.h[k]))

    def phase(self, k: int = 1) -> float:
        """Phase of harmonic k [rad]."""
        return float(np.angle(self.h[k]))

    def thd(self) -> float:
        """Total harmonic distortion (amplitude ratio) over the harmonics kept."""
        return float(np.sqrt(np.sum(np.abs(self.h[2:]) ** 2)) / abs(self.h[1]))


def _clean(t: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1:
        raise ValueError(f"time and signal must be 1-D of equal length, got {t.shape} and {y.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("time or signal has non-finite values")
    # ngspice may repeat a time point at breakpoints: keep the last sample of each time
    keep = np.append(np.diff(t) > 0, True)
    t, y = t[keep], y[keep]
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    return t, y


def spectrum(t, y, f0: float, n_periods: int, n_harm: int = 5, t_stop: float | None = None,
             points_per_period: int = 128) -> Spectrum:
    """Phasors (DC .. n_harm) of y over the `n_periods` whole periods of f0 that end at
    `t_stop` (default: the last time point)."""
    if not (f0 > 0 and math.isfinite(f0)):
        raise ValueError(f"f0 must be > 0, got {f0!r}")
    if n_periods < 1 or n_harm < 1:
        raise ValueError("n_periods and n_harm must be >= 1")
    if points_per_period <= 2 * n_harm:
        raise ValueError(f"points_per_period {points_per_period} too few for {n_harm} harmonics")
    t, y = _clean(t, y)
    t_stop = t[-1] if t_stop is None else float(t_stop)
    t_start = t_stop - n_periods / f0
    if t_start < t[0] - 1e-15 or t_stop > t[-1] + 1e-15:
        raise ValueError(f"window {t_start:.4g}..{t_stop:.4g} s is outside the simulated "
                         f"{t[0]:.4g}..{t[-1]:.4g} s")
    n = n_periods * points_per_period
    tu = t_start + np.arange(n) / (f0 * points_per_period)
    yu = CubicSpline(t, y)(tu)
    x = np.fft.rfft(yu) / n
    bins = np.arange(n_harm + 1) * n_periods
    h = x[bins] * 2.0
    h[0] = x[0].real
    # rotate phases from the window start to simulation time zero
    k = np.arange(n_harm + 1)
    h = h * np.exp(-1j * 2 * np.pi * k * f0 * t_start)
    return Spectrum(f0, h, t_start, t_stop)


def steady_spectrum(t, y, f0: float, n_periods: int, n_harm: int = 5, rtol: float = 1e-3,
                    atol: float = 0.0, points_per_period: int = 128, what: str = "signal") -> Spectrum:
    """`spectrum` of the last window, after checking that the window just before it gives
    the same phasors: max_k |Xk(last) - Xk(previous)| <= rtol * max_k |Xk(last)| + atol
    (over DC and all kept harmonics).  Raises NotSettledError naming `what` otherwise."""
    t_arr = np.asarray(t, dtype=float)
    if len(t_arr) < 2 or (t_arr[-1] - t_arr[0]) * f0 < 2 * n_periods - 1e-9:
        raise NotSettledError(f"{what}: the transient is shorter than two windows of "
                              f"{n_periods} periods; cannot check steady state")
    last = spectrum(t_arr, y, f0, n_periods, n_harm, None, points_per_period)
    prev = spectrum(t_arr, y, f0, n_periods, n_harm, last.t_start, points_per_period)
    diff = float(np.max(np.abs(last.h - prev.h)))
    scale = float(np.max(np.abs(last.h)))
    if diff > rtol * scale + atol:
        raise NotSettledError(
            f"{what}: not in steady state: phasors of the last two {n_periods}-period windows "
            f"differ by {diff:.3g} (limit {rtol * scale + atol:.3g}); simulate longer")
    return last


def power(v: complex, i: complex) -> float:
    """Average power of one harmonic from peak phasors: 0.5 Re(V I*)."""
    return 0.5 * float((v * np.conj(i)).real)


def power_r(v: complex, r: float) -> float:
    """Average power of one harmonic (peak phasor v) into a resistor r."""
    return 0.5 * abs(v) ** 2 / r


def dbm(p_w: float | np.ndarray):
    """Watts -> dBm; raises on non-positive power rather than returning -inf/NaN."""
    p = np.asarray(p_w, dtype=float)
    if np.any(~(p > 0)):
        raise ValueError(f"power must be > 0 W to express in dBm, got {p_w!r}")
    out = 10 * np.log10(p / 1e-3)
    return float(out) if out.ndim == 0 else out


def p1db(pin_dbm, gain_db, ref_points: int = 3) -> tuple[float, float]:
    """Input and output 1-dB compression points [dBm] from a power sweep (pin ascending).
    The small-signal gain is the mean over the first `ref_points` points; the crossing of
    gain = G0 - 1 dB is interpolated linearly between sweep points.  Raises if the sweep
    does not reach 1 dB of compression."""
    pin = np.asarray(pin_dbm, dtype=float)
    g = np.asarray(gain_db, dtype=float)
    if pin.shape != g.shape or len(pin) < ref_points + 2 or np.any(np.diff(pin) <= 0):
        raise ValueError("p1db needs an ascending sweep of more points than ref_points + 1")
    g0 = float(np.mean(g[:ref_points]))
    comp = g0 - g
    idx = np.nonzero(comp >= 1.0)[0]
    if len(idx) == 0:
        raise ValueError(f"sweep ends at {comp[-1]:.3g} dB compression; drive harder to find P1dB")
    j = idx[0]
    if j == 0:
        raise ValueError("compressed by 1 dB already at the first sweep point")
    a = (1.0 - comp[j - 1]) / (comp[j] - comp[j - 1])
    ip = pin[j - 1] + a * (pin[j] - pin[j - 1])
    gp = g[j - 1] + a * (g[j] - g[j - 1])
    return float(ip), float(ip + gp)

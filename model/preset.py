# ============================================================================
# preset.py   integral code preset from open-loop ring points
# ============================================================================

import numpy as np

from model.measure import MeasureError


def preset_code(codes, freqs, target):
    """Code at which the ring runs at target, from measured (code, frequency) points."""
    codes = np.asarray(codes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if codes.ndim != 1 or codes.shape != freqs.shape or codes.size < 2:
        raise MeasureError("need two or more (code, frequency) points")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(freqs)) and np.isfinite(target)):
        raise MeasureError("non-finite code, frequency or target")

    order = np.argsort(codes)
    codes, freqs = codes[order], freqs[order]
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("repeated code")
    step = np.diff(freqs)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("frequency is not monotonic in code")

    low, high = freqs.min(), freqs.max()
    span = high - low
    if target < low - span or target > high + span:
        raise MeasureError(f"target {target:.6g} lies beyond the measured span {low:.6g}..{high:.6g}")

    curve = _fit(codes, freqs)
    slope = curve.deriv()
    first, last = codes[0], codes[-1]

    # Extrapolate along the end tangent so that the quadratic never turns back
    if (target - curve(first)) * np.sign(slope(first)) < 0:
        return float(first + (target - curve(first)) / slope(first))
    if (target - curve(last)) * np.sign(slope(last)) > 0:
        return float(last + (target - curve(last)) / slope(last))
    return float(_solve(curve, target, first, last))


# ----------------------------------------------------------------------------
# Fit and inverse
# ----------------------------------------------------------------------------

def _fit(codes, freqs):
    if codes.size >= 3:
        curve = np.polynomial.Polynomial.fit(codes, freqs, 2).convert()
        slope = curve.deriv()
        # A vertex inside the span leaves no single inverse, so fall back to straight pieces
        if slope(codes[0]) * slope(codes[-1]) > 0:
            return curve
    return _Pieces(codes, freqs)


def _solve(curve, target, first, last):
    low, high = first, last
    rising = curve(last) > curve(first)
    for _ in range(100):
        middle = 0.5 * (low + high)
        if (curve(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


class _Pieces:
    def __init__(self, codes, freqs):
        self.codes = codes
        self.freqs = freqs

    def __call__(self, code):
        return np.interp(code, self.codes, self.freqs)

    def deriv(self):
        codes, freqs = self.codes, self.freqs

        def slope(code):
            index = np.clip(np.searchsorted(codes, code) - 1, 0, codes.size - 2)
            return (freqs[index + 1] - freqs[index]) / (codes[index + 1] - codes[index])

        return slope

"""Steepest 16-code span of the free-running frequency (tune bench).

Reads tune.dat, written by benches/tune.sp in the run folder ($SIGNOFF_DIR) (code, f0 in GHz,
for codes 0, 8, ..., 248 and 255; a third column, the no-carrier baseband
offset, is the deck's own), puts a natural cubic spline through the
points, and prints the largest change of f0 over 16 consecutive codes:

    span16_max_mhz = max over c of |f(c + 16) - f(c)|,  c = 0 .. 239

It exits non-zero when the file is missing or holds other than the 33 codes.
"""
import os
import sys

import numpy as np


def natural_spline(x, y):
    """Second derivatives of the natural cubic spline through (x, y)."""
    n = len(x)
    h = np.diff(x)
    a = np.zeros((n, n))
    r = np.zeros(n)
    a[0, 0] = a[-1, -1] = 1.0
    for i in range(1, n - 1):
        a[i, i - 1], a[i, i], a[i, i + 1] = h[i - 1], 2 * (h[i - 1] + h[i]), h[i]
        r[i] = 6 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1])
    return np.linalg.solve(a, r)


def evaluate(x, y, m, t):
    i = np.clip(np.searchsorted(x, t) - 1, 0, len(x) - 2)
    h = x[i + 1] - x[i]
    u, w = (x[i + 1] - t) / h, (t - x[i]) / h
    return u * y[i] + w * y[i + 1] + ((u**3 - u) * m[i] + (w**3 - w) * m[i + 1]) * h * h / 6


def main():
    rows = [line.split() for line in open(os.path.join(os.environ["SIGNOFF_DIR"], "tune.dat")) if line.strip() and not line.startswith("*")]
    codes = np.array([float(r[0]) for r in rows])
    freqs = np.array([float(r[1]) for r in rows])
    expected = np.array(list(range(0, 256, 8)) + [255], dtype=float)
    if len(codes) != len(expected) or np.any(codes != expected) or not np.all(np.isfinite(freqs)):
        sys.exit(f"tune.dat holds codes {codes.tolist()}, not the 33 expected")
    m = natural_spline(codes, freqs)
    grid = np.arange(256, dtype=float)
    f = evaluate(codes, freqs, m, grid)
    span = np.abs(f[16:] - f[:-16])
    worst = int(np.argmax(span))
    print(f"steepest 16 codes: {worst} to {worst + 16}")
    print(f"span16_max_mhz = {span[worst] * 1e3:.2f}")


if __name__ == "__main__":
    main()

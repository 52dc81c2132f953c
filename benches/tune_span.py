# ==========================================================================
# tune_span.py   steepest 16-code span from the tune bench
# ==========================================================================
import os
import sys

import numpy as np


# ---- natural cubic spline ---------------------------------------------------
def spline_moments(x, y):
    n = len(x)
    h = np.diff(x)
    a = np.zeros((n, n))
    r = np.zeros(n)
    a[0, 0] = a[-1, -1] = 1.0
    for i in range(1, n - 1):
        a[i, i - 1], a[i, i], a[i, i + 1] = h[i - 1], 2 * (h[i - 1] + h[i]), h[i]
        r[i] = 6 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1])
    return np.linalg.solve(a, r)


def spline_at(x, y, m, t):
    i = np.clip(np.searchsorted(x, t) - 1, 0, len(x) - 2)
    h = x[i + 1] - x[i]
    u, w = (x[i + 1] - t) / h, (t - x[i]) / h
    return u * y[i] + w * y[i + 1] + ((u**3 - u) * m[i] + (w**3 - w) * m[i + 1]) * h * h / 6


# ---- tune.dat ---------------------------------------------------------------
def read_sections(path):
    sections, name = {}, None
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0] == "*":
            name = words[2]
            sections[name] = []
            continue
        sections[name].append([float(w) for w in words])
    return sections


def main():
    sec = read_sections(os.path.join(os.environ["SIGNOFF_DIR"], "tune.dat"))
    dac = np.array(sec.get("dac", []))
    tran = np.array(sec.get("tran", []))
    if dac.shape != (256, 2) or np.any(dac[:, 0] != np.arange(256)):
        sys.exit("tune.dat: the DAC section does not hold the 256 codes")
    if tran.shape != (9, 4) or not np.all(np.isfinite(tran)):
        sys.exit("tune.dat: the transient section does not hold 9 codes")

    # f against vtune through the transient codes, then vtune of every code
    vt, f = tran[:, 1], tran[:, 2]
    if np.any(np.diff(vt) <= 0):
        sys.exit("tune.dat: vtune does not rise with code at the transient codes")
    f_code = spline_at(vt, f, spline_moments(vt, f), dac[:, 1])

    print(f"f_code0_ghz = {f_code[0]:.4f}")
    print(f"f_code255_ghz = {f_code[255]:.4f}")
    span = np.abs(f_code[16:] - f_code[:-16])
    worst = int(np.argmax(span))
    print(f"steepest 16 codes: {worst} to {worst + 16}")
    print(f"span16_max_mhz = {span[worst] * 1e3:.2f}")


if __name__ == "__main__":
    main()

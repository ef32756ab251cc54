#!/usr/bin/env python3
"""Largest-square read SNM from the two half-cell transfer curves of the snm bench."""
import os
import sys

import numpy as np


def load(path):
    """Columns of a wrdata file: x, y pairs, so (input, outA, input, outB)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 20 or data.shape[1] < 4 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds no usable pair of transfer curves")
    return data[:, 0], data[:, 1], data[:, 3]


def lobes(vin, out_a, out_b):
    """Side of the largest square in each lobe of the butterfly.

    Half A maps x to y (y = out_a(x)); half B maps y to x (x = out_b(y)).
    A square's diagonal between the two curves runs at 45 degrees, so along
    v = y - x both curves are single-valued in u = x + y and the side is
    half the gap in u.  Returns (upper-left lobe, lower-right lobe); a
    negative side means that lobe is gone.
    """
    vin, out_a, out_b = (np.asarray(value, float) for value in (vin, out_a, out_b))
    if not (vin.shape == out_a.shape == out_b.shape) or vin.size < 20:
        raise ValueError("transfer curves must have equal length and at least 20 points")
    if not all(np.all(np.isfinite(value)) for value in (vin, out_a, out_b)):
        raise ValueError("a transfer curve holds a point that is not a number")
    if np.any(np.diff(vin) <= 0):
        raise ValueError("the swept input must rise")
    for out in (out_a, out_b):
        if np.any(np.diff(out) > 1e-3 * np.ptp(vin)):
            raise ValueError("a half-cell transfer curve must fall")

    # curve A: points (vin, out_a); curve B: points (out_b, vin)
    v_a, u_a = out_a - vin, out_a + vin
    v_b, u_b = vin - out_b, vin + out_b
    low, high = max(v_a.min(), v_b.min()), min(v_a.max(), v_b.max())
    if low >= high:
        raise ValueError("the two curves never overlap across the diagonal")
    grid = np.linspace(low, high, 4001)

    # v falls along A and rises along B
    u_on_a = np.interp(grid, v_a[::-1], u_a[::-1])
    u_on_b = np.interp(grid, v_b, u_b)
    gap = (u_on_a - u_on_b) / 2
    upper = grid > 0
    lower = grid < 0
    if not upper.any() or not lower.any():
        raise ValueError("the curves do not span both lobes")
    return float(gap[upper].max()), float(-gap[lower].min())


def snm(vin, out_a, out_b):
    return min(lobes(vin, out_a, out_b))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else "butterfly.txt")
    try:
        vin, out_a, out_b = load(path)
        left, right = lobes(vin, out_a, out_b)
    except ValueError as error:
        print(f"error: {error}")
        return 1
    print(f"snm_upper_mv = {left * 1e3:.2f}")
    print(f"snm_lower_mv = {right * 1e3:.2f}")
    print(f"rsnm_mv = {min(left, right) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

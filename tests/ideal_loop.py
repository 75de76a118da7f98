import numpy as np


def modulate(u, a1=0.4, b=0.625, c=0.5, g=1.44e-3):
    """Bitstream of the ideal loop, states in units of the differential reference."""
    x1 = x2 = 0.0
    y_last = 1.0
    bits = np.empty(len(u))
    for n, u_n in enumerate(u):
        x2 = x2 + b * x1 - c * y_last
        y = 1.0 if x2 >= 0 else -1.0
        x1 = x1 + a1 * (u_n - y_last) - g * x2
        bits[n], y_last = y, y
    return bits

# ----------------------------------------------------------------------
# loop.py              Behavioural second-order CT loop
# ----------------------------------------------------------------------
"""Continuous-time CIFB loop with a 2-bit quantizer and threshold shift.

All voltages are in quantizer LSB (125 mV differential) and time in
clock periods Ts. Between samples the filter is linear:

    x1' = k1 (u - v) - g x2
    x2' = x1 - k2 v
    y   = x2

The quantizer compares y - k0 v[n-1] with -1, 0, +1 LSB, which is what the
reference-switching matrix does by moving the thresholds instead. The DAC
level v changes from v[n-1] to v[n] at td after the sampling instant. Every
RC product scales by rc, so k1 and g go as 1/rc^2 and k2 as 1/rc.
"""
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

LEVELS = np.array([-1.5, -0.5, 0.5, 1.5])     # DAC levels of codes 0 to 3, LSB
FULL_SCALE_LSB = 1.5                            # input amplitude at 0 dBFS


@dataclass
class Loop:
    k1: float = 0.45
    k2: float = 1.05
    g: float = 0.004
    k0: float = 0.5
    rc: float = 1.0
    td: float = 0.61

    def matrices(self):
        a = np.array([[0.0, -self.g / self.rc ** 2],
                      [1.0, 0.0]])
        b_dac = np.array([-self.k1 / self.rc ** 2, -self.k2 / self.rc])
        b_in = np.array([self.k1 / self.rc ** 2, 0.0])
        return a, b_dac, b_in


def step(a, b, span):
    """State transition and input gain of a held input over span."""
    m = np.zeros((3, 3))
    m[:2, :2] = a
    m[:2, 2] = b
    e = expm(m * span)
    return e[:2, :2], e[:2, 2]


def quantize(value):
    return int(np.searchsorted([-1.0, 0.0, 1.0], value))


def run(loop, u, substeps=32):
    """Codes of the loop for input u, given at substeps points a period."""
    a, b_dac, b_in = loop.matrices()
    phi_before, gain_before = step(a, b_dac, loop.td)
    phi_after, gain_after = step(a, b_dac, 1.0 - loop.td)
    phi = phi_after @ phi_before
    gain_previous = phi_after @ gain_before
    gain_new = gain_after

    # input contribution over each period, held at each substep
    phi_sub, gain_sub = step(a, b_in, 1.0 / substeps)
    weights = np.zeros((substeps, 2))
    carry = np.eye(2)
    for s in reversed(range(substeps)):
        weights[s] = carry @ gain_sub
        carry = carry @ phi_sub
    cycles = len(u) // substeps
    drive = np.reshape(u[:cycles * substeps], (cycles, substeps)) @ weights

    x = np.zeros(2)
    previous = 0.5
    codes = np.zeros(cycles, dtype=int)
    peak = np.zeros(cycles)
    for n in range(cycles):
        code = quantize(x[1] - loop.k0 * previous)
        level = LEVELS[code]
        middle = phi_before @ x + gain_before * previous
        peak[n] = max(abs(x[1]), abs(middle[1]))
        x = phi @ x + gain_previous * previous + gain_new * level + drive[n]
        previous = level
        codes[n] = code
    return codes, peak


def sine(cycles, signal_bin, record, amplitude_dbfs=-3.0, substeps=32):
    amplitude = FULL_SCALE_LSB * 10 ** (amplitude_dbfs / 20)
    t = (np.arange(cycles * substeps) + 0.5) / substeps
    return amplitude * np.sin(2 * np.pi * signal_bin / record * t)

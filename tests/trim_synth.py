"""Synthetic tester responses for the trim procedure's tests (standard library only).

Two responses with a known answer:

* butterworth_gain_db(f, fc): the ideal sixth-order Butterworth magnitude, 10*log10(1 / (1 + (f/fc)^12)).
* SallenKeyFilter: three unity-gain Sallen-Key low-pass stages (Q = 0.5176, 0.7071, 1.9319; pole frequency
  52 kHz each at T = 1 with an ideal follower), each follower an op-amp with a one-pole gain
  A(s) = A0 / (1 + s/wp). Each stage's response comes from its three node equations, solved exactly in complex
  arithmetic (no ideal-follower formula):

      node A:  (VA - Vin)/R1 + (VA - VB)/R2 + s*C1*(VA - Vo) = 0
      node B:  (VB - VA)/R2 + s*C2*VB = 0
      output:  Vo = A(s) * (VB - Vo)            (op-amp: inp = B, inn = out)

  The stages drive each other directly (the op-amp output is an ideal source). All capacitors are scaled by
  rc_factor (the RC factor T: untrimmed fc is about 52 kHz / T) and by cap_scale (the trim, 2^(t/64)).

minus_3db_hz() finds the true half-power frequency (gain 10*log10(2) dB below the DC gain) by a scan and a
bisection.
"""

from __future__ import annotations

import cmath
import math

FC_NOMINAL_HZ = 52000.0
HALF_POWER_DB = 10.0 * math.log10(2.0)  # 3.0103 dB


def butterworth_gain_db(f_hz: float, fc_hz: float, order: int = 6) -> float:
    """Ideal Butterworth magnitude in dB."""
    return -10.0 * math.log10(1.0 + (f_hz / fc_hz) ** (2 * order))


def _solve(a: list[list[complex]], b: list[complex]) -> list[complex]:
    """Gaussian elimination with partial pivoting for a small complex system."""
    n = len(b)
    m = [row[:] + [b[i]] for i, row in enumerate(a)]
    for col in range(n):
        piv = max(range(col, n), key=lambda r: abs(m[r][col]))
        if abs(m[piv][col]) == 0.0:
            raise ZeroDivisionError("singular node matrix")
        m[col], m[piv] = m[piv], m[col]
        for r in range(col + 1, n):
            k = m[r][col] / m[col][col]
            for c in range(col, n + 1):
                m[r][c] -= k * m[col][c]
    x = [0j] * n
    for r in range(n - 1, -1, -1):
        s = m[r][n] - sum(m[r][c] * x[c] for c in range(r + 1, n))
        x[r] = s / m[r][r]
    return x


class SallenKeyStage:
    """Unity-gain Sallen-Key low-pass: Vin -R1- A -R2- B, C1 from A to out, C2 from B to ground."""

    def __init__(self, q: float, r2_over_r1: float, c2: float, f0_hz: float = FC_NOMINAL_HZ):
        # Ideal-follower design equations: w0 = 1/sqrt(R1 R2 C1 C2), Q = sqrt(R1 R2 C1 C2) / (C2 (R1 + R2)).
        # With m = R2/R1 and n = C1/C2: Q = sqrt(m n) / (1 + m), so n = Q^2 (1 + m)^2 / m.
        m = r2_over_r1
        n = q * q * (1.0 + m) ** 2 / m
        w0 = 2.0 * math.pi * f0_hz
        self.q = q
        self.c2 = c2
        self.c1 = n * c2
        self.r1 = 1.0 / (w0 * math.sqrt(m * self.c1 * self.c2))
        self.r2 = m * self.r1

    def h(self, s: complex, opamp_gain: complex, cap_factor: float) -> complex:
        """Vo/Vin from the node equations, capacitors scaled by cap_factor."""
        g1, g2 = 1.0 / self.r1, 1.0 / self.r2
        y1, y2 = s * self.c1 * cap_factor, s * self.c2 * cap_factor
        a = opamp_gain
        # Unknowns VA, VB, Vo; Vin = 1.
        mat = [
            [g1 + g2 + y1, -g2, -y1],
            [-g2, g2 + y2, 0.0],
            [0.0, -a, 1.0 + a],
        ]
        rhs = [g1 + 0j, 0j, 0j]
        return _solve(mat, rhs)[2]


class SallenKeyFilter:
    """Three stages (Q = 0.5176, 0.7071 with R1 = R2; Q = 1.9319 with R2/R1 = 2) and a one-pole op-amp."""

    def __init__(self, gbw_hz: float = 4e6, a0: float = 1e4):
        self.a0 = a0
        self.wp = 2.0 * math.pi * gbw_hz / a0  # A0 * wp = 2*pi*GBW
        # Capacitor sizes near the plan's (first two stages about 27 pF, the third about 52 pF at 52 kHz).
        self.stages = [
            SallenKeyStage(0.5176, 1.0, 13e-12),
            SallenKeyStage(0.7071, 1.0, 9e-12),
            SallenKeyStage(1.9319, 2.0, 2.92e-12),
        ]

    def opamp(self, s: complex) -> complex:
        return self.a0 / (1.0 + s / self.wp)

    def h(self, f_hz: float, rc_factor: float = 1.0, cap_scale: float = 1.0) -> complex:
        s = 2j * math.pi * f_hz
        a = self.opamp(s)
        out = 1.0 + 0j
        for st in self.stages:
            out *= st.h(s, a, rc_factor * cap_scale)
        return out

    def gain_db(self, f_hz: float, rc_factor: float = 1.0, cap_scale: float = 1.0) -> float:
        return 20.0 * math.log10(abs(self.h(f_hz, rc_factor, cap_scale)))

    def dc_gain_db(self) -> float:
        # At s = 0 each follower gives A0 / (1 + A0).
        return 3 * 20.0 * math.log10(self.a0 / (1.0 + self.a0))

    def minus_3db_hz(self, rc_factor: float = 1.0, cap_scale: float = 1.0) -> float:
        """First frequency where the gain is 10*log10(2) dB below the DC gain (scan, then bisection)."""
        target = self.dc_gain_db() - HALF_POWER_DB

        def below(f: float) -> bool:
            return self.gain_db(f, rc_factor, cap_scale) < target

        lo = 1000.0
        if below(lo):
            raise ValueError("response already below -3 dB at 1 kHz")
        hi = lo
        while not below(hi):  # 0.5% steps: the first crossing is bracketed
            lo, hi = hi, hi * 1.005
            if hi > 1e7:
                raise ValueError("no -3 dB crossing below 10 MHz")
        for _ in range(200):
            mid = math.sqrt(lo * hi)
            if below(mid):
                hi = mid
            else:
                lo = mid
            if hi / lo - 1.0 < 1e-13:
                break
        return math.sqrt(lo * hi)

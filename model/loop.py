# ============================================================================
# loop.py  charge equations of the LDI loop
# ============================================================================
"""Charge equations of the two-integrator loop, one half, as the circuit has
them (every branch is non-inverting per half, Cfb crossed):

    CA (V1[n] - V1[n-1])            = +Cin Vin[n] - Cfb V2[n] + q1[n]
    CB (V2[n] - V2[n-1]) + Cd V2[n] = +C12 V1[n-1]           + q2[n]

so that H(z) = +b z^-1 / (((1 + a) - z^-1) (1 - z^-1) + b z^-1), with
a = Cd/CB and b = C12 Cfb/(CA CB), on the output sampled once a period.
"""

import cmath
import math

import numpy as np

CORNER_HZ = 200e3
CLOCK_HZ = 10e6


def ideal_coefficients(corner_hz=CORNER_HZ, clock_hz=CLOCK_HZ):
    """a and b whose poles are the analog Butterworth pair mapped by z = exp(sT)."""
    period = 1.0 / clock_hz
    omega = 2.0 * math.pi * corner_hz
    pole = omega * cmath.exp(1j * 3.0 * math.pi / 4.0)
    z_pole = cmath.exp(pole * period)
    a = 1.0 / abs(z_pole) ** 2 - 1.0
    b = 2.0 + a - 2.0 * (1.0 + a) * z_pole.real
    return a, b


def coefficients(cells):
    """a and b of the capacitor cells (ca, cb, cd, cfb, c12)."""
    a = cells["cd"] / cells["cb"]
    b = cells["c12"] * cells["cfb"] / (cells["ca"] * cells["cb"])
    return a, b


def response(a, b, frequency_hz, clock_hz=CLOCK_HZ):
    """H(z) on the unit circle."""
    z_inv = cmath.exp(-2j * math.pi * frequency_hz / clock_hz)
    return b * z_inv / (((1.0 + a) - z_inv) * (1.0 - z_inv) + b * z_inv)


def gain_db(a, b, frequency_hz, clock_hz=CLOCK_HZ):
    return 20.0 * math.log10(abs(response(a, b, frequency_hz, clock_hz)))


# ----------------------------------------------------------------------------
# Time steps
# ----------------------------------------------------------------------------

def step(cells, unit_farad, state, vin=0.0, charge1=0.0, charge2=0.0):
    """One clock period of both equations: int2 integrates V1[n-1] on p1,
    then int1 integrates Vin and the new V2 on p2. Returns (V1, V2)."""
    v1, v2 = state
    ca = cells["ca"] * unit_farad
    cb = cells["cb"] * unit_farad
    cd = cells["cd"] * unit_farad
    cin = cells["cin"] * unit_farad
    cfb = cells["cfb"] * unit_farad
    c12 = cells["c12"] * unit_farad
    v2 = (cb * v2 + c12 * v1 + charge2) / (cb + cd)
    v1 = v1 + (cin * vin - cfb * v2 + charge1) / ca
    return v1, v2


def output_variance(cells, unit_farad, charge1, charge2, length=4000):
    """Variance of V2 from white charge of the given variances into each
    summing node once a period, from the energy of the impulse responses."""

    def energy(into_first):
        state = (0.0, 0.0)
        total = 0.0
        for index in range(length):
            kick = 1.0 if index == 0 else 0.0
            state = step(cells, unit_farad, state,
                         charge1=kick if into_first else 0.0,
                         charge2=0.0 if into_first else kick)
            total += state[1] ** 2
        return total

    return charge1 * energy(True) + charge2 * energy(False)


# ----------------------------------------------------------------------------
# Noise transfers
# ----------------------------------------------------------------------------

def charge_transfer(cells, unit_farad, frequency_hz, clock_hz=CLOCK_HZ):
    """V2 per coulomb put into int1's and int2's summing nodes once a period
    (q1 and q2), as complex arrays over frequency_hz. Both repeat at the
    clock, so a source frequency above clock_hz / 2 gives its alias."""
    z_inv = np.exp(-2j * np.pi * np.asarray(frequency_hz, dtype=float) / clock_hz)
    ca = cells["ca"] * unit_farad
    cb = cells["cb"] * unit_farad
    cd = cells["cd"] * unit_farad
    cfb = cells["cfb"] * unit_farad
    c12 = cells["c12"] * unit_farad
    first = ca * (1.0 - z_inv)
    second = (cb + cd) - cb * z_inv
    determinant = first * second + c12 * cfb * z_inv
    return c12 * z_inv / determinant, first / determinant


def switched_farad(cells, unit_farad):
    """Capacitance that joins int1's and int2's summing nodes only while each
    integrates: the input branches, Cd and both CMFB capacitors."""
    first = (cells["cin"] + cells["cfb"] + cells["own1"] + cells["cross1"]) * unit_farad
    second = (cells["c12"] + cells["own2"] + cells["cross2"]) * unit_farad
    return first, second


def node_transfer(cells, unit_farad, held_farad, frequency_hz, clock_hz=CLOCK_HZ):
    """V2 per volt on int1's and int2's summing nodes, each sampled at the end
    of its integrating phase. held_farad holds the capacitance that stays on
    each node through its hold phase (integrating capacitor, wiring, ringamp
    input). A node at v[n] puts (held + switched) v[n] - held v[n-1] into its
    charge equation, which at DC is the switched capacitance alone."""
    z_inv = np.exp(-2j * np.pi * np.asarray(frequency_hz, dtype=float) / clock_hz)
    first, second = charge_transfer(cells, unit_farad, frequency_hz, clock_hz)
    switched = switched_farad(cells, unit_farad)
    return tuple(gain * ((held + joined) - held * z_inv)
                 for gain, held, joined in zip((first, second), held_farad, switched))

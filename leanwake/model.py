"""The detector's conversion, its noise and the receiver's sensitivity ("Envelope detector sensitivity and
blocking characteristics", sections II and II-A; "Sensitivity analysis for AM detectors", sections II and
III). Vs is the peak at the 300 ohm pin (half the EMF of a 300 ohm source) and a the pin-to-gate gain."""

import numpy as np
from scipy import special

Q = 1.602176634e-19
K = 1.380649e-23
SNR = 10.0


class ModelError(Exception):
    """An input the model cannot use."""


def log_i0(x):
    """ln I0(x), without overflow for large x."""
    x = np.abs(x)
    return np.log(special.i0e(x)) + x


def bessel_ratio(x):
    """I1(x) / I0(x)."""
    return special.i1e(x) / special.i0e(x)


def shift(vs, v0, a=1.0):
    """DC rise of the follower's source under a carrier of peak vs at the pin: V0 * ln I0(a*Vs/V0)."""
    return v0 * log_i0(a * np.asarray(vs, dtype=float) / v0)


def signal_current(vs, id0, v0):
    """Small-signal limit of the incremental drain current: is = Id0 * Vs^2 / (4 * V0^2)."""
    return id0 * np.asarray(vs, dtype=float) ** 2 / (4 * v0 ** 2)


def small_signal_shift(vs, v0, a=1.0):
    """is / gm with gm = Id0 / V0: (a*Vs)^2 / (4 * V0)."""
    return (a * np.asarray(vs, dtype=float)) ** 2 / (4 * v0)


def channel_density(ibias, gm):
    """Output density of one follower's channel noise, 2*q*Ibias referred through gm."""
    return np.sqrt(2 * Q * ibias) / gm


def blocker_folded_density(ibias, gm, v0, vb, vni):
    """Output density of RF noise folded by a blocker of peak vb at the gate, with vni the gate's RF noise
    density: i^2 = 2 * Ibias^2 * (I1/I0)^2 * Vni^2 / V0^2, referred through gm."""
    current = np.sqrt(2.0) * ibias * bessel_ratio(vb / v0) * vni / v0
    return current / gm


def gain_change(vb, v0, h):
    """Conversion gain under a blocker of peak vb at the gate, against none: 1 - (I1/I0)^2 * |H|^2, with
    H the output node's response at the beat frequency."""
    return 1.0 - bessel_ratio(vb / v0) ** 2 * abs(h) ** 2


def db(ratio):
    return 20.0 * np.log10(ratio)


def error_db(model, measured):
    """Magnitude of the model's error against the transistors, in dB."""
    if not (model > 0 and measured > 0):
        raise ModelError(f"shifts must be positive to compare: model {model!r}, transistors {measured!r}")
    return abs(db(model / measured))


def check_spectrum(frequency, density):
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ModelError("a spectrum needs matching frequency and density arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("a spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("a spectrum's frequencies must be positive and rising")
    if np.any(density < 0):
        raise ModelError("a noise density is negative")
    return frequency, density


def band_power(frequency, density, low, high):
    """Integral of density^2 from low to high (V^2), a power law between points, so that a flat or a 1/f
    spectrum integrates exactly."""
    frequency, density = check_spectrum(frequency, density)
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise ModelError(f"band {low:g}..{high:g} Hz lies outside the spectrum's "
                         f"{frequency[0]:g}..{frequency[-1]:g} Hz")
    power = np.maximum(density, 1e-300) ** 2
    total = 0.0
    for k in range(len(frequency) - 1):
        start, stop = max(frequency[k], low), min(frequency[k + 1], high)
        if stop <= start:
            continue
        slope = np.log(power[k + 1] / power[k]) / np.log(frequency[k + 1] / frequency[k])
        scale = power[k] * frequency[k]
        if abs(slope + 1) < 1e-9:
            total += scale * np.log(stop / start)
        else:
            total += scale / (slope + 1) * ((stop / frequency[k]) ** (slope + 1) - (start / frequency[k]) ** (slope + 1))
    return total


def band_rms(frequency, density, low, high):
    return np.sqrt(band_power(frequency, density, low, high))


def sensitivity(noise_rms, v0, a, snr=SNR):
    """The pin peak vs at which the shift reaches sqrt(snr) times the rms noise (power ratio snr), found by
    bisection on a log scale."""
    if not (noise_rms > 0 and v0 > 0 and a > 0):
        raise ModelError("sensitivity needs a positive noise, V0 and pin-to-gate gain")
    target = np.sqrt(snr) * noise_rms
    low, high = 1e-7, 1.0
    if not shift(low, v0, a) < target < shift(high, v0, a):
        raise ModelError(f"a shift of {target:g} V lies outside the search range")
    for _ in range(200):
        middle = np.sqrt(low * high)
        if shift(middle, v0, a) < target:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    return np.sqrt(low * high)


def effective_decisions(decisions, bandwidth, clock):
    """Independent samples among `decisions` taken at `clock` of noise band-limited to `bandwidth`."""
    return decisions * min(1.0, 2.0 * bandwidth / clock)


def null_spread(sigma, decisions, bandwidth, clock):
    """Noise-limited spread of the null found by averaging decisions: 1.25 * sigma / sqrt(N_eff)."""
    return 1.25 * sigma / np.sqrt(effective_decisions(decisions, bandwidth, clock))


def inversion_ratio(id_over_gm, gm_over_gm_prime):
    """(gm/gm') / (Id/gm): 1 for an exponential device, rising with inversion level (2 in square law).
    The conversion scales with 1/(gm/gm') and the model's V0 with Id/gm, so the ratio is the factor by
    which the exponential model overstates the shift."""
    return gm_over_gm_prime / id_over_gm


def worst(figures, larger_is_worse=True):
    """(name, value) of the worst entry of a {name: value} table."""
    if not figures:
        raise ModelError("nothing to pick from")
    pick = max if larger_is_worse else min
    name = pick(figures, key=figures.get)
    return name, figures[name]


def contributions(table, low, high):
    """{row: rms in the band} of a {row: (frequency, density)} table, and their total in quadrature."""
    rms = {row: band_rms(frequency, density, low, high) for row, (frequency, density) in table.items()}
    return rms, float(np.sqrt(sum(value ** 2 for value in rms.values())))

import numpy as np

from measure import MeasureError
from model import loop_gain


class BudgetError(MeasureError):
    pass


# RING
def generator_rates(sensitivity_main, sensitivity_complement, main, complement, both):
    """Phase rate densities of one generator over the cycle ((rad/s)/sqrt(Hz)), up to one sign.

    main, complement and both are the generator's current densities (A^2/Hz) into the held main
    node, the complement node and the two together at each bias point, sensitivity_* the phase step
    per charge (rad/C) of each node at the same points. The generator reaches both nodes from one
    source, so its two currents are fully correlated and the sum fixes their relative sign.
    """
    main, complement, both = (np.asarray(values, dtype=float) for values in (main, complement, both))
    if (main < 0).any() or (complement < 0).any() or (both < 0).any():
        raise BudgetError("a noise density is negative")
    cross = 0.5 * (both - main - complement)
    sign = np.where(cross < 0, -1.0, 1.0)
    return np.asarray(sensitivity_main) * np.sqrt(main) + sign * np.asarray(sensitivity_complement) * np.sqrt(complement)


def ring_coefficients(harmonic_rates, rates_flicker, shared, stages):
    """White and flicker coefficients of the free-running ring, L(f) = W / f^2 + F / f^3.

    harmonic_rates[generator][k] holds the phase rate of a generator at the bias points, evenly over
    one cycle, from its density near k times the ring frequency (k = 0 at a low offset). Noise near
    the k-th harmonic reaches the phase through the k-th Fourier coefficient of that rate, so a source
    whose path to the ring rolls off below the ring frequency counts with its mean alone. The
    flicker rates, at 1 Hz, count with their mean. A stage's own generators repeat in every stage,
    uncorrelated, so their powers add. A shared generator (bias, band DAC, tail mirror) drives every
    stage at once, each stage an eighth of a cycle after the one before, so its coefficients add.
    """
    harmonic_rates = np.asarray(harmonic_rates, dtype=float)
    rates_flicker = np.atleast_2d(np.asarray(rates_flicker, dtype=float))
    shared = np.asarray(shared, dtype=bool)
    if harmonic_rates.ndim != 3 or harmonic_rates.shape[0] != rates_flicker.shape[0] or \
            harmonic_rates.shape[2] != rates_flicker.shape[1] or shared.shape != rates_flicker.shape[:1]:
        raise BudgetError("the harmonic rates, flicker rates and shared flags do not match")
    points = harmonic_rates.shape[2]
    orders = np.arange(harmonic_rates.shape[1])
    if orders[-1] >= points / 2:
        raise BudgetError(f"{points} bias points resolve harmonics below {points // 2} only")
    phases = np.arange(points) / points
    basis = np.exp(-2j * np.pi * np.outer(orders, phases))
    coefficients = np.einsum("gkp,kp->gk", harmonic_rates, basis) / points
    stage_sum = np.abs(sum(np.exp(-2j * np.pi * orders * stage / 8) for stage in range(stages))) ** 2
    weight = np.where(shared[:, None], stage_sum[None, :], float(stages))
    # one-sided: each harmonic above zero stands for its negative twin too
    sides = np.where(orders == 0, 1.0, 2.0)
    white = (weight * sides * np.abs(coefficients) ** 2).sum(axis=1)
    flicker = np.where(shared, stages ** 2, stages) * np.mean(rates_flicker, axis=1) ** 2
    # L(f) = S_phi(f) / 2 with S_phi = rate^2 / (2 pi f)^2
    scale = 1 / (2 * (2 * np.pi) ** 2)
    return white * scale, flicker * scale


def ring_phase_noise(f, offsets, white, flicker, harmonic):
    """White and flicker parts of the free-running ring's L(f) (1/Hz).

    white and flicker hold the coefficient of 1/f^2 from slow noise at each offset, harmonic the one
    from noise near the ring's harmonics. Between offsets the slow terms follow a power law; below
    the first the white term stays and the flicker term rises as 1/f, above the last both stay.
    """
    f = np.asarray(f, dtype=float)
    offsets, white, flicker = (np.asarray(values, dtype=float) for values in (offsets, white, flicker))
    if offsets.shape != white.shape or offsets.shape != flicker.shape or (np.diff(offsets) <= 0).any():
        raise BudgetError("the offsets and their terms do not match")
    if (white <= 0).any() or (flicker <= 0).any() or harmonic < 0:
        raise BudgetError("a ring noise term is not positive")
    at = np.log(np.clip(f, offsets[0], offsets[-1]))
    slow_white = np.exp(np.interp(at, np.log(offsets), np.log(white)))
    slow_flicker = np.exp(np.interp(at, np.log(offsets), np.log(flicker))) * np.maximum(offsets[0] / f, 1.0)
    return (harmonic + slow_white) / f ** 2, slow_flicker / f ** 2


# DETECTOR
def sampler_phase_noise(f, held_variance, held_flicker, slope, f_out, f_ref):
    """L(f) of the sampler's noise referred to the ring's phase, before the loop shapes it.

    held_variance (V^2) is the white part of the held differential voltage, which each sample takes
    anew, so the sampled sequence is white up to f_ref / 2 with a one-sided density 2 var / f_ref.
    held_flicker (V^2) is the flicker coefficient, slow enough to pass the sampler unchanged.
    """
    f = np.asarray(f, dtype=float)
    volts = 2 * held_variance / f_ref + held_flicker / f
    radians = volts * (2 * np.pi * f_out / slope) ** 2
    return radians / 2


def pump_phase_noise(f, current_white, current_flicker, gm, pulse, t_ref, slope, f_out):
    """L(f) of the gm pump's output current noise referred to the ring's phase.

    The pump reaches the filter for one pulse a period. Its white noise averages to pulse / t_ref of
    its density, against a signal of gm pulse / t_ref per held volt; its flicker is slow and gated
    alike, so it refers to the held voltage by gm alone.
    """
    f = np.asarray(f, dtype=float)
    volts = current_white * t_ref / (gm ** 2 * pulse) + current_flicker / (gm ** 2 * f)
    radians = volts * (2 * np.pi * f_out / slope) ** 2
    return radians / 2


# LOOP
def shaped(f, fit, ring, detector):
    """The ring's noise high-passed by 1 / (1 + G), the detector's low-passed by G / (1 + G)."""
    numbers = loop_gain.numbers(fit)
    to_output, from_ring = loop_gain.transfer(f, numbers)
    return ring * np.abs(from_ring) ** 2, {name: values * np.abs(to_output) ** 2 for name, values in detector.items()}


def integrate(f, density):
    """Integral of a density over f on any increasing grid, exact for a power law between points."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or f.size < 2:
        raise BudgetError("the frequency grid and the density do not match")
    if (np.diff(f) <= 0).any() or (f <= 0).any():
        raise BudgetError("the frequency grid must rise and stay positive")
    if (density <= 0).any() or not np.isfinite(density).all():
        raise BudgetError("a density is not positive and finite")
    total = 0.0
    for f_a, f_b, d_a, d_b in zip(f[:-1], f[1:], density[:-1], density[1:]):
        exponent = np.log(d_b / d_a) / np.log(f_b / f_a)
        if abs(exponent + 1) < 1e-9:
            total += d_a * f_a * np.log(f_b / f_a)
        else:
            total += d_a * f_a / (exponent + 1) * ((f_b / f_a) ** (exponent + 1) - 1)
    return total


def rms_jitter(f, phase_noise, f_out):
    """rms jitter (s) of a carrier at f_out from its single-sideband phase noise L(f) (1/Hz)."""
    return np.sqrt(2 * integrate(f, phase_noise)) / (2 * np.pi * f_out)


def shares(jitters):
    """Each source's share (%) of the total jitter power and the largest source's name."""
    if not jitters:
        raise BudgetError("no source to share the jitter among")
    powers = {name: value ** 2 for name, value in jitters.items()}
    if any(not np.isfinite(power) or power < 0 for power in powers.values()):
        raise BudgetError("a source's jitter is not a finite number")
    total = sum(powers.values())
    if not total > 0:
        raise BudgetError("the sources hold no jitter")
    percent = {name: 100 * power / total for name, power in powers.items()}
    return percent, max(percent, key=percent.get)

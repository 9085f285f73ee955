#!/usr/bin/env python3
"""Image rejection from sinusoid fits to the I and Q samples of an offset tone."""

import math
import sys

import numpy

from runlog import RunLogError, main, take

# A fit this far off a sinusoid means the samples are not a tone response
MAX_RESIDUAL_PCT = 10.0

# One whole baseband cycle. Over fewer samples the A/B gain difference is no
# longer orthogonal to the tone, and 6 samples moved the rejection by up to
# 3 dB in a refit of the 16 seed and temperature cases.
MIN_SAMPLES = 8

# A perfect pair has no image, so its rejection is reported at this ceiling
CEILING_DB = 120.0


def fit_tone(times, samples, omega):
    """Amplitude and phase of x_k = c_A or c_B + A cos(omega t_k + phase), by least squares.

    Samples alternate between the ping-pong integrators, so even and odd k
    each get an offset of their own."""
    even = (numpy.arange(len(times)) % 2 == 0).astype(float)
    basis = numpy.column_stack([even, 1 - even, numpy.cos(omega * times), numpy.sin(omega * times)])
    coefficients, *_ = numpy.linalg.lstsq(basis, samples, rcond=None)
    a, b = coefficients[2:]
    amplitude = math.hypot(a, b)
    phase = math.atan2(-b, a)
    residual = samples - basis @ coefficients
    rms = math.sqrt(float(numpy.mean(residual ** 2)))
    return amplitude, phase, rms


def wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def image_rejection_db(gain_ratio, phase_error):
    """Image rejection of a quadrature pair with this gain ratio and phase error (rad)."""
    wanted = 1 + 2 * gain_ratio * math.cos(phase_error) + gain_ratio ** 2
    image = 1 - 2 * gain_ratio * math.cos(phase_error) + gain_ratio ** 2
    return min(10 * math.log10(wanted / max(image, 1e-30)), CEILING_DB)


def measure(figures, folder):
    count = int(take(figures, "sample_count"))
    period = take(figures, "sample_period")
    offset_hz = take(figures, "tone_offset")
    delay = take(figures, "q_delay")
    if count < MIN_SAMPLES:
        raise RunLogError(f"a fit needs at least {MIN_SAMPLES} samples, the run gave {count}")
    times = numpy.arange(count) * period
    in_phase = numpy.array([take(figures, f"i_sample_{k}") for k in range(count)])
    quadrature = numpy.array([take(figures, f"q_sample_{k}") for k in range(count)])

    omega = 2 * math.pi * offset_hz
    amplitude_i, phase_i, rms_i = fit_tone(times, in_phase, omega)
    amplitude_q, phase_q, rms_q = fit_tone(times, quadrature, omega)
    if min(amplitude_i, amplitude_q) <= 0:
        raise RunLogError("no tone in the samples")
    residual_pct = 100 * max(rms_i / amplitude_i, rms_q / amplitude_q)
    if residual_pct > MAX_RESIDUAL_PCT:
        raise RunLogError(f"samples are {residual_pct:.1f}% off a sinusoid")

    # Q is sampled later by the fixed offset, which the baseband removes
    difference = wrap(phase_q - phase_i - omega * delay)

    # Q's taps run a quarter carrier period after I's, so a tone above the
    # carrier leaves Q's baseband 90 degrees ahead of I's. Near -90 degrees
    # the image sideband is received in place of the wanted one, which the
    # rejection figure alone cannot show.
    if difference <= 0:
        raise RunLogError(
            f"Q is {math.degrees(difference):.1f} deg from I at baseband where +90 is expected, "
            "so Q does not lag I at the carrier and the image sideband is received"
        )
    phase_error = difference - math.pi / 2
    gain_ratio = amplitude_q / amplitude_i
    return {
        "irr_db": image_rejection_db(gain_ratio, phase_error),
        "gain_imbalance_pct": 100 * (gain_ratio - 1),
        "phase_error_deg": math.degrees(phase_error),
        "fit_residual_pct": residual_pct,
    }


if __name__ == "__main__":
    sys.exit(main(measure))

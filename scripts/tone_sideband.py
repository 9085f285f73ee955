#!/usr/bin/env python3
"""Sideband check of the tone bench's DC I/Q pair against the angle its timing gives."""

import math
import sys

from runlog import RunLogError, main, take

# A reversed sideband mirrors the pair about the I axis, which moves it by
# twice the tone's phase at the window start (60 degrees in the tone bench),
# so the pair must lie within half that of the expected angle. The circuit's
# own delay turns the pair by about 7 degrees at tt, and a tone phase that
# leaves less than this margin cannot tell the sidebands apart.
MIN_TOLERANCE_DEG = 20.0


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def pair_angle_deg(window_phase_deg, quarter_deg):
    """Angle of I + jQ when I integrates the tone against the carrier's sign
    from the window start and Q does the same quarter_deg of carrier later."""
    in_phase = math.cos(math.radians(window_phase_deg))
    quadrature = math.cos(math.radians(window_phase_deg + quarter_deg))
    return math.degrees(math.atan2(quadrature, in_phase))


def measure(figures, folder):
    in_phase = take(figures, "i_mean")
    quadrature = take(figures, "q_mean")
    tone_hz = take(figures, "tone_hz")
    window_phase = take(figures, "window_phase_deg")
    delay = take(figures, "q_delay")
    if math.hypot(in_phase, quadrature) <= 0:
        raise RunLogError("the I/Q pair is zero")

    quarter = 360.0 * tone_hz * delay
    expected = pair_angle_deg(window_phase, quarter)
    reversed_angle = pair_angle_deg(window_phase, -quarter)
    tolerance = abs(wrap_deg(reversed_angle - expected)) / 2
    if tolerance < MIN_TOLERANCE_DEG:
        raise RunLogError(
            f"the tone's phase at the window start puts the two sidebands {2 * tolerance:.1f} deg apart, "
            f"too close to tell apart"
        )

    angle = math.degrees(math.atan2(quadrature, in_phase))
    offset = wrap_deg(angle - expected)
    if abs(offset) > tolerance:
        causes = (
            (reversed_angle, "Q leads I, so the image sideband is received"),
            (reversed_angle + 180, "the image sideband is received, with one channel inverted"),
            (expected + 180, "both channels are inverted"),
        )
        nearest, cause = min(causes, key=lambda candidate: abs(wrap_deg(angle - candidate[0])))
        raise RunLogError(
            f"the I/Q pair is at {angle:.1f} deg, {offset:.1f} deg from the {expected:.1f} deg "
            f"that the bench's timing gives, and nearest {wrap_deg(nearest):.1f} deg, where {cause}"
        )
    return {
        "pair_angle_deg": angle,
        "expected_angle_deg": expected,
        "pair_angle_offset_deg": offset,
    }


if __name__ == "__main__":
    sys.exit(main(measure))

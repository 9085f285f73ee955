#!/usr/bin/env python3
"""Noise figure estimate of the complex output from .noise spectra weighted by the FIR."""

import itertools
import math
import os
import re
import sys

import numpy

from runlog import RunLogError, main, take
from stimulus import SimulationError, normal_codes

TAP_SECONDS = 10e-9

# Fine linear grid for the weighting, whose lobes are 6.25 MHz apart
GRID_STEP_HZ = 50e3

# The weighting falls as 1/f^2 past 100 MHz, and white noise above 1 GHz adds
# about 2 % to a sample. Above it the signal gain of the integrator falls faster
# than the paths of some sources, so referring them to the EMF there would
# count noise that the sample never sees.
TOP_HZ = 1e9

# The tap level sets the gain from the source to the output, which moves by a
# factor of 5.4 or more between any two of the codes. A gain within 1 % of
# another code's at every frequency means the state was never set.
MIN_STATE_CHANGE = 0.01

# Devices whose noise is counted by the reset and readout terms instead
INTEGRATOR = re.compile(r"\.xint[ab]\.")
SOURCE = ("rsrcp", "rsrcn")


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by name."""
    if not os.path.isfile(path):
        raise RunLogError(f"no noise spectrum at {path}")
    with open(path) as raw:
        lines = raw.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = []
        for line in lines[values_at:]:
            fields = line.split()
            if fields:
                numbers.append(float(fields[-1]))
    except (StopIteration, ValueError, IndexError) as error:
        raise RunLogError(f"{path} is not an ASCII raw file ({error})")
    if len(numbers) != count * points:
        raise RunLogError(f"{path} holds {len(numbers)} values, expected {count * points}")
    table = numpy.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def device_totals(vectors):
    """Output noise density of each device, leaving out its components.

    ngspice names a device's total onoise_NAME or onoise.NAME and each of its
    components NAME_PART or NAME.PART."""
    names = {}
    for vector in vectors:
        if vector.startswith(("onoise_", "onoise.")) and vector != "onoise_spectrum":
            names[vector[len("onoise_"):]] = vector
    totals = {}
    for name, vector in names.items():
        cuts = [index for index, letter in enumerate(name) if letter in "_."]
        if not any(name[:cut] in names for cut in cuts):
            totals[name] = vectors[vector]
    return totals


# Static codes of the integration spectra, and each steering's weight on a
# source's current at a code: the tap level in the Gm, the part's sign less
# the tap level in a unit of that part, and the carrier sign at the
# integrator inputs.
CODES = (7, 4, 5)
PARTS = {"unit4": 2, "unit2": 1, "unit1": 0}


def level(code):
    return (2 * code - 7) / 7


def sign(code, bit):
    return 1.0 if (code >> bit) & 1 else -1.0


def steering_weight(kind, code):
    if kind == "gm":
        return level(code)
    if kind == "return":
        return sign(code, 2)
    return sign(code, PARTS[kind]) - level(code)


KINDS = ("gm", "return", "unit4", "unit2", "unit1")


def classify(powers):
    """The steering whose weights squared fit a source's output power at the codes best."""
    measured = numpy.array(powers)
    best, best_residual = None, None
    for kind in KINDS:
        model = numpy.array([steering_weight(kind, code) ** 2 for code in CODES])
        size = float(model @ measured) / float(model @ model)
        residual = float(numpy.sum((measured - size * model) ** 2))
        if best is None or residual < best_residual:
            best, best_residual = kind, residual
    return best


def read_state(folder, code):
    vectors = read_raw(os.path.join(folder, f"noise_code{code}.raw"))
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise RunLogError(f"the code {code} spectrum has no {name}")
    gain = vectors["onoise_spectrum"] ** 2 / vectors["inoise_spectrum"] ** 2
    return vectors["frequency"], gain, {name: density ** 2 for name, density in device_totals(vectors).items()}


def window_weight(frequency, levels):
    """|W(f)|^2 of a window of 10 ns taps with these levels."""
    centres = (numpy.arange(len(levels)) + 0.5) * TAP_SECONDS
    phasors = numpy.exp(-2j * math.pi * numpy.outer(frequency, centres)) @ numpy.asarray(levels, dtype=float)
    return numpy.abs(phasors * TAP_SECONDS * numpy.sinc(frequency * TAP_SECONDS)) ** 2


def weighted(frequency, density, levels):
    """Integral of a PSD against the window, on a fine linear grid up to TOP_HZ."""
    grid = numpy.arange(frequency[0], min(frequency[-1], TOP_HZ), GRID_STEP_HZ)
    positive = numpy.maximum(density, 1e-300)
    fine = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(positive)))
    return float(numpy.trapezoid(fine * window_weight(grid, levels), grid))


def check_states_differ(states, band):
    """Fail when two codes give the same spectra."""
    for code in CODES:
        if not numpy.all(states[code][1][band] > 0):
            raise RunLogError(f"the code {code} gain from the source is not positive in the band")
    for first, second in itertools.combinations(CODES, 2):
        ratio = states[first][1][band] / states[second][1][band]
        change = float(numpy.max(numpy.abs(numpy.log(ratio))))
        if change < MIN_STATE_CHANGE:
            raise RunLogError(
                f"the code {first} and code {second} spectra have the same gain from the source "
                f"(within {100 * change:.2g}%), so the tap state was not set between them "
                "and the sources cannot be told apart"
            )


def read_gm(folder, frequency):
    """|Gm(f)| from the current into integrator A per volt of EMF, on the noise grid."""
    path = os.path.join(folder, "gm_spectrum.txt")
    if not os.path.isfile(path):
        raise RunLogError(f"no Gm spectrum at {path}")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RunLogError(f"{path} is not a table of numbers ({error})")
    if table.shape[1] != 2 or len(table) < 2:
        raise RunLogError(f"{path} must hold two columns, frequency and |Gm|")
    return numpy.interp(frequency, table[:, 0], table[:, 1])


def measure(figures, folder):
    states = {code: read_state(folder, code) for code in CODES}
    frequency, gain, _ = states[7]
    for code in CODES:
        if len(states[code][0]) != len(frequency) or not numpy.allclose(states[code][0], frequency):
            raise RunLogError("the integration spectra have different frequencies")
    band = (frequency > 1e6) & (frequency < TOP_HZ)
    check_states_differ(states, band)
    devices = set(states[7][2])
    missing = [name for name in SOURCE if name not in devices]
    if missing:
        raise RunLogError(f"the spectra have no contribution of {', '.join(missing)}")

    # Each source referred to the EMF at the code where its steering weighs
    # most, and summed by steering
    emf = {kind: numpy.zeros_like(frequency) for kind in KINDS}
    source_emf = numpy.zeros_like(frequency)
    for name in sorted(devices):
        if INTEGRATOR.search(name):
            continue
        powers = [states[code][2][name] for code in CODES]
        if name in SOURCE:
            source_emf += powers[0] / gain
            continue
        kind = classify([float(numpy.sum(power[band])) for power in powers])
        code = max(CODES, key=lambda candidate: steering_weight(kind, candidate) ** 2)
        emf[kind] += states[code][2][name] / steering_weight(kind, code) ** 2 / gain

    # Sample variance: the EMF PSD times (Gm/Cs)^2 against the window
    capacitance = take(figures, "cs_farad")
    if capacitance <= 0:
        raise RunLogError("Cs must be positive")
    scale = (read_gm(folder, frequency) / capacitance) ** 2
    try:
        window = normal_codes()
    except (SimulationError, ValueError) as error:
        raise RunLogError(f"no tap table from the sequencer RTL: {error}")
    taps = {kind: [steering_weight(kind, code) for code in window] for kind in KINDS}
    source_v2 = weighted(frequency, source_emf * scale, taps["gm"])
    if source_v2 <= 0:
        raise RunLogError("the source makes no noise")
    terms = {kind: weighted(frequency, emf[kind] * scale, taps[kind]) / source_v2 for kind in KINDS}
    reset_v2 = take(figures, "reset_p_v2") + take(figures, "reset_n_v2")
    readout_v2 = take(figures, "readout_v2")

    units = {
        "noise_gm_units": terms["gm"],
        "noise_units_units": terms["unit4"] + terms["unit2"] + terms["unit1"],
        "noise_returns_units": terms["return"],
        "noise_reset_units": reset_v2 / source_v2,
        "noise_readout_units": readout_v2 / source_v2,
    }
    factor = 1 + sum(units.values())
    return {"nf_db": 10 * math.log10(factor), "noise_source_v2": source_v2, **units}


if __name__ == "__main__":
    sys.exit(main(measure))

#!/usr/bin/env python3
"""The model bench: block simulations, the real-number model, and the transistor tone it is held to.

signoff runs this as the model bench's command at each corner (and sample).
The Gm and integrator blocks are simulated through signoff's header and
netlist, their figures become the model's parameters, the model runs the
50 MHz tone with the sequencer in Icarus, and a short whole-circuit tone at
the same corner gives the transistor gain. With --records the transistor
tone is left out and the model is swept for its records instead.
"""

import argparse
import cmath
import csv
import math
import os
import sys

import numpy

from command_deck import ROOT, DeckError, deck_text, run_deck, signoff_files
from model_sweeps import (ModelError, alias_figures, compile_model, image_figures, pair_gain_db, parameter_file,
                          response_record, run_model)
from runlog import RunLogError, read_figures, take

BENCHES = os.path.join(ROOT, "benches")

TONE_HZ = 50e6
TONE_V = 0.1
TONE_PHASE_DEG = 30.0

# Test charge of the integrator block: 50 uA differential for 156 ns, positive
# in the first window that an integrator integrates and negative in its
# second, 320 ns later.
TEST_CURRENT_A = 50e-6
TEST_SECONDS = 156e-9
TEST_CHARGE_C = TEST_CURRENT_A * TEST_SECONDS
SECOND_CHARGE_S = 320e-9

# Integrator windows of the block deck: start of the first window each one
# integrates, and the pin it is read onto.
WINDOWS = {"ia": (160e-9, "out_i"), "ib": (320e-9, "out_i"), "qa": (165e-9, "out_q"), "qb": (325e-9, "out_q")}
READ_S = 160e-9  # the window ends and its readout starts
SETTLED_S = 200e-9
SAMPLE_S = 235e-9


def read_table(path):
    """Columns of an ngspice wrdata file with vector names, by name. Lines
    starting with '*' are comments."""
    if not os.path.isfile(path):
        raise ModelError(f"no table at {path}")
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("*")]
    names = lines[0].split() if lines else []
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError:
        raise ModelError(f"unreadable number in {path}") from None
    if not names or not rows or any(len(row) != len(names) for row in rows):
        raise ModelError(f"{path} has no rows, or rows of the wrong length")
    table = numpy.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def column(table, name, path):
    if name not in table:
        raise ModelError(f"{path} has no column {name}")
    return table[name]


# GM BLOCK

def point_at(frequency, at_hz):
    """Index of the table's point at at_hz."""
    index = int(numpy.argmin(numpy.abs(frequency - at_hz)))
    if abs(frequency[index] - at_hz) > 1e-6 * at_hz:
        raise ModelError(f"the Gm table has no point at {at_hz:g} Hz")
    return index


def gm_fit(frequency, gm, at_hz=TONE_HZ):
    """Low-frequency Gm and single pole that match the complex Gm at at_hz.

    Gm(f) = gm0 / (1 + j f / pole). A Gm that leads at at_hz has no pole
    (pole = inf)."""
    value = gm[point_at(frequency, at_hz)]
    if value == 0:
        raise ModelError("the Gm is zero")
    sign = 1.0 if value.real >= 0 else -1.0
    phase = cmath.phase(sign * value)
    if phase >= 0:
        return sign * abs(value), math.inf
    pole = at_hz / math.tan(-phase)
    return sign * abs(value) * math.hypot(1.0, at_hz / pole), pole


def gm_model(gm0, pole, frequency):
    return gm0 / (1 + 1j * frequency / pole)


def gm_block(path):
    table = read_table(path)
    frequency = column(table, "frequency", path)
    index = point_at(frequency, TONE_HZ)
    parameters = {}
    figures = {}
    for channel in "iq":
        gm = column(table, f"gm_{channel}_re", path) + 1j * column(table, f"gm_{channel}_im", path)
        gm0, pole = gm_fit(frequency, gm)
        shares = [float(column(table, f"w{part}_{channel}", path)[index]) for part in (4, 2, 1)]
        if any(share <= 0 for share in shares):
            raise ModelError(f"a part share of channel {channel} is not positive: {shares}")
        fitted = gm_model(gm0, pole, frequency)
        fit_error = numpy.abs(20 * numpy.log10(numpy.abs(fitted) / numpy.abs(gm)))
        upper = channel.upper()
        parameters[f"GM_{upper}_S"] = gm0
        parameters[f"GM_{upper}_POLE_HZ"] = pole if math.isfinite(pole) else 1e15
        for part, share in zip((4, 2, 1), shares):
            parameters[f"SHARE_{upper}_{part}"] = share
        figures[f"gm_{channel}_ms"] = 1e3 * abs(gm[index])
        figures[f"gm_{channel}_phase_deg"] = math.degrees(cmath.phase(gm[index] * (1 if gm0 >= 0 else -1)))
        figures[f"gm_{channel}_fit_error_db"] = float(numpy.max(fit_error))
        for part, share in zip((4, 2, 1), shares):
            figures[f"share_{channel}_{part}"] = share
    return parameters, figures


# INTEGRATOR BLOCK

def value_at(time, trace, at):
    if not time[0] <= at <= time[-1]:
        raise ModelError(f"the integrator run does not reach {at:g} s")
    return float(numpy.interp(at, time, trace))


def settle_time(time, trace, start, final):
    """Time after start at which trace first covers 63.2 % of its step to final."""
    begin = value_at(time, trace, start)
    target = begin + 0.632 * (final - begin)
    after = time >= start
    reached = numpy.nonzero((trace[after] - target) * numpy.sign(final - begin) >= 0)[0]
    if final == begin or reached.size == 0:
        raise ModelError("the readout step never reaches 63 % of the sample")
    return float(time[after][reached[0]] - start)


def integrator_block(path):
    """Model parameters of each integrator from its two test charges.

    v is the integrator's output in the window of the positive charge and w
    in that of the negative one, both at a time from the window's start. At
    the window's end the OTA still lags its charge by up to 1 %, so the charge
    gain is taken at the sampling instant, when the output has settled, and
    the leak is that of the held value from 40 ns into the readout to the
    sampling instant:
    leak        = -ln((v(sample) - w(sample)) / (v(settled) - w(settled))) / (sample - settled)
    charge gain = (v(sample) - w(sample)) exp(leak (sample - read)) / 2 Q
    offset      = (v(sample) + w(sample)) / 2
    read gain   = (pin(sample) difference) / (v(sample) - w(sample))
    What the mismatch integrates at zero EMF is common to both windows, so it
    leaves the charge gain and lands in the offset."""
    table = read_table(path)
    time = column(table, "time", path)
    parameters = {}
    figures = {}
    for side, (begin, pin_name) in WINDOWS.items():
        trace = column(table, f"int_{side}", path)
        pin = column(table, pin_name, path)
        windows = []
        for start in (begin, begin + SECOND_CHARGE_S):
            windows.append({"settled": value_at(time, trace, start + SETTLED_S),
                            "sample": value_at(time, trace, start + SAMPLE_S),
                            "pin": value_at(time, pin, start + SAMPLE_S)})
        positive, negative = windows
        swing = positive["sample"] - negative["sample"]
        if swing < 1e-3:
            raise ModelError(f"the test charges moved integrator {side} by {swing:g} V, not a positive charge gain")
        ratio = swing / (positive["settled"] - negative["settled"])
        if ratio <= 0:
            raise ModelError(f"integrator {side} lost its sample during the readout")
        leak = -math.log(ratio) / (SAMPLE_S - SETTLED_S)
        gain = swing * math.exp(leak * (SAMPLE_S - READ_S)) / (2 * TEST_CHARGE_C)
        read_gain = (positive["pin"] - negative["pin"]) / swing
        offset = (positive["sample"] + negative["sample"]) / 2
        read_tau = settle_time(time, pin, begin + READ_S, positive["pin"])
        upper = side.upper()
        parameters[f"GAIN_{upper}_V_PER_C"] = gain
        parameters[f"OFFSET_{upper}_V"] = offset
        parameters[f"LEAK_{upper}_PER_S"] = leak
        parameters[f"READ_{upper}_GAIN"] = read_gain
        parameters[f"READ_{upper}_TAU_S"] = read_tau
        figures[f"cs_effective_{side}_pf"] = 1e12 / gain
        figures[f"offset_{side}_mv"] = 1e3 * offset
        figures[f"leak_{side}_per_us"] = 1e-6 * leak
        figures[f"read_gain_{side}"] = read_gain
        figures[f"read_tau_{side}_ns"] = 1e9 * read_tau
    return parameters, figures


def write_table(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.9g}" for value in row])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", action="store_true",
                        help="sweep the model for its records in place of the transistor tone")
    args = parser.parse_args(argv)

    try:
        folder, header, netlist = signoff_files()
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        if os.environ.get("SIGNOFF_SEED"):
            corner += f", seed {os.environ['SIGNOFF_SEED']}"

        # BLOCKS
        run_deck(folder, "model_gm", deck_text(os.path.join(BENCHES, "model_gm.sp"), header, netlist))
        gm_parameters, figures = gm_block(os.path.join(folder, "model_gm.txt"))
        run_deck(folder, "model_integrator", deck_text(os.path.join(BENCHES, "model_integrator.sp"), header, netlist))
        integrator_parameters, integrator_figures = integrator_block(os.path.join(folder, "model_integrator.txt"))
        figures.update(integrator_figures)
        with open(os.path.join(folder, "model_parameters.svh"), "w") as handle:
            handle.write(parameter_file({**gm_parameters, **integrator_parameters}, corner))

        # MODEL
        compiled = compile_model(folder)
        i_samples, q_samples = run_model(compiled, TONE_HZ, TONE_V, TONE_PHASE_DEG)
        figures["model_i"] = i_samples[0]
        figures["model_q"] = q_samples[0]
        figures["gain_db"] = pair_gain_db(i_samples[0], q_samples[0], TONE_V)
        figures["gm_ms"] = figures["gm_i_ms"]

        if args.records:
            rows = response_record(compiled)
            write_table(os.path.join(folder, "model_response.csv"),
                        ["frequency_hz", "gain_ia", "gain_ib", "gain_qa", "gain_qb", "irr_db"], rows)
            figures.update(alias_figures(rows))
            image, image_summary = image_figures(compiled)
            write_table(os.path.join(folder, "model_image.csv"), ["frequency_hz", "irr_db"],
                        [(TONE_HZ + offset, irr) for offset, irr in image])
            figures.update(image_summary)
        else:
            # TRANSISTORS
            log = run_deck(folder, "model_tone", deck_text(os.path.join(BENCHES, "model_tone.sp"), header, netlist))
            tone = read_figures(log)
            figures["tone_i"] = take(tone, "tone_i")
            figures["tone_q"] = take(tone, "tone_q")
            figures["tone_gain_db"] = take(tone, "tone_gain_db")
            figures["gain_error_db"] = abs(figures["gain_db"] - figures["tone_gain_db"])
    except (OSError, DeckError, ModelError, RunLogError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Runs of the real-number model in Icarus, and the records that sweep it."""

import cmath
import math
import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = [os.path.join(ROOT, path) for path in
                 ("tb/model_tone_tb.sv", "model/gemtap_model.sv", "rtl/sequencer.sv")]

CENTRE_HZ = 50e6
SAMPLE_RATE_HZ = 6.25e6
Q_DELAY_S = 5e-9
AMPLITUDE_V = 0.1
WINDOW_S = 160e-9

# Hann main lobe of the 160 ns window, 50 MHz +/- 2 / 160 ns. The stop band
# of the alias record is what lies outside it.
MAIN_LOBE_HZ = 12.5e6
ALIAS_TONE_HZ = 65.625e6
IMAGE_EDGE_HZ = 781.25e3


class ModelError(Exception):
    pass


def parameter_file(parameters, corner):
    lines = [f"// Written by scripts/model_bench.py from the block simulations at {corner}.",
             "`define MODEL_PARAMETERS \\"]
    items = [f"    .{name}({value:.9e})" for name, value in sorted(parameters.items())]
    lines += [item + (", \\" if index < len(items) - 1 else "") for index, item in enumerate(items)]
    return "\n".join(lines) + "\n"


def compile_model(folder):
    """The model's tone bench compiled with folder/model_parameters.svh."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} not found")
    if not os.path.isfile(os.path.join(folder, "model_parameters.svh")):
        raise ModelError(f"no model_parameters.svh in {folder}")
    compiled = os.path.join(folder, "model_tone_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", folder, "-o", compiled]
                            + MODEL_SOURCES, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(compiled):
        raise ModelError(f"iverilog failed on the model:\n{result.stdout}{result.stderr}")
    return compiled


def parse_samples(text, windows):
    """I and Q samples of windows 1 to windows from the bench's output."""
    samples = {"i": {}, "q": {}}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("sample_i", "sample_q"):
            try:
                samples[words[0][-1]][int(words[1])] = float(words[2])
            except ValueError:
                raise ModelError(f"unreadable model sample: {line!r}") from None
    expected = list(range(1, windows + 1))
    if sorted(samples["i"]) != expected or sorted(samples["q"]) != expected:
        raise ModelError(f"the model printed samples of windows {sorted(samples['i'])} and "
                         f"{sorted(samples['q'])} for {windows} windows")
    return [samples["i"][k] for k in expected], [samples["q"][k] for k in expected]


def run_model(compiled, frequency_hz, amplitude_v, phase_deg, windows=1, mode="00"):
    """Held I and Q samples of windows 1 to windows."""
    result = subprocess.run(["vvp", "-N", compiled, f"+frequency_hz={frequency_hz!r}",
                             f"+amplitude_v={amplitude_v!r}", f"+phase_deg={phase_deg!r}",
                             f"+windows={windows}", f"+tm={mode}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"the model's run failed:\n{result.stdout}{result.stderr}")
    return parse_samples(result.stdout, windows)


def pair_gain_db(i, q, amplitude_v):
    magnitude = math.hypot(i, q)
    if magnitude == 0:
        raise ModelError("the pair is zero")
    return 20 * math.log10(magnitude / amplitude_v)


# RESPONSE TO ONE TONE
# A cosine of phase p gives I(p) = Re(h exp(jp)), so two runs 90 degrees
# apart give each channel's complex response h = I(0) - j I(90). The bench's
# source is a sine, whose phase 90 is the cosine's 0. Windows 1 and 2 are
# integrated on A and B, and window 2 sees the tone one window later, so its
# response is turned back by 2 pi f 160 ns. Samples are taken less those of
# a run with no input.

def responses(compiled, frequency_hz, offsets):
    """Complex responses per volt, ((I, Q) of integrator A, (I, Q) of integrator B)."""
    cosine, sine = (run_model(compiled, frequency_hz, AMPLITUDE_V, phase, windows=2) for phase in (90.0, 180.0))
    result = []
    for window in (0, 1):
        turn = cmath.exp(-2j * math.pi * frequency_hz * WINDOW_S * window)
        result.append(tuple(
            complex(cosine[channel][window] - offsets[channel][window],
                    -(sine[channel][window] - offsets[channel][window])) / AMPLITUDE_V * turn
            for channel in (0, 1)))
    return tuple(result)


def sidebands(h_i, h_q, frequency_hz, q_delay_s=Q_DELAY_S):
    """Wanted and image coefficients of z = I - jQ, with the fixed Q delay removed.

    With I(p) = Re(h_i exp(jp)) and Q(p) = Re(h_q exp(jp)),
    z(p) = wanted exp(jp) + image exp(-jp), wanted = (h_i - j h_q) / 2 and
    image = conj(h_i + j h_q) / 2. Q samples the tone q_delay_s after I, a
    quarter period at 50 MHz. The rest, 2 pi (f - 50 MHz) q_delay_s, is the
    fixed offset that the baseband removes."""
    h_q = h_q * cmath.exp(-2j * math.pi * (frequency_hz - CENTRE_HZ) * q_delay_s)
    return (h_i - 1j * h_q) / 2, (h_i + 1j * h_q).conjugate() / 2


def irr_db(wanted, image):
    if image == 0:
        return math.inf
    if wanted == 0:
        raise ModelError("the wanted sideband is zero")
    return 20 * math.log10(abs(wanted) / abs(image))


def frequencies(start_hz, stop_hz, step_hz):
    count = int(round((stop_hz - start_hz) / step_hz))
    return [start_hz + step_hz * k for k in range(count + 1)]


# RECORDS
# As in the image bench, whose fit takes one amplitude a channel over samples
# from both integrators, the image records average A and B. The alias record
# takes the worst channel and integrator, as the alias bench does.

def offsets_of(compiled):
    return run_model(compiled, CENTRE_HZ, 0.0, 0.0, windows=2)


def image_of(pair, frequency_hz):
    (ia, qa), (ib, qb) = pair
    return irr_db(*sidebands((ia + ib) / 2, (qa + qb) / 2, frequency_hz))


def response_record(compiled, start_hz=30e6, stop_hz=70e6, step_hz=312.5e3):
    """Rows of frequency, the gains (V/V) of I on A and B and of Q on A and B, and image rejection (dB)."""
    offsets = offsets_of(compiled)
    rows = []
    for frequency in frequencies(start_hz, stop_hz, step_hz):
        pair = responses(compiled, frequency, offsets)
        (ia, qa), (ib, qb) = pair
        rows.append((frequency, abs(ia), abs(ib), abs(qa), abs(qb), image_of(pair, frequency)))
    return rows


def alias_figures(rows):
    """Worst rejection of a channel and integrator at the alias tone and over the stop band, against 50 MHz."""
    by_frequency = {round(row[0]): row for row in rows}
    if round(CENTRE_HZ) not in by_frequency or round(ALIAS_TONE_HZ) not in by_frequency:
        raise ModelError("the response record misses 50 MHz or the alias tone")
    centre = by_frequency[round(CENTRE_HZ)]

    def rejection(row):
        return min(20 * math.log10(centre[column] / row[column]) for column in (1, 2, 3, 4))

    stop = [row for row in rows if abs(row[0] - CENTRE_HZ) >= MAIN_LOBE_HZ]
    if not stop:
        raise ModelError("the response record has no point in the stop band")
    worst = min(stop, key=rejection)
    return {"alias_db": rejection(by_frequency[round(ALIAS_TONE_HZ)]),
            "alias_stop_worst_db": rejection(worst),
            "alias_stop_worst_mhz": worst[0] / 1e6}


def image_figures(compiled, step_hz=125e3):
    """Worst image rejection over the band edges and over the whole baseband."""
    offsets = offsets_of(compiled)
    results = []
    nyquist = SAMPLE_RATE_HZ / 2
    for offset_hz in frequencies(-nyquist, nyquist, step_hz):
        frequency = CENTRE_HZ + offset_hz
        results.append((offset_hz, image_of(responses(compiled, frequency, offsets), frequency)))
    edges = [irr for offset, irr in results if abs(offset) <= IMAGE_EDGE_HZ + 1]
    return results, {"irr_band_db": min(edges), "irr_baseband_db": min(irr for _, irr in results)}

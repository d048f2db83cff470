import argparse
import math
import os
import re
import sys

import numpy

import tones
import wrdata


# the input is an ideal source sampled at simulator time points, so any
# spur in its record comes from the record itself
LEAST_INPUT_PURITY_DB = 80.0

# relative tolerance on the sample spacing, far above the ten digits that
# wrdata writes
SPACING_TOLERANCE = 1e-6

COLUMNS = ["time", "input", "output"]


def fail(message):
    print(f"sfdr_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_samples(path, count, clock):
    try:
        columns = wrdata.read_columns(path, COLUMNS, 1)
    except wrdata.RecordError as error:
        fail(str(error))
    time = columns["time"]
    if len(time) != count:
        fail(f"{path} holds {len(time)} samples, not {count}")
    spacing = numpy.diff(time)
    period = 1 / clock
    if numpy.any(numpy.abs(spacing - period) > SPACING_TOLERANCE * period):
        worst = spacing[numpy.argmax(numpy.abs(spacing - period))]
        fail(f"{path} has a sample spacing of {worst:.6g} s, not {period:.6g} s")
    return columns


# the figure that the deck's own FFT gave, one line "sfdr_db = VALUE"
def read_ngspice(path):
    if not os.path.isfile(path):
        fail(f"no ngspice figure file {path}")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) != 1:
        fail(f"{path} holds {len(lines)} lines, not one")
    match = re.fullmatch(r"sfdr_db\s*=\s*(\S+)", lines[0])
    if not match:
        fail(f"{path} does not read 'sfdr_db = VALUE'")
    try:
        value = float(match.group(1))
    except ValueError:
        fail(f"{path} holds {match.group(1)!r}, not a number")
    if not math.isfinite(value):
        fail(f"{path} holds a value that is not finite")
    return value


def analyse(folder, label, tone, count, clock):
    path = os.path.join(folder, f"sfdr_{label}.txt")
    where = f" in {path}"
    columns = read_samples(path, count, clock)
    purity = tones.spurious_free(tones.spectrum(columns["input"]), tone, "input", where)
    if purity < LEAST_INPUT_PURITY_DB:
        fail(f"the input in {path} is {purity:.4g} dB pure, less than {LEAST_INPUT_PURITY_DB:g} dB")
    output = tones.spectrum(columns["output"])
    numpy_sfdr = tones.spurious_free(output, tone, "output", where)
    ngspice_sfdr = read_ngspice(os.path.join(folder, f"sfdr_ngspice_{label}.txt"))
    return {"numpy": numpy_sfdr, "ngspice": ngspice_sfdr, "difference": abs(ngspice_sfdr - numpy_sfdr)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fin", type=float, required=True)
    parser.add_argument("--fclk", type=float, required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--common-modes", nargs="+", type=float, required=True)
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()

    folder = arguments.folder
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            fail("SIGNOFF_DIR is not set")

    try:
        tone = tones.tone_bin(arguments.fin, arguments.fclk, arguments.samples)
        runs = {}
        for mode in arguments.common_modes:
            label = round(1000 * mode)
            runs[label] = analyse(folder, label, tone, arguments.samples, arguments.fclk)
    except tones.ToneError as error:
        fail(str(error))

    for label, run in runs.items():
        print(f"numpy_sfdr_{label}_db = {run['numpy']:.6f}")
        print(f"fft_diff_{label}_db = {run['difference']:.6f}")

    print(f"numpy_sfdr_db = {min(run['numpy'] for run in runs.values()):.6f}")
    print(f"fft_diff_db = {max(run['difference'] for run in runs.values()):.6f}")


if __name__ == "__main__":
    main()

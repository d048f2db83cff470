import argparse
import math
import os
import sys

import numpy

import tones
import wrdata


# a fitted input tone below 1 uV is taken as none, because the fit of a flat
# record returns rounding noise rather than zero
LEAST_INPUT = 1e-6

COLUMNS = ["time", "v(outp)", "v(outn)", "v(phit)", "v(inp)", "v(inn)"]


def fail(message):
    print(f"feedthrough_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_record(path):
    try:
        columns = wrdata.read_columns(path, COLUMNS, 16)
    except wrdata.RecordError as error:
        fail(str(error))
    if numpy.any(numpy.diff(columns["time"]) <= 0):
        fail(f"{path} has a time that does not rise")
    return columns


def measure(path, arguments):
    columns = read_record(path)
    time = columns["time"]
    output = columns["v(outp)"] - columns["v(outn)"]
    source = columns["v(inp)"] - columns["v(inn)"]
    where = f" in {path}"
    instant = tones.one_fall(time, columns["v(phit)"], where)
    span = arguments.cycles / arguments.fin

    start = instant - arguments.track_guard - span
    track = abs(tones.phasor(time, output, arguments.fin, start, start + span, where))
    track_input = abs(tones.phasor(time, source, arguments.fin, start, start + span, where))
    start = instant + arguments.hold_guard
    hold = abs(tones.phasor(time, output, arguments.fin, start, start + span, where))

    if track_input < LEAST_INPUT:
        fail(f"no tone at fin on the inputs in track in {path}")
    if track <= 0:
        fail(f"no tone at fin on the output in track in {path}")
    if hold <= 0:
        fail(f"no tone at fin on the output in hold in {path}")
    return {"track": track, "hold": hold, "gain": track / track_input}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fin", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=2)
    parser.add_argument("--track-guard", type=float, default=1e-9)
    parser.add_argument("--hold-guard", type=float, default=3e-9)
    parser.add_argument("--data", default=None)
    arguments = parser.parse_args()

    path = arguments.data
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            fail("SIGNOFF_DIR is not set")
        path = os.path.join(folder, "feedthrough.txt")

    try:
        result = measure(path, arguments)
    except tones.ToneError as error:
        fail(str(error))

    print(f"track_tone_mv = {1000 * result['track']:.6g}")
    print(f"hold_tone_mv = {1000 * result['hold']:.6g}")
    print(f"track_gain = {result['gain']:.6g}")
    print(f"feedthrough_db = {20 * math.log10(result['hold'] / result['track']):.6g}")


if __name__ == "__main__":
    main()

import argparse
import cmath
import math
import os
import sys

import tones
import wrdata


# a fitted input tone below 1 uV is taken as none, because the fit of a flat
# record returns rounding noise rather than zero
LEAST_INPUT = 1e-6


def fail(message):
    print(f"sampler_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_columns(path, names):
    try:
        return wrdata.read_columns(path, names, 16)
    except wrdata.RecordError as error:
        fail(str(error))


def measure(columns, arguments):
    time = columns["time"]
    held = columns["v(hp)"] - columns["v(hn)"]
    source = columns["v(inp)"] - columns["v(inn)"]
    instant = tones.one_fall(time, columns["v(phit)"])
    span = arguments.cycles / arguments.fin

    # held and input tones in the same track window, then the held tone in hold
    start = instant - arguments.track_guard - span
    track = tones.phasor(time, held, arguments.fin, start, start + span)
    track_input = tones.phasor(time, source, arguments.fin, start, start + span)
    start = instant + arguments.hold_guard
    hold = tones.phasor(time, held, arguments.fin, start, start + span)
    if abs(track) <= 0:
        fail("no tone at fin in track")
    if abs(hold) <= 0:
        fail("no tone at fin in hold")
    if abs(track_input) < LEAST_INPUT:
        fail("no tone at fin on the inputs in track")

    # one-pole reading of the lag of the held tone behind the input
    lag = math.degrees(cmath.phase(track_input / track))
    if lag <= 0:
        fail(f"the held tone leads the input tone in track by {-lag:.4g} degrees")
    if lag >= 90:
        fail(f"the held tone lags the input tone in track by {lag:.4g} degrees, past a one-pole reading")
    result = {"track": abs(track), "track_input": abs(track_input), "hold": abs(hold),
              "bandwidth": arguments.fin / math.tan(math.radians(lag))}

    # share of the input that still reaches G with the clock stopped in hold
    if arguments.gate:
        gate = tones.phasor(time, columns["v(xdut.gp)"] - columns["v(xdut.gn)"], arguments.fin, start, start + span)
        hold_input = tones.phasor(time, source, arguments.fin, start, start + span)
        if abs(hold_input) < LEAST_INPUT:
            fail("no tone at fin on the inputs in hold")
        result["gate_ratio"] = abs(gate) / abs(hold_input)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fin", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=2)
    parser.add_argument("--track-guard", type=float, default=1e-9)
    parser.add_argument("--hold-guard", type=float, default=3e-9)
    parser.add_argument("--data", default=None)
    parser.add_argument("--gate", action="store_true")
    arguments = parser.parse_args()

    path = arguments.data
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            fail("SIGNOFF_DIR is not set")
        path = os.path.join(folder, "sampler_ft.txt")

    names = ["time", "v(hp)", "v(hn)", "v(phit)", "v(inp)", "v(inn)"]
    if arguments.gate:
        names += ["v(xdut.gp)", "v(xdut.gn)"]
    columns = read_columns(path, names)
    try:
        result = measure(columns, arguments)
    except tones.ToneError as error:
        fail(str(error))

    if arguments.gate:
        print(f"hold_gate_ratio = {result['gate_ratio']:.6g}")
    print(f"track_tone_mv = {1000 * result['track']:.6g}")
    print(f"track_gain = {result['track'] / result['track_input']:.6g}")
    print(f"track_bw_ghz = {result['bandwidth'] / 1e9:.6g}")
    print(f"hold_tone_mv = {1000 * result['hold']:.6g}")
    print(f"feedthrough_db = {20 * math.log10(result['hold'] / result['track']):.6g}")


if __name__ == "__main__":
    main()

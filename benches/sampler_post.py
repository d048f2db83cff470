import argparse
import math
import os
import sys

import numpy


def fail(message):
    print(f"sampler_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_columns(path, names):
    if not os.path.isfile(path):
        fail(f"no data file {path}")
    with open(path) as handle:
        lines = handle.read().split("\n")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        fail(f"{path} has no column {' '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            fail(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            fail(f"{path} line {number} is not numeric")
    if len(rows) < 16:
        fail(f"{path} holds {len(rows)} rows")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        fail(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in names}


# last falling crossing of the track phase through half its high level
def sampling_instant(time, phase):
    threshold = 0.5 * (phase.max() + phase.min())
    if phase.max() - phase.min() < 0.5:
        fail("the track phase never switches")
    above = phase > threshold
    falls = numpy.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) != 1:
        fail(f"the track phase falls {len(falls)} times, not once")
    index = falls[0]
    fraction = (phase[index] - threshold) / (phase[index] - phase[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


# amplitude at fin after removing a quadratic drift, by least squares
def tone_amplitude(time, signal, frequency, start, stop):
    if start < time[0] or stop > time[-1]:
        fail(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 64:
        fail(f"window {start:.4g} to {stop:.4g} s holds {inside.sum()} points")
    t = time[inside] - start
    basis = numpy.column_stack([
        numpy.ones_like(t), t, t * t,
        numpy.sin(2 * math.pi * frequency * t), numpy.cos(2 * math.pi * frequency * t)])
    solution, *_ = numpy.linalg.lstsq(basis, signal[inside], rcond=None)
    return math.hypot(solution[3], solution[4])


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

    names = ["time", "v(hp)", "v(hn)", "v(phit)"]
    if arguments.gate:
        names += ["v(xdut.gp)", "v(xdut.gn)", "v(inp)", "v(inn)"]
    columns = read_columns(path, names)
    time = columns["time"]
    held = columns["v(hp)"] - columns["v(hn)"]
    instant = sampling_instant(time, columns["v(phit)"])
    span = arguments.cycles / arguments.fin

    track = tone_amplitude(time, held, arguments.fin,
                           instant - arguments.track_guard - span, instant - arguments.track_guard)
    hold = tone_amplitude(time, held, arguments.fin,
                          instant + arguments.hold_guard, instant + arguments.hold_guard + span)
    if track <= 0:
        fail("no tone at fin in track")
    if hold <= 0:
        fail("no tone at fin in hold")

    # share of the input that still reaches G with the clock stopped in hold
    if arguments.gate:
        start = instant + arguments.hold_guard
        gate = tone_amplitude(time, columns["v(xdut.gp)"] - columns["v(xdut.gn)"], arguments.fin, start, start + span)
        source = tone_amplitude(time, columns["v(inp)"] - columns["v(inn)"], arguments.fin, start, start + span)
        if source <= 0:
            fail("no tone at fin on the inputs in hold")
        print(f"hold_gate_ratio = {gate / source:.6g}")

    print(f"track_tone_mv = {1000 * track:.6g}")
    print(f"hold_tone_mv = {1000 * hold:.6g}")
    print(f"feedthrough_db = {20 * math.log10(hold / track):.6g}")


if __name__ == "__main__":
    main()

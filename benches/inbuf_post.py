import argparse
import os
import sys

import numpy

import tones
import wrdata


# the inputs are ideal sources, so a spur on their samples comes from the
# record itself (uneven instants, or a tone off its bin), not from the buffer
LEAST_INPUT_PURITY_DB = 80.0

# the first window of the record may differ from the last by at most this
SETTLED_DB = 0.2

COLUMNS = ["time", "v(phit)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "m1p", "m1n", "tailp", "tailn"]


def fail(message):
    print(f"inbuf_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_record(path):
    try:
        columns = wrdata.read_columns(path, COLUMNS, 2)
    except wrdata.RecordError as error:
        fail(str(error))
    if numpy.any(numpy.diff(columns["time"]) <= 0):
        fail(f"{path} has a time that does not rise")
    return columns


def analyse(path, tone, samples, periods):
    where = f" in {path}"
    columns = read_record(path)
    instants = tones.falling_crossings(columns["time"], columns["v(phit)"], where)
    if len(instants) != periods:
        fail(f"{path} holds {len(instants)} sampling instants, not {periods}")

    def sampled(name, window):
        return numpy.interp(window, columns["time"], columns[name])

    # the figures come from the last window, and the first must agree with it
    figures = []
    for window in (instants[-samples:], instants[:samples]):
        source = tones.spectrum(sampled("v(inp)", window) - sampled("v(inn)", window))
        purity = tones.spurious_free(source, tone, "input", where)
        if purity < LEAST_INPUT_PURITY_DB:
            fail(f"the input in {path} is {purity:.4g} dB pure, less than {LEAST_INPUT_PURITY_DB:g} dB")
        positive = sampled("v(outp)", window)
        negative = sampled("v(outn)", window)
        output = tones.spectrum(positive - negative)
        figures.append({
            "sfdr": tones.spurious_free(output, tone, "output", where),
            "gain": output[tone] / source[tone],
            "level": numpy.mean((positive + negative) / 2),
        })
    late, early = figures
    if abs(late["sfdr"] - early["sfdr"]) > SETTLED_DB:
        fail(f"the SFDR in {path} moves from {early['sfdr']:.4g} to {late['sfdr']:.4g} dB over the record, "
             f"more than {SETTLED_DB:g} dB, so the run has not settled")
    late["m1"] = min(columns["m1p"].min(), columns["m1n"].min())
    late["tail"] = min(columns["tailp"].min(), columns["tailn"].min())
    return late


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fin", type=float, required=True)
    parser.add_argument("--fclk", type=float, required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--common-modes", nargs="+", required=True)
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()

    folder = arguments.folder
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            fail("SIGNOFF_DIR is not set")

    try:
        tone = tones.tone_bin(arguments.fin, arguments.fclk, arguments.samples)
        if arguments.periods <= arguments.samples:
            fail(f"a record of {arguments.periods} periods leaves no earlier window of {arguments.samples} samples")
        runs = {}
        for state in ("on", "off"):
            for mode in arguments.common_modes:
                path = os.path.join(folder, f"inbuf_{state}_{mode}.txt")
                runs[state, mode] = analyse(path, tone, arguments.samples, arguments.periods)
    except tones.ToneError as error:
        fail(str(error))

    for state in ("on", "off"):
        for mode in arguments.common_modes:
            millivolts = round(1000 * float(mode))
            print(f"sfdr_{state}_{millivolts}_db = {runs[state, mode]['sfdr']:.6g}")
            print(f"gain_{state}_{millivolts} = {runs[state, mode]['gain']:.6g}")

    # the first common mode named, on a tie
    worst = {state: min(arguments.common_modes, key=lambda mode: runs[state, mode]["sfdr"]) for state in ("on", "off")}
    sfdr_on = runs["on", worst["on"]]["sfdr"]
    sfdr_off = runs["off", worst["off"]]["sfdr"]
    print(f"sfdr_db = {sfdr_on:.6g}")
    print(f"sfdr_off_db = {sfdr_off:.6g}")
    print(f"comp_gain_db = {sfdr_on - sfdr_off:.6g}")
    print(f"gain = {runs['on', worst['on']]['gain']:.6g}")
    print(f"level_v = {numpy.mean([run['level'] for run in runs.values()]):.6g}")
    print(f"m1_margin_mv = {1000 * min(run['m1'] for run in runs.values()):.6g}")
    print(f"tail_margin_mv = {1000 * min(run['tail'] for run in runs.values()):.6g}")


if __name__ == "__main__":
    main()

import argparse
import os
import sys

import numpy

import wrdata


# settling band of every output around its final value, in percent
BAND_PCT = 1.0

# the last tenth of a record may move by no more than this, in percent,
# or the record is taken as not settled
SETTLED_PCT = 0.1

# the supply and the reference count as on at this fraction of their end value
ON_FRACTION = 0.999

OUTPUTS = [("inbuf", "i(vmi)"), ("sampler", "i(vms)"), ("outbuf", "i(vmo)")]
COLUMNS = ["time", "v(vdda)", "i(vmb)"] + [column for _, column in OUTPUTS]


def fail(message):
    print(f"bias_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_record(path):
    try:
        columns = wrdata.read_columns(path, COLUMNS, 10)
    except wrdata.RecordError as error:
        fail(str(error))
    if numpy.any(numpy.diff(columns["time"]) <= 0):
        fail(f"{path} has a time that does not rise")
    return columns


# first time a signal reaches the fraction of its end value and stays there
def turned_on(path, name, time, signal):
    end = signal[-1]
    if end <= 0:
        fail(f"{name} in {path} ends at {end:.4g}, not above zero")
    below = numpy.nonzero(signal < ON_FRACTION * end)[0]
    if len(below) == 0:
        return time[0]
    last = below[-1]
    if last == len(signal) - 1:
        fail(f"{name} in {path} is still rising at the end")
    return time[last + 1]


# time at which the signal enters its band for good, interpolated between
# the last sample outside and the first inside; the start when never outside
def settled_at(time, signal, final):
    excess = numpy.abs(signal - final) - BAND_PCT / 100 * abs(final)
    outside = numpy.nonzero(excess > 0)[0]
    if len(outside) == 0:
        return time[0]
    last = outside[-1]
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def analyse(path, ibias):
    columns = read_record(path)
    time = columns["time"]
    supply = turned_on(path, "v(vdda)", time, columns["v(vdda)"])
    reference = turned_on(path, "i(vmb)", time, columns["i(vmb)"])
    if abs(columns["i(vmb)"][-1] - ibias) > 1e-3 * ibias:
        fail(f"the reference in {path} ends at {columns['i(vmb)'][-1]:.6g} A, not {ibias:.6g} A")
    since = max(supply, reference)

    tail = time >= time[0] + 0.9 * (time[-1] - time[0])
    if since >= time[tail][0]:
        fail(f"the supply and the reference in {path} are on only in the last tenth of the record")
    figures = {"currents": {}, "start": 0.0}
    for name, column in OUTPUTS:
        current = columns[column]
        final = current[-1]
        if final <= 0:
            fail(f"the {name} output in {path} ends at {final:.4g} A, not above zero")
        drift = 100 * (current[tail].max() - current[tail].min()) / final
        if drift > SETTLED_PCT:
            fail(f"the {name} output in {path} moves by {drift:.3g}% over the last tenth, "
                 f"more than {SETTLED_PCT:g}%, so the run has not settled")
        figures["currents"][name] = final
        figures["start"] = max(figures["start"], settled_at(time, current, final) - since)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ibias", type=float, required=True)
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    if arguments.ibias <= 0:
        fail(f"the reference of {arguments.ibias:g} A is not above zero")

    folder = arguments.folder
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            fail("SIGNOFF_DIR is not set")

    runs = {order: analyse(os.path.join(folder, f"bias_{order}.txt"), arguments.ibias) for order in ("early", "late")}

    errors = []
    for order, run in runs.items():
        print(f"start_{order}_us = {1e6 * run['start']:.6g}")
        for name, current in run["currents"].items():
            error = 100 * (current - arguments.ibias) / arguments.ibias
            errors.append(abs(error))
            print(f"i_{name}_{order}_ua = {1e6 * current:.6g}")
            print(f"error_{name}_{order}_pct = {error:.6g}")
    print(f"start_us = {1e6 * max(run['start'] for run in runs.values()):.6g}")
    print(f"error_pct = {max(errors):.6g}")


if __name__ == "__main__":
    main()

import argparse
import math
import os
import sys

import numpy

import wrdata


BOLTZMANN = 1.380649e-23

# a band that leaves this share of its power in its top decade ends too close
# to a pole that carries noise
TOP_DECADE_SHARE = 0.1

# the own integration and ngspice's onoise_total must agree this closely
INTEGRATION_TOLERANCE = 0.02

FIGURES = ["kelvin", "held_p", "held_n", "gate_step", "held_step", "gate_charge",
           "track_gain", "track_ngspice", "hold_gain", "hold_ngspice"]

class NoiseError(Exception):
    pass


def fail(message):
    print(f"noise_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_figures(path):
    if not os.path.isfile(path):
        raise NoiseError(f"no figures file {path}")
    try:
        figures = wrdata.read_values(path)
    except wrdata.RecordError as error:
        raise NoiseError(str(error))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise NoiseError(f"{path} has no {' '.join(missing)}")
    return figures


def read_spectrum(path, start, stop):
    try:
        columns = wrdata.read_columns(path, ["frequency", "onoise_spectrum"], 20)
    except wrdata.RecordError as error:
        raise NoiseError(str(error))
    frequency, density = columns["frequency"], columns["onoise_spectrum"]
    if numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError(f"{path} has a frequency that does not rise")
    if numpy.any(density < 0):
        raise NoiseError(f"{path} has a negative noise density")
    if frequency[0] > start * (1 + 1e-6):
        raise NoiseError(f"{path} starts at {frequency[0]:.4g} Hz, above {start:.4g} Hz")
    if frequency[-1] < stop * (1 - 1e-6):
        raise NoiseError(f"{path} ends at {frequency[-1]:.4g} Hz, below {stop:.4g} Hz")
    return frequency, density


# power in each interval, the density taken as a power of frequency between
# points, which is exact for the slopes of poles and of flicker noise
def segment_powers(frequency, density):
    power = density ** 2
    low, high = frequency[:-1], frequency[1:]
    first, second = power[:-1], power[1:]
    result = numpy.empty(len(low))
    for index in range(len(low)):
        if first[index] == 0 or second[index] == 0:
            result[index] = (first[index] + second[index]) / 2 * (high[index] - low[index])
            continue
        ratio = high[index] / low[index]
        slope = math.log(second[index] / first[index]) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            result[index] = first[index] * low[index] * math.log(ratio)
        else:
            result[index] = first[index] * low[index] / (slope + 1) * (ratio ** (slope + 1) - 1)
    return result


def integrate(frequency, density, path):
    powers = segment_powers(frequency, density)
    total = float(numpy.sum(powers))
    if total <= 0:
        raise NoiseError(f"{path} integrates to no noise")
    top = frequency[-1] / 10
    share = float(numpy.sum(powers[frequency[:-1] >= top * (1 - 1e-9)])) / total
    if share > TOP_DECADE_SHARE:
        raise NoiseError(f"{path} holds {100 * share:.1f}% of its noise power in its top decade, "
                         f"more than {100 * TOP_DECADE_SHARE:.0f}%, so the band ends too low")
    return math.sqrt(total), share


def agree(own, reference, what):
    if reference <= 0 or abs(own / reference - 1) > INTEGRATION_TOLERANCE:
        raise NoiseError(f"the {what} noise integrates to {own:.6g} V against ngspice's {reference:.6g} V")


def measure(figures, track, hold):
    track_noise, track_share = track
    hold_noise, hold_share = hold
    agree(track_noise, figures["track_ngspice"], "track")
    agree(hold_noise, figures["hold_ngspice"], "hold")

    gate_step = figures["gate_step"]
    if gate_step <= 0:
        raise NoiseError(f"the charge step moved GP by {gate_step:.4g} V, not upwards")
    if figures["gate_charge"] <= 0 or figures["kelvin"] <= 0:
        raise NoiseError("the charge or the temperature is not positive")
    for name in ("track_gain", "hold_gain"):
        if figures[name] <= 0:
            raise NoiseError(f"{name} is {figures[name]:.4g}")
    gate_cap = figures["gate_charge"] / gate_step
    transfer = figures["held_step"] / gate_step

    # kT/C of each gate frozen as S_G opens, the two sides uncorrelated
    gate_term = abs(transfer) * math.sqrt(2 * BOLTZMANN * figures["kelvin"] / gate_cap)

    held = math.sqrt(figures["hold_gain"] ** 2 * (track_noise ** 2 + gate_term ** 2) + hold_noise ** 2)
    signal_gain = figures["track_gain"] * figures["hold_gain"]
    return {
        "hold_noise_uv": 1e6 * held,
        "input_noise_uv": 1e6 * held / signal_gain,
        "sampled_uv": 1e6 * figures["hold_gain"] * track_noise,
        "track_h_uv": 1e6 * track_noise,
        "output_uv": 1e6 * hold_noise,
        "gate_term_uv": 1e6 * figures["hold_gain"] * gate_term,
        "gate_cap_ff": 1e15 * gate_cap,
        "gate_transfer": transfer,
        "signal_gain": signal_gain,
        "top_share_pct": 100 * max(track_share, hold_share),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start", type=float, default=1e3)
    parser.add_argument("--stop", type=float, default=1e11)
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    try:
        figures = read_figures(os.path.join(folder, "noise_figures.txt"))
        spectra = []
        for name in ("noise_track.txt", "noise_hold.txt"):
            path = os.path.join(folder, name)
            frequency, density = read_spectrum(path, arguments.start, arguments.stop)
            spectra.append(integrate(frequency, density, path))
        result = measure(figures, *spectra)
    except NoiseError as error:
        fail(str(error))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

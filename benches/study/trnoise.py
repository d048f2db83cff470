import argparse
import math
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import wrdata


MODES = ("track", "hold")

# share of the bench's noise power in each mode that the picked devices carry
SHARE = 0.9

# a device's drain density found at 100 MHz and at 1 GHz must agree this
# closely, or the density is not white where the transfer was taken
WHITE_TOLERANCE = 0.05

# the devices of a summary must add up to its own total this closely
SUM_TOLERANCE = 0.01

TWIN_TOLERANCE = 1e-3

BOUND = 0.2
MINIMUM_SAMPLES = 20
BOOTSTRAP_DRAWS = 2000
BOOTSTRAP_SEED = 7

NUMBER = wrdata.NUMBER


class StudyError(Exception):
    pass


def read_values(path):
    try:
        return wrdata.read_values(path)
    except wrdata.RecordError as error:
        raise StudyError(str(error))


# ngspice names each noise generator after its element, and each part of it
# after the element with '.part' (MOSFETs) or '_part' (resistors) appended;
# a device is the element's path less its last name
def device_powers(values, prefix, path):
    total_name = "onoise_total" if prefix == "onoise_total" else "onoise_spectrum"
    if total_name not in values:
        raise StudyError(f"{path} has no {total_name}")
    total = values[total_name] ** 2
    if total <= 0:
        raise StudyError(f"{path} gives no noise")
    names = {name for name in values
             if name != total_name and (name.startswith(prefix + ".") or name.startswith(prefix + "_"))}
    if not names:
        raise StudyError(f"{path} names no device")

    devices = {}
    for name in sorted(names):
        if name.rsplit(".", 1)[0] in names or name.rsplit("_", 1)[0] in names:
            continue
        rest = name[len(prefix) + 1:]
        if "." in rest:
            element = rest.split(".", 1)[1]
            device = element.rsplit(".", 1)[0] if "." in element else element
        else:
            device = rest
        power, flicker = devices.get(device, (0.0, 0.0))
        power += values[name] ** 2
        for part in (name + ".1overf", name + "_1overf"):
            flicker += values.get(part, 0.0) ** 2
        devices[device] = (power, flicker)

    added = sum(power for power, _ in devices.values())
    if abs(added / total - 1) > SUM_TOLERANCE:
        raise StudyError(f"the devices of {path} add up to {math.sqrt(added):.4g} V, "
                         f"not its total of {math.sqrt(total):.4g} V")
    return total, devices


# the fewest devices, largest first, whose power reaches the share of the
# total; a device within TWIN_TOLERANCE of the last one picked joins it, so
# both halves of a differential pair are picked together
def pick(total, devices, share=SHARE):
    order = sorted(devices, key=lambda device: (-devices[device][0], device))
    picked = []
    carried = 0.0
    for device in order:
        power = devices[device][0]
        if picked and carried >= share * total and power < devices[picked[-1]][0] * (1 - TWIN_TOLERANCE):
            break
        picked.append(device)
        carried += power
    if carried < share * total:
        raise StudyError(f"all devices carry {100 * carried / total:.1f}% of the noise power, "
                         f"less than {100 * share:.0f}%")
    return picked, carried / total


# sampler_msp is the source on xdut.xsampler.xmsp
def instance(source):
    match = re.fullmatch(r"([a-z0-9]+)_([a-z0-9]+)", source)
    if not match:
        raise StudyError(f"source {source} is not named BLOCK_DEVICE")
    return f"xdut.x{match[1]}.x{match[2]}"


def read_transfers(path):
    if not os.path.isfile(path):
        raise StudyError(f"no file {path}")
    transfers = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 3 or not all(re.fullmatch(NUMBER, field) for field in fields[1:]):
                raise StudyError(f"{path} line {number} is not 'source low high': {line.strip()}")
            low, high = float(fields[1]), float(fields[2])
            if fields[0] in transfers:
                raise StudyError(f"{path} gives {fields[0]} twice")
            if not (math.isfinite(low) and math.isfinite(high)):
                raise StudyError(f"{path} gives {fields[0]} a transfer of {low} and {high}")
            transfers[fields[0]] = (low, high)
    if not transfers:
        raise StudyError(f"{path} is empty")
    return transfers


# one-sided density of a held Gaussian draw is 2 sigma^2 step below 1/(2 step)
def amplitude(density, step):
    if density < 0 or step <= 0:
        raise StudyError(f"no amplitude for a density of {density:.4g} A^2/Hz over a step of {step:.4g} s")
    return math.sqrt(density / (2 * step))


def white_density(device, low, high, transfer):
    densities = []
    for (power, flicker), gain in zip((low, high), transfer):
        if gain <= 0:
            raise StudyError(f"{device} has no transfer to the output")
        densities.append((power - flicker) / gain ** 2)
    if densities[1] <= 0 or abs(densities[0] / densities[1] - 1) > WHITE_TOLERANCE:
        raise StudyError(f"{device} has {densities[0]:.4g} A^2/Hz at 100 MHz and {densities[1]:.4g} A^2/Hz "
                         f"at 1 GHz, not a white density")
    return densities[1]


def write_raw(path, amplitudes):
    lines = ["Title: trnoise amplitudes", "Date: -", "Plotname: amplitudes", "Flags: real",
             f"No. Variables: {len(amplitudes)}", "No. Points: 1", "Variables:"]
    names = sorted(amplitudes)
    for index, name in enumerate(names):
        lines.append(f"\t{index}\ta_{name}\tnotype")
    lines.append("Values:")
    for index, name in enumerate(names):
        lines.append(f"{' 0' if index == 0 else ''}\t{amplitudes[name]:.10e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def size(folder, step):
    summaries = {}
    for mode in MODES:
        path = os.path.join(folder, f"trnoise_{mode}_summary.txt")
        summaries[mode] = device_powers(read_values(path), "onoise_total", path)
    hold_gain = read_values(os.path.join(folder, "trnoise_hold_gain.txt")).get("hold_gain")
    if hold_gain is None or hold_gain <= 0:
        raise StudyError("no positive hold_gain in trnoise_hold_gain.txt")

    transfers = {mode: read_transfers(os.path.join(folder, f"trnoise_{mode}_transfers.txt")) for mode in MODES}
    if set(transfers["track"]) != set(transfers["hold"]):
        raise StudyError("the track and hold transfers name different sources")
    sources = {instance(source): source for source in transfers["track"]}

    picks = {}
    for mode in MODES:
        total, devices = summaries[mode]
        picked, share = pick(total, devices)
        missing = [device for device in picked if device not in sources]
        if missing:
            raise StudyError(f"no source on {' '.join(missing)} in the deck, which the {mode} noise needs")
        picks[mode] = (picked, share)

    densities = {}
    for mode in MODES:
        spots = []
        for spot in ("low", "high"):
            path = os.path.join(folder, f"trnoise_{mode}_{spot}.txt")
            spots.append(device_powers(read_values(path), "onoise", path)[1])
        for device in picks[mode][0]:
            if device in densities:
                continue
            source = sources[device]
            if device not in spots[0] or device not in spots[1]:
                raise StudyError(f"{device} has no density in the {mode} runs")
            densities[device] = (mode, white_density(device, spots[0][device], spots[1][device],
                                                     transfers[mode][source]))

    amplitudes = {source: 0.0 for source in sources.values()}
    rows = []
    for device, (mode, density) in densities.items():
        source = sources[device]
        amplitudes[source] = amplitude(density, step)
        power = summaries[mode][1][device][0]
        rows.append((source, device, mode, density, amplitudes[source], power))
    write_raw(os.path.join(folder, "trnoise_amplitudes.raw"), amplitudes)

    parts = {}
    for mode in MODES:
        devices = summaries[mode][1]
        parts[mode] = (sum(devices[device][0] for device in picks[mode][0]),
                       sum(devices[device][0] - devices[device][1] for device in picks[mode][0]))
    held = math.sqrt(hold_gain ** 2 * parts["track"][0] + parts["hold"][0])
    white = math.sqrt(hold_gain ** 2 * parts["track"][1] + parts["hold"][1])
    expected = {
        "hold_gain": hold_gain,
        "track_total_uv": 1e6 * math.sqrt(summaries["track"][0]),
        "output_total_uv": 1e6 * math.sqrt(summaries["hold"][0]),
        "bench_track_h_uv": 1e6 * math.sqrt(parts["track"][0]),
        "bench_output_uv": 1e6 * math.sqrt(parts["hold"][0]),
        "bench_held_uv": 1e6 * held,
        "bench_white_uv": 1e6 * white,
        "track_share_pct": 100 * picks["track"][1],
        "hold_share_pct": 100 * picks["hold"][1],
        "step_ps": 1e12 * step,
    }
    with open(os.path.join(folder, "trnoise_expected.txt"), "w") as handle:
        for name, value in expected.items():
            handle.write(f"{name} = {value:.6g}\n")
    with open(os.path.join(folder, "trnoise_sources.txt"), "w") as handle:
        handle.write("source\tdevice\tmode\tdensity_a2_hz\tamplitude_a\tbench_uv\n")
        for source, device, mode, density, value, power in sorted(rows, key=lambda row: -row[5]):
            handle.write(f"{source}\t{device}\t{mode}\t{density:.4e}\t{value:.4e}\t{1e6 * math.sqrt(power):.2f}\n")
    for name, value in expected.items():
        print(f"{name} = {value:.6g}")
    for mode in MODES:
        print(f"trnoise: {mode} devices {' '.join(picks[mode][0])}")
    for source, device, mode, density, value, power in sorted(rows):
        print(f"density_{source} = {density:.4e}")


def read_samples(path):
    if not os.path.isfile(path):
        raise StudyError(f"no file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 5 or not all(re.fullmatch(NUMBER, field) for field in fields):
                raise StudyError(f"{path} line {number} is not 'time output hold track gap': {line.strip()}")
            rows.append([float(field) for field in fields])
    if len(rows) < MINIMUM_SAMPLES:
        raise StudyError(f"{path} holds {len(rows)} samples, fewer than {MINIMUM_SAMPLES}")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise StudyError(f"{path} holds a value that is not finite")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise StudyError(f"{path} has a sample time that does not rise")
    return table


# standard deviation and its one-sigma error for independent Gaussian samples
def spread(values):
    count = len(values)
    deviation = float(numpy.std(values, ddof=1))
    return deviation, deviation / math.sqrt(2 * (count - 1))


# slope of the later reading of H on the earlier one, and the spread that the
# slope leaves, which is the noise added between the two
def added(earlier, later):
    slope = float(numpy.polyfit(earlier, later, 1)[0])
    return slope, spread(later - slope * earlier)[0]


def lag_correlation(values):
    centred = values - numpy.mean(values)
    return float(numpy.sum(centred[1:] * centred[:-1]) / numpy.sum(centred * centred))


def held(folder, run):
    expected = read_values(os.path.join(folder, "trnoise_expected.txt"))
    for name in ("hold_gain", "bench_held_uv", "bench_white_uv"):
        if name not in expected or expected[name] <= 0:
            raise StudyError(f"trnoise_expected.txt has no positive {name}")
    table = read_samples(os.path.join(folder, f"trnoise_samples_{run}.txt"))
    output, hold, track, gap = table[:, 1], table[:, 2], table[:, 3], table[:, 4]
    deviation, error = spread(output)
    gap_slope, gap_added = added(track, gap)
    hold_slope, hold_added = added(gap, hold)
    ratio = 1e6 * deviation / expected["bench_held_uv"]
    result = {
        "samples": len(output),
        "held_uv": 1e6 * deviation,
        "error_uv": 1e6 * error,
        "ratio": ratio,
        "ratio_error": ratio * error / deviation if deviation > 0 else float("inf"),
        "white_ratio": 1e6 * deviation / expected["bench_white_uv"],
        "h_uv": 1e6 * spread(hold)[0],
        "h_track_uv": 1e6 * spread(track)[0],
        "h_gap_uv": 1e6 * spread(gap)[0],
        "gap_slope": gap_slope,
        "gap_added_uv": 1e6 * gap_added,
        "hold_slope": hold_slope,
        "hold_added_uv": 1e6 * hold_added,
        "residual_uv": 1e6 * spread(output - expected["hold_gain"] * hold)[0],
        "lag_correlation": lag_correlation(output),
    }
    for name, value in result.items():
        print(f"{run}_{name} = {value:.6g}")
    verdict = "within" if abs(ratio - 1) <= BOUND else "outside"
    print(f"trnoise: {run} run, {result['held_uv']:.1f} +- {result['error_uv']:.1f} uV over {len(output)} held samples "
          f"against {expected['bench_held_uv']:.1f} uV by the bench's sum, ratio {ratio:.3f}, {verdict} {100 * BOUND:.0f}%")
    return result


# the move of the result when the step is halved, against the result's own
# error over every sample; the halved run shares the first draws of the
# chosen one, so the move is taken over those pairs and its own error comes
# from resampling them
def steps(folder, coarse="coarse", fine="fine"):
    first = read_samples(os.path.join(folder, f"trnoise_samples_{coarse}.txt"))
    second = read_samples(os.path.join(folder, f"trnoise_samples_{fine}.txt"))
    count = len(second)
    if count > len(first) or not numpy.allclose(first[:count, 0], second[:, 0], rtol=0, atol=1e-15):
        raise StudyError(f"the {fine} run's sample times are not the first of the {coarse} run's")
    error = spread(first[:, 1])[1]
    paired = first[:count, 1]
    move = spread(second[:, 1])[0] - spread(paired)[0]
    generator = numpy.random.default_rng(BOOTSTRAP_SEED)
    moves = []
    for _ in range(BOOTSTRAP_DRAWS):
        index = generator.integers(0, count, count)
        moves.append(numpy.std(second[index, 1], ddof=1) - numpy.std(paired[index], ddof=1))
    result = {
        "step_pairs": count,
        "step_move_uv": 1e6 * move,
        "step_move_error_uv": 1e6 * float(numpy.std(moves, ddof=1)),
        "step_result_error_uv": 1e6 * error,
        "step_correlation": float(numpy.corrcoef(paired, second[:, 1])[0, 1]),
    }
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if abs(move) >= error:
        raise StudyError(f"halving the step moves the held noise by {1e6 * move:.2f} uV, "
                         f"not less than its statistical error of {1e6 * error:.2f} uV")
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=".")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("size")
    command.add_argument("--step", type=float, required=True)
    command = commands.add_parser("held")
    command.add_argument("--run", required=True)
    commands.add_parser("steps")
    arguments = parser.parse_args()
    try:
        if arguments.command == "size":
            size(arguments.folder, arguments.step)
        elif arguments.command == "held":
            held(arguments.folder, arguments.run)
        else:
            steps(arguments.folder)
    except StudyError as error:
        print(f"error: trnoise: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()

import math

import numpy


class ToneError(Exception):
    pass


# falling crossings of a phase through half its swing, by linear interpolation
def falling_crossings(time, phase, where=""):
    if phase.max() - phase.min() < 0.5:
        raise ToneError(f"the track phase{where} never switches")
    threshold = 0.5 * (phase.max() + phase.min())
    above = phase > threshold
    falls = numpy.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (phase[falls] - threshold) / (phase[falls] - phase[falls + 1])
    return time[falls] + fraction * (time[falls + 1] - time[falls])


def one_fall(time, phase, where=""):
    instants = falling_crossings(time, phase, where)
    if len(instants) != 1:
        raise ToneError(f"the track phase{where} falls {len(instants)} times, not once")
    return instants[0]


# phasor at a frequency after removing a quadratic drift, by least squares:
# its modulus is the amplitude and its angle the phase of a sine started at
# the window
def phasor(time, signal, frequency, start, stop, where=""):
    if start < time[0] or stop > time[-1]:
        raise ToneError(f"window {start:.4g} to {stop:.4g} s lies outside the run{where}")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 64:
        raise ToneError(f"window {start:.4g} to {stop:.4g} s holds {inside.sum()} points{where}")
    t = time[inside] - start
    basis = numpy.column_stack([
        numpy.ones_like(t), t, t * t,
        numpy.sin(2 * math.pi * frequency * t), numpy.cos(2 * math.pi * frequency * t)])
    solution, *_ = numpy.linalg.lstsq(basis, signal[inside], rcond=None)
    return complex(solution[3], solution[4])


# bin of a coherent tone in a record of count samples
def tone_bin(frequency, clock, count):
    cycles = frequency * count / clock
    tone = round(cycles)
    if abs(cycles - tone) > 1e-9:
        raise ToneError(f"{count} samples hold {cycles:.12g} input cycles, not a whole number")
    if tone < 1 or 2 * tone >= count or math.gcd(tone, count) != 1:
        raise ToneError(f"bin {tone} of {count} samples is not coherent")
    return tone


# amplitude of each bin from DC to half the sample rate
def spectrum(samples):
    count = len(samples)
    amplitudes = 2 * numpy.abs(numpy.fft.rfft(samples)) / count
    amplitudes[0] /= 2
    amplitudes[-1] /= 2
    return amplitudes


# fundamental over the largest other bin, DC left out
def spurious_free(amplitudes, tone, what, where=""):
    peak = int(numpy.argmax(amplitudes[1:])) + 1
    if peak != tone:
        raise ToneError(f"the {what} tone{where} is on bin {peak}, not {tone}")
    spur = numpy.delete(amplitudes, [0, tone]).max()
    if spur <= 0:
        raise ToneError(f"the {what} spectrum{where} holds no spur")
    return 20 * math.log10(amplitudes[tone] / spur)

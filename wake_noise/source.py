"""Seeded noise source shaped to a .noise density"""

import math
import re

import numpy

STEP = 10e-9
LEAST_ROWS = 20
INCLUDED = 0.98
TRAN = re.compile(r"^\s*\.tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class NoiseError(Exception):
    pass


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix"""
    match = NUMBER.match(text.strip())
    if not match:
        raise NoiseError(f"not a SPICE number: {text}")
    scale = SUFFIX[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def stop_time(deck):
    """Stop time of the deck's .tran line, in seconds"""
    found = TRAN.findall(deck)
    if len(found) != 1:
        raise NoiseError(f"the deck has {len(found)} .tran lines, not one")
    return spice_number(found[0][1])


def read_density(path):
    """Frequency, input density, gain and output density from the wrdata table of the density deck"""
    try:
        text = open(path).read()
    except OSError as error:
        raise NoiseError(f"cannot read the density table: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise NoiseError(f"{path} line {number} is not numeric: {line.strip()}") from None
        if len(values) != 6 or not (values[0] == values[2] == values[4]):
            raise NoiseError(f"{path} line {number} is not frequency and three densities: {line.strip()}")
        rows.append(values[:2] + values[3:4] + values[5:6])
    if len(rows) < LEAST_ROWS:
        raise NoiseError(f"{path} has {len(rows)} rows, fewer than {LEAST_ROWS}")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)) or numpy.any(table[:, [0, 1, 3]] <= 0):
        raise NoiseError(f"{path} holds a frequency or density that is not a positive number")
    table = table[numpy.argsort(table[:, 0])]
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise NoiseError(f"{path} repeats a frequency")
    return {"frequency": table[:, 0], "input": table[:, 1], "gain": table[:, 2], "output": table[:, 3]}


def loop_bandwidth(frequency, gain):
    """Lowest frequency at which the gain to n falls 3 dB below its value at the lowest frequency"""
    order = numpy.argsort(frequency)
    frequency, gain = numpy.asarray(frequency)[order], numpy.abs(numpy.asarray(gain)[order])
    edge = gain[0] / math.sqrt(2)
    below = numpy.nonzero(gain < edge)[0]
    if not below.size:
        raise NoiseError("the gain to n never falls 3 dB within the table")
    index = below[0]
    low, high = math.log(frequency[index - 1]), math.log(frequency[index])
    share = (gain[index - 1] - edge) / (gain[index - 1] - gain[index])
    return math.exp(low + share * (high - low))


def density_at(frequency, density, at):
    """Density at the frequencies at, straight between the table's points on log scales"""
    at = numpy.asarray(at, dtype=float)
    if numpy.any(at < frequency[0] * (1 - 1e-9)) or numpy.any(at > frequency[-1] * (1 + 1e-9)):
        raise NoiseError(f"the band reaches outside the table's {frequency[0]:g} to {frequency[-1]:g} Hz")
    return numpy.exp(numpy.interp(numpy.log(at), numpy.log(frequency), numpy.log(density)))


def band_power(frequency, density, low, high):
    """Integral of the density squared from low to high, in V^2"""
    points = numpy.geomspace(low, high, 4000)
    power = density_at(frequency, density, points) ** 2
    return float(numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(points)))


def band(stop, step=STEP):
    """Number of samples, lowest and highest frequency of a source of this step that lasts to stop"""
    count = math.ceil(stop / step) + 1
    return count, 1 / (count * step), 1 / (2 * step)


def check_band(table, low, high):
    """Share of the noise power on n above the band's upper edge, which must stay within 2% of that inside

    2% of the power is 1% of the rms.
    """
    inside = band_power(table["frequency"], table["output"], low, high)
    above = band_power(table["frequency"], table["output"], high, table["frequency"][-1])
    if above > (1 - INCLUDED) * inside:
        raise NoiseError(f"{above / inside:.1%} of the noise power on n lies above the source's "
                         f"{high / 1e6:g} MHz edge: shorten the step")
    return above / inside


def waveform(frequency, density, count, step, seed, scale=1.0):
    """count samples, step apart, of a Gaussian source with the one-sided density given, from one seed

    White samples of unit variance are shaped in frequency, so that each bin k carries a power of
    density(f_k)^2 / (2 step) times count. The DC bin is zero, because the circuit already has its offset.
    """
    generator = numpy.random.default_rng(seed)
    white = numpy.fft.rfft(generator.standard_normal(count))
    bins = numpy.fft.rfftfreq(count, step)
    shape = numpy.zeros(bins.size)
    shape[1:] = density_at(frequency, density, bins[1:]) / math.sqrt(2 * step)
    return scale * numpy.fft.irfft(white * shape, n=count)


def subcircuit(values, step, comment="", name="input_noise"):
    """Two-terminal subcircuit of a PWL source, plus minus its first port"""
    lines = [f"* {comment}"] if comment else []
    lines += [f".subckt {name} plus minus", "vnoise plus minus pwl("]
    pairs = [f"{index * step:.6e} {value:.6e}" for index, value in enumerate(values)]
    for start in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[start:start + 4]))
    lines += ["+ )", f".ends {name}"]
    return "\n".join(lines) + "\n"

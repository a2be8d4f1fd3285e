# ----------------------------------------------------------------------------
# measure.py  waveform measurements for the loop bench
# ----------------------------------------------------------------------------
import re

import numpy as np


class MeasureError(ValueError):
    pass


def rising_crossings(time, value, level=0.0):
    """Interpolated times where value rises through level."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal vectors of two or more points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    share = -value[index] / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def mean_frequency(time, value, start, stop, level=0.0):
    """Mean frequency from the first to the last rising crossing inside [start, stop]."""
    edges = rising_crossings(time, value, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising crossings between {start:g} and {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop], by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    t, v = time[inside], value[inside]
    return np.trapezoid(v, t) / (t[-1] - t[0])


def count_check(vco_edges, fb_edges, words):
    """Oscillator cycles between divider edges against 16 + P, at the best word latency.

    Returns the misses, the latency in divisions that gave them and the divisions compared.
    """
    vco_edges = np.asarray(vco_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 3 or len(words) != fb_edges.size:
        raise MeasureError("count check needs three or more divider edges and one word an edge")
    counts = np.array([np.count_nonzero((vco_edges > a) & (vco_edges <= b)) for a, b in zip(fb_edges[:-1], fb_edges[1:])])
    best = None
    for latency in range(4):
        expected = 16 + np.array([words[k - latency] for k in range(latency, len(counts))])
        misses = int(np.count_nonzero(counts[latency:] != expected))
        if best is None or misses < best[0]:
            best = (misses, latency, len(expected))
    return best


def correction_check(time, pump, ref_edges, fb_edges, window=1.5e-9, least=30e-12):
    """Cycles whose pump step has the wrong sign for their phase error (feedback late: up).

    Returns the wrong cycles and the cycles checked; errors under least or over 3 ns are left out.
    """
    time = np.asarray(time, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size == 0 or len(ref_edges) == 0:
        raise MeasureError("correction check needs reference and divider edges")
    wrong = checked = 0
    for ref in ref_edges:
        fb = fb_edges[np.argmin(np.abs(fb_edges - ref))]
        error = fb - ref
        if abs(error) < least or abs(error) > 3e-9:
            continue
        before = np.interp(min(ref, fb) - 0.3e-9, time, pump)
        after = np.interp(max(ref, fb) + window, time, pump)
        checked += 1
        wrong += int(np.sign(after - before) != np.sign(error))
    return wrong, checked


def read_named(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if len(names) < 2 or names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the header names no time column and distinct vectors")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names over {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Lock figures
# ----------------------------------------------------------------------------

def window_errors(time, frequency, target, stop, window, count):
    """Mean frequency error in ppm over each of the last count windows before stop, oldest first."""
    if count < 1 or window <= 0 or target <= 0:
        raise MeasureError("window errors need a window, a target and at least one window")
    starts = stop - window * np.arange(count, 0, -1)
    if starts[0] < np.min(time) or stop > np.max(time):
        raise MeasureError(f"{count} windows of {window:g} s do not fit in the run")
    return np.array([(window_mean(time, frequency, start, start + window) / target - 1) * 1e6 for start in starts])


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return values[np.argmax(np.abs(values))]


def phase_tone(time, frequency, start, stop, least, step=1e-9):
    """Largest tone beyond least in the phase of an oscillator whose frequency is given, in dBc.

    The phase is the integral of the frequency, less its mean slope, sampled every step and
    taken through a Blackman window. A tone of peak deviation beta (rad) has sidebands of
    beta / 2 against the carrier. Returns the level in dBc and the tone's frequency.
    """
    time = np.asarray(time, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if time.shape != frequency.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase and match the frequency")
    if not np.all(np.isfinite(frequency)):
        raise MeasureError("frequency values that are not finite")
    if start < time[0] or stop > time[-1] or stop - start < 4 / least:
        raise MeasureError(f"the span {start:g} to {stop:g} s is outside the run or too short for {least:g} Hz")
    cycles = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    grid = np.arange(start, stop, step)
    phase = 2 * np.pi * np.interp(grid, time, cycles)
    phase -= np.polyval(np.polyfit(grid - start, phase, 1), grid - start)
    weights = np.blackman(grid.size)
    spectrum = np.abs(np.fft.rfft(phase * weights)) / np.sum(weights)
    bins = np.fft.rfftfreq(grid.size, step)
    beyond = bins > least
    if not np.any(beyond):
        raise MeasureError(f"no bin beyond {least:g} Hz")
    index = np.argmax(np.where(beyond, spectrum, -1.0))
    return 20 * np.log10(max(spectrum[index], 1e-15)), bins[index]


def phase_errors(ref_edges, fb_edges, period):
    """Feedback edge less its nearest reference edge, for every feedback edge (late is positive).

    Every feedback edge must lie within a third of a period of a reference edge.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("phase errors need reference and feedback edges")
    nearest = ref_edges[np.argmin(np.abs(fb_edges[:, None] - ref_edges[None, :]), axis=1)]
    errors = fb_edges - nearest
    if np.any(np.abs(errors) > period / 3):
        raise MeasureError("a feedback edge lies far from every reference edge")
    return errors


def first_regular_edge(vco_edges, fb_edges, words, after):
    """First divider edge after a time whose next division lasts 16 + P oscillator cycles."""
    vco_edges = np.asarray(vco_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(words) != fb_edges.size:
        raise MeasureError("one word is needed for every divider edge")
    for index in range(fb_edges.size - 1):
        if fb_edges[index] <= after:
            continue
        count = np.count_nonzero((vco_edges > fb_edges[index]) & (vco_edges <= fb_edges[index + 1]))
        if count == 16 + words[index]:
            return fb_edges[index]
    raise MeasureError(f"no divider edge after {after:g} s starts a division of 16 + P cycles")


IC_LINE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.I)


def read_state(state):
    """Node voltages of a state written by ngspice's wrnodev, as text by node name, in file order."""
    values = {}
    for line in state.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line)
        if not match:
            raise MeasureError(f"unreadable line in a state: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"unreadable value in a state: {line.strip()}") from None
        if not np.isfinite(value):
            raise MeasureError(f"a state holds a value that is not finite: {line.strip()}")
        values[match.group(1)] = match.group(2)
    if not values:
        raise MeasureError("the state is empty")
    return values


def nodesets(state):
    """A state written by ngspice's wrnodev, as .nodeset lines for the next run."""
    return "".join(f".nodeset v({node})={value}\n" for node, value in read_state(state).items())


# ----------------------------------------------------------------------------
# Slips and reference ripple
# ----------------------------------------------------------------------------

def slips_read(time, ref, slip, level, cycles):
    """Slip flags read on the last cycles rising edges of ref, as the logic's input flop reads them.

    Returns the count of edges at which slip is above level.
    """
    time = np.asarray(time, dtype=float)
    slip = np.asarray(slip, dtype=float)
    if slip.shape != time.shape or not np.all(np.isfinite(slip)):
        raise MeasureError("slip must be a finite vector the length of time")
    if cycles < 1:
        raise MeasureError("slips are counted over one or more reference cycles")
    edges = rising_crossings(time, ref, level)
    if edges.size < cycles:
        raise MeasureError(f"the run holds {edges.size} reference edges, not {cycles}")
    read = np.interp(edges[-cycles:], time, slip)
    return int(np.count_nonzero(read > level))


def ripple_amplitude(time, value, frequency, span, points=400):
    """Peak amplitude of value's component at frequency over the last span of the record.

    The span is cut to whole periods ending at the last sample, resampled on a uniform
    grid of points a period, cleared of its straight-line trend, and taken through a
    single-frequency DFT. The trend is removed because a drift of the mean leaks into
    the bin by its rise over pi times the periods.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase and match the value")
    if not np.all(np.isfinite(value)):
        raise MeasureError("values that are not finite")
    if frequency <= 0 or span <= 0 or points < 8:
        raise MeasureError("a ripple needs a frequency, a span and eight or more points a period")
    periods = int(np.floor(span * frequency + 1e-6))
    if periods < 1:
        raise MeasureError(f"a span of {span:g} s holds no period of {frequency:g} Hz")
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise MeasureError(f"the record of {stop - time[0]:g} s is shorter than {periods / frequency:g} s")
    samples = periods * points
    grid = start + np.arange(samples) / (points * frequency)
    record = np.interp(grid, time, value)
    offset = grid - grid.mean()
    record = record - record.mean() - offset * np.dot(offset, record) / np.dot(offset, offset)
    turns = np.exp(-2j * np.pi * np.arange(samples) / points)
    return 2 * abs(np.dot(record, turns)) / samples


def local_gain(volts, freqs, level):
    """Slope of a piecewise-linear tuning curve at level, in Hz/V."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 2:
        raise MeasureError("a tuning curve needs two or more points, one frequency a voltage")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs)) and np.isfinite(level)):
        raise MeasureError("a tuning curve or level that is not finite")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("a tuning curve with a repeated voltage")
    if not volts[0] <= level <= volts[-1]:
        raise MeasureError(f"{level:g} V lies outside the curve's {volts[0]:g} to {volts[-1]:g} V")
    index = min(int(np.searchsorted(volts, level, side="right")) - 1, volts.size - 2)
    return (freqs[index + 1] - freqs[index]) / (volts[index + 1] - volts[index])


def sideband_dbc(amplitude, gain, frequency):
    """Narrowband FM sideband of a ripple of amplitude (V) at frequency on a control of gain (Hz/V), in dBc."""
    if not (np.isfinite(amplitude) and np.isfinite(gain) and amplitude > 0 and gain != 0 and frequency > 0):
        raise MeasureError(f"no sideband from a ripple of {amplitude:g} V at a gain of {gain:g} Hz/V")
    return 20 * np.log10(abs(gain) * amplitude / (2 * frequency))

# ----------------------------------------------------------------------------
# loop_figures.py  margin, spur and jitter figures of the loop model
# ----------------------------------------------------------------------------
import numpy as np

F_REF     = 125e6
MODULUS   = 8191
F_LOW     = 1e4          # Hz, jitter integration
F_HIGH    = F_REF / 2
SPUR_FROM = 2e6          # Hz, fractional spurs counted beyond the loop bandwidth

# Reference crystal, single-sideband
REF_AT_10K = -135.0      # dBc/Hz at 10 kHz
REF_FLOOR  = -150.0      # dBc/Hz


class FigureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Channel grid
# ----------------------------------------------------------------------------

def channel_grid():
    """3.200 to 3.360 GHz in 5 MHz steps, plus 3.2475 and 3.2525 GHz."""
    grid = [3.200e9 + 5e6 * k for k in range(33)] + [3.2475e9, 3.2525e9]
    return sorted(grid)


def channel_word(frequency):
    """Nint and X of a channel, and the frequency that they give."""
    ratio = frequency / F_REF
    nint = int(np.floor(ratio))
    x = int(round((ratio - nint) * MODULUS))
    if x == MODULUS:
        nint, x = nint + 1, 0
    if x >= MODULUS - 1:
        x = MODULUS - 2          # 8191 is not a legal word, and the modulator reserves it
    return nint, x, F_REF * (nint + x / MODULUS)


def trim_loop_gain(trim, vdd, kvco):
    """Icp Kvco at a pump trim over 100 uA x 80 MHz/V, Icp following vdd."""
    return (32 + trim) / 64 * vdd / 1.2 * kvco / 80e6


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def crossover(loop, low=1e3, high=1e9):
    """Unity-gain frequency and phase margin in degrees of an open loop loop(f)."""
    if not callable(loop):
        raise FigureError("the open loop must be a function of frequency")
    if not abs(loop(low)) > 1 > abs(loop(high)):
        raise FigureError("the open loop does not cross unity between "
                          f"{low:.3g} and {high:.3g} Hz")
    for _ in range(80):
        mid = np.sqrt(low * high)
        if abs(loop(mid)) > 1:
            low = mid
        else:
            high = mid
    fc = np.sqrt(low * high)
    value = loop(fc)
    if not np.isfinite(value):
        raise FigureError("the open loop is not finite at its crossover")
    margin = 180.0 + np.degrees(np.angle(value))
    return fc, (margin + 180.0) % 360.0 - 180.0


# ----------------------------------------------------------------------------
# Fractional spurs from a phase record
# ----------------------------------------------------------------------------

def spur_frequencies(x, harmonics=16, f_min=SPUR_FROM):
    """Offsets of the fractional spur of word x and its harmonics, folded into 0 to fref/2."""
    alpha = (x % MODULUS) / MODULUS
    found = set()
    for k in range(1, harmonics + 1):
        offset = (k * alpha) % 1.0
        offset = min(offset, 1.0 - offset) * F_REF
        if f_min < offset < F_REF / 2 * 0.98:
            found.add(round(offset, 3))
    return sorted(found)


def flat_top(size):
    n = np.arange(size)
    a = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
    return sum((-1) ** k * a[k] * np.cos(2 * np.pi * k * n / (size - 1)) for k in range(5))


def tone_dbc(phase, rate, frequency):
    """Sideband level of a phase tone at frequency, in dBc (narrowband, each sideband half the peak)."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 256:
        raise FigureError("a phase record needs 256 or more samples")
    if not np.all(np.isfinite(phase)):
        raise FigureError("the phase record holds values that are not finite")
    if not 0 < frequency < rate / 2:
        raise FigureError(f"{frequency:.4g} Hz is outside 0 to half the sample rate")
    window = flat_top(phase.size)
    detrended = phase - np.polyval(np.polyfit(np.arange(phase.size), phase, 1), np.arange(phase.size))
    k = np.arange(phase.size)
    peak = 2 * abs(np.sum(window * detrended * np.exp(-2j * np.pi * frequency * k / rate))) / np.sum(window)
    return 20 * np.log10(max(peak / 2, 1e-15))


def worst_spur(phase, rate, frequencies):
    """Highest tone among frequencies, as (dBc, Hz)."""
    if not frequencies:
        raise FigureError("no spur frequency to measure")
    levels = [(tone_dbc(phase, rate, f), f) for f in frequencies]
    return max(levels)


# ----------------------------------------------------------------------------
# Jitter budget, one-sided phase spectra at the oscillator in rad^2/Hz
# ----------------------------------------------------------------------------

def jitter(f, density, f_carrier, f_low=F_LOW, f_high=F_HIGH):
    """Seconds rms from a one-sided phase density, integrated from f_low to f_high."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise FigureError("frequency and density must be equal rising vectors")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise FigureError("the phase density holds negative or non-finite values")
    if f[0] > f_low * 1.001 or f[-1] < f_high * 0.999:
        raise FigureError(f"the density covers {f[0]:.3g} to {f[-1]:.3g} Hz, short of {f_low:.3g} to {f_high:.3g}")
    inside = (f >= f_low * 0.999) & (f <= f_high * 1.001)
    return np.sqrt(np.trapezoid(density[inside], f[inside])) / (2 * np.pi * f_carrier)


def closed_loop(open_loop_values):
    g = np.asarray(open_loop_values)
    return g / (1 + g), 1 / (1 + g)


def modulator_density(f, open_loop_values, order=3):
    """HK-MASH quantization at the oscillator, through the loop's low pass."""
    low_pass, _ = closed_loop(open_loop_values)
    shaped = 2 * (2 * np.pi) ** 2 / (12 * F_REF) * (2 * np.sin(np.pi * f / F_REF)) ** (2 * (order - 1))
    return shaped * np.abs(low_pass) ** 2


def pump_density(f, current_density, icp, n, open_loop_values):
    """Pump output current noise (A^2/Hz) referred to the oscillator's phase."""
    low_pass, _ = closed_loop(open_loop_values)
    return np.asarray(current_density) * (2 * np.pi / icp) ** 2 * n ** 2 * np.abs(low_pass) ** 2


def control_density(f, voltage_density, kvco, open_loop_values):
    """Noise on vctrl (V^2/Hz) through the oscillator gain, high-passed by the loop."""
    _, high_pass = closed_loop(open_loop_values)
    return np.asarray(voltage_density) * (kvco / f) ** 2 * np.abs(high_pass) ** 2


def reference_density(f, n, open_loop_values):
    """Crystal reference, 1/f^2 from REF_AT_10K down to REF_FLOOR, multiplied by N in band."""
    low_pass, _ = closed_loop(open_loop_values)
    ssb = 10 ** (REF_AT_10K / 10) * (1e4 / f) ** 2 + 10 ** (REF_FLOOR / 10)
    return 2 * ssb * n ** 2 * np.abs(low_pass) ** 2


def edge_density(f, sigma, n, open_loop_values):
    """White edge jitter sigma (s rms) at the phase detector, once a reference cycle."""
    low_pass, _ = closed_loop(open_loop_values)
    white = 2 * (2 * np.pi * F_REF * sigma) ** 2 / F_REF
    return white * np.ones_like(f) * n ** 2 * np.abs(low_pass) ** 2


def oscillator_density(f, ssb_at, offset, open_loop_values):
    """Free-running oscillator, 1/f^2 through ssb_at dBc/Hz at offset, high-passed by the loop."""
    _, high_pass = closed_loop(open_loop_values)
    return 2 * 10 ** (ssb_at / 10) * (offset / f) ** 2 * np.abs(high_pass) ** 2


def record_density(phase, rate):
    """One-sided density of a phase record (rad), Hann window, mean and slope removed."""
    phase = np.asarray(phase, dtype=float)
    if phase.size < 256 or not np.all(np.isfinite(phase)):
        raise FigureError("a phase record needs 256 or more finite samples")
    k = np.arange(phase.size)
    detrended = phase - np.polyval(np.polyfit(k, phase, 1), k)
    window = np.hanning(phase.size)
    spectrum = np.fft.rfft(detrended * window)
    density = 2 * np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    return np.fft.rfftfreq(phase.size, 1 / rate), density

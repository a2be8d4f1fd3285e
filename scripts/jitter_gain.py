# ----------------------------------------------------------------------------
# jitter_gain.py  jitter lines of a model run at another loop gain
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import filter_design as fd  # noqa: E402
import loop_figures as lf  # noqa: E402
from measure import MeasureError  # noqa: E402

SOURCES = ("modulator", "pump", "pfd", "filter", "divider", "oscillator", "reference")
HIGH_PASSED = ("filter", "oscillator")
CHANNEL = re.compile(r"^# jitter budget at ([\d.]+) GHz, an estimate; model phase record alone ([\d.]+) ps", re.M)


def row_of(log, ghz):
    """Oscillator gain (Hz/V) and crossover (Hz) of one channel's line in a model bench log."""
    match = re.search(rf"^# {ghz:.4f} GHz band +\d+ vlock +\S+ V Kvco +([\d.]+) MHz/V trim +\d+ fc +([\d.]+) MHz", log,
                      re.M)
    if not match:
        raise MeasureError(f"the log holds no row for {ghz:.4f} GHz")
    return float(match.group(1)) * 1e6, float(match.group(2)) * 1e6


def fitted_loop(kvco, n, fc):
    """Open loop of the nominal filter, its gain scaled so that it crosses over at fc."""
    parts = fd.design()

    def base(f):
        return fd.open_loop(parts, f, fd.ICP, kvco, n)

    low, high = 0.1, 10.0
    for _ in range(60):
        middle = np.sqrt(low * high)
        if lf.crossover(lambda f: middle * base(f))[0] < fc:
            low = middle
        else:
            high = middle
    scale = np.sqrt(low * high)
    return lambda f: scale * base(f)


def rescaled(densities, loop_values, ratio):
    """Phase densities of each source with the loop's gain times ratio.

    Sources inside the loop are low-passed and the others high-passed. The
    pump's current is referred to phase through the gain itself, so its
    density also grows as 1 / ratio squared.
    """
    if not ratio > 0:
        raise MeasureError("the gain ratio must be positive")
    loop_values = np.asarray(loop_values)
    scaled = ratio * loop_values
    low = np.abs(scaled / (1 + scaled)) ** 2 / np.abs(loop_values / (1 + loop_values)) ** 2
    high = np.abs(1 / (1 + scaled)) ** 2 / np.abs(1 / (1 + loop_values)) ** 2
    result = {}
    for name, density in densities.items():
        result[name] = np.asarray(density) * (high if name in HIGH_PASSED else low)
        if name == "pump":
            result[name] = result[name] / ratio ** 2
    return result


def read_run(folder):
    """Channel frequency, its row and the per-source phase densities of a model bench corner folder."""
    try:
        log = (folder / "command.log").read_text()
        data = np.genfromtxt(folder / "phase_noise.csv", delimiter=",", names=True)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{folder}: {error}") from error
    channel = CHANNEL.search(log)
    if not channel:
        raise MeasureError(f"{folder / 'command.log'} names no jitter channel")
    names = data.dtype.names or ()
    if "frequency_hz" not in names or any(name not in names for name in SOURCES):
        raise MeasureError(f"{folder / 'phase_noise.csv'} lacks a source column")
    if data.size < 2 or not all(np.all(np.isfinite(data[name])) for name in names):
        raise MeasureError(f"{folder / 'phase_noise.csv'} holds values that are not finite")
    ghz = float(channel.group(1))
    kvco, fc = row_of(log, ghz)
    return {"frequency": ghz * 1e9, "kvco": kvco, "fc": fc, "record": float(channel.group(2)) * 1e-12,
            "f": data["frequency_hz"], "densities": {name: data[name] for name in SOURCES}}


def lines_at(run, loop, ratio):
    """Jitter of each source and the folding line (s) with the loop's gain times ratio, and their root sum of
    squares. Folding is the model's record beyond the rescaled modulator line."""
    f = run["f"]
    lines = {name: lf.jitter(f, density, run["frequency"])
             for name, density in rescaled(run["densities"], loop(f), ratio).items()}
    lines["folding"] = np.sqrt(max(run["record"] ** 2 - lines["modulator"] ** 2, 0.0))
    return lines, float(np.sqrt(sum(value ** 2 for value in lines.values())))


def main(arguments):
    if len(arguments) < 2:
        raise MeasureError("usage: jitter_gain.py MODEL_CORNER_FOLDER RATIO...")
    run = read_run(Path(arguments[0]))
    loop = fitted_loop(run["kvco"], run["frequency"] / lf.F_REF, run["fc"])
    print(f"# {run['frequency'] / 1e9:.4f} GHz, {run['kvco'] / 1e6:.1f} MHz/V, crossover {run['fc'] / 1e6:.2f} MHz, "
          f"model record {run['record'] * 1e12:.3f} ps")
    for text in arguments[1:]:
        ratio = float(text)
        lines, total = lines_at(run, loop, ratio)
        crossing, margin = lf.crossover(lambda f: ratio * loop(f))
        print(f"gain {ratio:.3f}: fc {crossing / 1e6:.2f} MHz, margin {margin:.1f} deg, "
              + ", ".join(f"{name} {value * 1e12:.3f}" for name, value in lines.items())
              + f", total {total * 1e12:.3f} ps")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, ValueError) as error:
        print(f"jitter gain failed: {error}", file=sys.stderr)
        sys.exit(1)

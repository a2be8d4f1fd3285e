# ----------------------------------------------------------------------------
# isf.py  oscillator phase noise from kicks and device noise
# ----------------------------------------------------------------------------
import re

import numpy as np

import loop_figures as lf
from signoff_corner import BenchError

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

STEPS_PER_CYCLE = 200
START           = 9e-9          # s, tank and wells settled to well under the kick response
KICKS           = 32            # alternately tank_p and tank_n, 16 phases a node
SPACING         = 5             # whole cycles between kicks
CHARGE          = 10e-15        # C, under 1 % of the tank's charge swing
KICK_WIDTH      = 6e-12         # s, triangle base
TAIL_STEP       = 50e-6         # A, added to the 2.8 mA tail after the kicks
PHASE_POINTS    = 8             # bias points over one cycle for .noise
HARMONICS       = 5
NOISE_DECADES   = 6             # two points a decade, up to the carrier

# source groups by instance path, the rest is "other"
GROUPS = [
    ("tail",          r"^xvco\.(xmt|xmd|xmpass|xmoff|xmip|xmin)$|^xbias\."),
    ("pair",          r"^xvco\.(xq1a|xq1b|xq2a|xq2b|xrb1|xrb2|xrl\d)$"),
    ("coil",          r"^xvco\.xcoil$"),
    ("varactors",     r"^xvco\.xmv\d[pn]$"),
    ("varactor bias", r"^xvco\.(xrv\d[pn]|xrt\d)$"),
]
SOURCES = [name for name, _ in GROUPS] + ["other"]


def group(instance):
    for name, pattern in GROUPS:
        if re.search(pattern, instance):
            return name
    return "other"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def circuit(band, vctrl, vdd, nodeset):
    """Oscillator at one band and control voltage, biased and loaded as in the loop."""
    bits = [vdd if (band >> bit) & 1 else 0 for bit in range(5)]
    return f"""
vdd     vdd     0       {{vdd}}
vcc     vcc     0       {{vcc}}
vtune   tune    0       dc {vctrl:.4f} ac 1
rtune   tune    vctrl   500
vb4     b4      0       {bits[4]}
vb3     b3      0       {bits[3]}
vb2     b2      0       {bits[2]}
vb1     b1      0       {bits[1]}
vb0     b0      0       {bits[0]}
xbias   vdd ibcp ibvco ibqdiv ibbuf0 ibbuf1 ibdiv vlo vmid vhi vdd 0 bias
xq_cp   ibcp ibcp 0 0 npn13G2 Nx=1
xq_buf0 ibbuf0 ibbuf0 0 0 npn13G2 Nx=1
xq_buf1 ibbuf1 ibbuf1 0 0 npn13G2 Nx=1
xvco    vctrl b4 b3 b2 b1 b0 vdd ibvco vp vn vcc vdd 0 vco
xqdiv   vp vn ibqdiv ip in qp qn vcc 0 qdiv
xcml    vp vn 0 vdd modout dp dn ibdiv vcc vdd 0 div23_cml
* clock buffer and converter inputs, as the vco bench loads them
cip     ip      0       20f
cin     in      0       20f
cqp     qp      0       20f
cqn     qn      0       20f
cdp     dp      0       15f
cdn     dn      0       15f
{nodeset}
"""


def kick_times(frequency):
    period = 1 / frequency
    return START + np.arange(KICKS) * (SPACING + 1 / KICKS) * period


def step_time(frequency):
    return kick_times(frequency)[-1] + 8 / frequency


def kick_deck(band, vctrl, vdd, frequency, nodeset, control):
    """One transient with KICKS charge kicks, each a 1/KICKS cycle later in its own cycle than the last."""
    period = 1 / frequency
    times = kick_times(frequency)
    peak = 2 * CHARGE / KICK_WIDTH
    sources = []
    for node in ("p", "n"):
        points = ["0 0"]
        for moment in times[0 if node == "p" else 1::2]:
            start = moment - KICK_WIDTH / 2
            points.append(f"{start:.6e} 0 {moment:.6e} {peak:.6e} {start + KICK_WIDTH:.6e} 0")
        sources.append(f"ik{node}     0       xvco.tank_{node} pwl({' '.join(points)})")
    tail_at = step_time(frequency)
    sources.append(f"itail   xvco.tail 0 pwl(0 0 {tail_at:.6e} 0 {tail_at + 20e-12:.6e} {TAIL_STEP:.4e})")
    step = period / STEPS_PER_CYCLE
    stop = tail_at + 14 * period
    body = circuit(band, vctrl, vdd, nodeset) + "\n".join(sources) + f"""
* start kick and solver options as in the loop's oscillator deck
istart  xvco.tank_n xvco.tank_p pulse(0 2m 20p 10p 10p 70p 1)
.options method=trap noopiter
""" + control + f"""
save v(xvco.tank_p) v(xvco.tank_n) v(xvco.base_p) v(xvco.base_n)
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata kicks.txt v(xvco.tank_p) v(xvco.tank_n) v(xvco.base_p) v(xvco.base_n)
.endc
"""
    return body, times


def noise_deck(band, vctrl, vdd, frequency, nodeset, points, weights, control):
    """.noise at each bias point of the cycle into the held tank nodes, and on the varactor wells.

    The tank and base nodes are held at the point's voltages, so each device's
    noise reaches the tank as the current in vfp and vfn. The wells are left
    free, because a held well would short its bias noise.
    """
    first, last = frequency / 10 ** NOISE_DECADES, frequency
    fm = " + ".join(f"{weight:.5f} * (v(xvco.well{k + 1}p) + v(xvco.well{k + 1}n))" for k, weight in enumerate(weights))
    body = circuit(band, vctrl, vdd, nodeset) + f"""
* held tank and base nodes and their current sensors
vfp     xvco.tank_p 0 {points[0][0]:.5f}
vfn     xvco.tank_n 0 {points[0][1]:.5f}
vbp     xvco.base_p 0 {points[0][2]:.5f}
vbn     xvco.base_n 0 {points[0][3]:.5f}
hp      ip_sense 0 vfp 1
hn      in_sense 0 vfn 1
esum    sum_sense in_sense ip_sense 0 1
bfm     fm 0 v = {fm}
""" + control + "set filetype=ascii\n"
    analyses = 0
    for index, (tank_p, tank_n, base_p, base_n) in enumerate(points):
        body += f"alter vfp dc = {tank_p:.5f}\nalter vfn dc = {tank_n:.5f}\n"
        body += f"alter vbp dc = {base_p:.5f}\nalter vbn dc = {base_n:.5f}\n"
        outputs = [("p", "ip_sense"), ("n", "in_sense"), ("s", "sum_sense")] + ([("fm", "fm")] if index == 0 else [])
        for label, node in outputs:
            body += f"noise v({node}) vtune dec 2 {first:.4e} {last:.4e} 1\n"
            body += f"setplot noise{2 * analyses + 1}\nwrite noise_{label}{index}.raw\n"
            analyses += 1
    return body + ".endc\n"


# ----------------------------------------------------------------------------
# Kick response
# ----------------------------------------------------------------------------

def crossings(time, wave):
    """Rising and falling zero crossings, each as (time, +1 or -1)."""
    found = []
    for sign in (1, -1):
        values = sign * wave
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
        edges = time[index] - values[index] * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
        found += [(edge, sign) for edge in edges]
    found.sort()
    return np.array([edge for edge, _ in found]), np.array([sign for _, sign in found])


def kick_response(time, wave, kicks, before=3.5, after=(1.5, 4.6)):
    """Phase of each kick in its cycle (rad from the rising crossing) and the phase step it leaves (rad).

    Each step is the jump between straight lines fitted, with a common slope and
    curvature, to the crossings before and after the kick.
    """
    edges, signs = crossings(time, wave)
    if edges.size < 8:
        raise BenchError(f"the oscillator gave {edges.size} crossings")
    half = np.median(np.diff(edges))
    phases, steps = [], []
    for moment in kicks:
        rising = edges[(edges < moment) & (signs > 0)]
        if rising.size == 0:
            raise BenchError(f"no rising crossing before the kick at {moment * 1e9:.3f} ns")
        period = 2 * half
        phases.append(2 * np.pi * ((moment - rising[-1]) / period % 1))
        early = (edges > moment - before * period) & (edges < moment - 0.3 * period)
        late = (edges > moment + after[0] * period) & (edges < moment + after[1] * period)
        if early.sum() < 4 or late.sum() < 4:
            raise BenchError(f"too few crossings around the kick at {moment * 1e9:.3f} ns")
        chosen = early | late
        # counted from the first chosen crossing, so a kick midway between
        # crossings cannot split the rounding
        count = np.round((edges[chosen] - edges[chosen][0]) / half)
        design = np.column_stack([np.ones(count.size), count, count ** 2, late[chosen].astype(float),
                                  (signs[chosen] < 0).astype(float)])
        solution, *_ = np.linalg.lstsq(design, edges[chosen] - moment, rcond=None)
        steps.append(-2 * np.pi * solution[3] / period)
    return np.array(phases), np.array(steps)


def pushing(time, wave, moment, period, before=(-6.5, -0.2), after=(5.0, 13.5)):
    """Frequency change (Hz) across a step at moment, from straight fits to the crossings either side."""
    edges, signs = crossings(time, wave)
    slopes = []
    for first, last in (before, after):
        chosen = (edges > moment + first * period) & (edges < moment + last * period)
        if chosen.sum() < 6:
            raise BenchError(f"too few crossings around the tail step at {moment * 1e9:.3f} ns")
        # counted from the first chosen crossing, because a step midway between
        # crossings split the rounding and read the tail as 1174 MHz/mA
        count = np.round((edges[chosen] - edges[chosen][0]) / (period / 2))
        design = np.column_stack([np.ones(chosen.sum()), count, (signs[chosen] < 0).astype(float)])
        solution, *_ = np.linalg.lstsq(design, edges[chosen], rcond=None)
        slopes.append(solution[1])
    return 1 / (2 * slopes[1]) - 1 / (2 * slopes[0])


# ----------------------------------------------------------------------------
# Sensitivity function
# ----------------------------------------------------------------------------

def fourier_fit(phases, values, harmonics=HARMONICS):
    """Fourier coefficients (a0, a1, b1, ...) of a periodic function sampled at phases (rad)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 2:
        raise BenchError(f"{phases.size} samples for {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise BenchError("the sensitivity samples hold non-finite values")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def evaluate(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    total = coefficients[0] * np.ones_like(phases)
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        total = total + coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return total


def dc_and_rms(coefficients):
    """Mean and rms over a cycle of a Fourier series."""
    return coefficients[0], np.sqrt(coefficients[0] ** 2 + np.sum(np.asarray(coefficients[1:]) ** 2) / 2)


# ----------------------------------------------------------------------------
# Device noise
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ascii ngspice raw file, by name."""
    try:
        text = open(path).read()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    match = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)\s*\nVariables:\n(.*?)\nValues:\n(.*)",
                      text, re.S)
    if not match:
        raise BenchError(f"{path}: not an ascii raw file")
    count, points = int(match.group(1)), int(match.group(2))
    names = [line.split("\t")[2] for line in match.group(3).splitlines() if line.strip()]
    try:
        numbers = [float(word) for word in match.group(4).split()]
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    if len(names) != count or len(numbers) != points * (count + 1) or points < 1:
        raise BenchError(f"{path}: {len(numbers)} numbers for {count} vectors of {points} points")
    table = np.array(numbers).reshape(points, count + 1)[:, 1:]
    return {name: table[:, k] for k, name in enumerate(names)}


def device_densities(vectors):
    """Frequency and each device's output density squared, by instance path.

    A device's total is the vector that no other vector of the same device
    extends with an underscore, so its parts are not counted twice.
    """
    if "frequency" not in vectors:
        raise BenchError("a noise run holds no frequency vector")
    names = [name[len("onoise_"):] for name in vectors
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if not any(name != other and name.startswith(other + "_") for other in names)]
    result = {}
    for name in totals:
        parts = name.split(".")
        if len(parts) < 3:
            continue
        instance = ".".join(parts[1:-1])
        result[instance] = result.get(instance, 0) + vectors["onoise_" + name] ** 2
    if not result:
        raise BenchError("a noise run holds no device densities")
    return vectors["frequency"], result


def source_densities(runs, weights_p, weights_n, dc_gains=None):
    """Phase-rate density ((rad/s)^2/Hz) of each source group at each offset.

    runs[j] holds the device densities at bias point j for the p, n and sum
    outputs, at offsets that end with the carrier; weights_p[j] and weights_n[j]
    are the kick sensitivities (rad/C) there. The white part is the mean square
    of the weighted current at the carrier, where the coil's series loss reaches
    the tank through its reactance. The flicker part, the excess over the last
    offset below the carrier, enters through the square of its mean, and each
    device is taken as one source whose sign at n against p follows its cross
    density. A group in dc_gains (rad/s per A) takes its flicker part instead
    from the excess of the summed current through that gain.
    """
    dc_gains = dc_gains or {}
    frequency = None
    per_group = {name: None for name in SOURCES}
    instances = set().union(*(set(run["p"][1]) for run in runs))
    for instance in sorted(instances):
        coherent, square = 0.0, 0.0
        spectra = []
        for j, run in enumerate(runs):
            f, p = run["p"][0], run["p"][1].get(instance, 0.0)
            n, s = run["n"][1].get(instance, 0.0), run["s"][1].get(instance, 0.0)
            if frequency is None:
                frequency = f
            elif f.shape != frequency.shape or not np.allclose(f, frequency):
                raise BenchError("the noise runs differ in frequency")
            p, n, s = (np.broadcast_to(x, frequency.shape) for x in (p, n, s))
            cross = (s - p - n) / 2
            spectra.append((p, n, cross))
        name = group(instance)
        summed = 0.0
        for j, (p, n, cross) in enumerate(spectra):
            total = p + n + 2 * cross
            summed = summed + np.clip(total[:-1] - total[-2], 0, None) / len(runs)
            sign = np.where(cross[:-1] >= 0, 1.0, -1.0)
            excess_p = np.clip(p[:-1] - p[-2], 0, None)
            excess_n = np.clip(n[:-1] - n[-2], 0, None)
            amplitude = weights_p[j] * np.sqrt(excess_p) + weights_n[j] * sign * np.sqrt(excess_n)
            coherent = coherent + amplitude / len(runs)
            square = square + (weights_p[j] ** 2 * p[-1] + weights_n[j] ** 2 * n[-1]
                               + 2 * weights_p[j] * weights_n[j] * cross[-1]) / len(runs)
        if name in dc_gains:
            coherent = dc_gains[name] * np.sqrt(summed)
        density = np.clip(coherent ** 2 + square, 0, None)
        per_group[name] = density if per_group[name] is None else per_group[name] + density
    if frequency is None or frequency.size < 3:
        raise BenchError("the noise runs hold fewer than three frequencies")
    return frequency[:-1], {name: (value if value is not None else np.zeros(frequency.size - 1))
                            for name, value in per_group.items()}


def ssb(frequency, rate_density):
    """Single-sideband phase noise (dBc/Hz) from a phase-rate density."""
    phase = np.asarray(rate_density) / (2 * np.pi * np.asarray(frequency)) ** 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(phase / 2)


def flicker_corner(frequency, rate_density):
    """Highest offset where the phase-rate density is twice its white floor, 0 where it never is."""
    rate = np.asarray(rate_density, dtype=float)
    above = np.nonzero(rate >= 2 * rate.min())[0]
    if above.size == 0 or above[-1] + 1 >= rate.size:
        return 0.0 if above.size == 0 else float(frequency[-1])
    k = above[-1]
    logs = np.log10(np.asarray(frequency[k:k + 2], dtype=float))
    return float(10 ** np.interp(np.log10(2 * rate.min()), np.log10(rate[k:k + 2])[::-1], logs[::-1]))


def loop_density(f, offsets, ssb_dbc, open_loop_values):
    """Free-running phase noise, interpolated in log frequency, high-passed by the loop."""
    offsets = np.asarray(offsets, dtype=float)
    ssb_dbc = np.asarray(ssb_dbc, dtype=float)
    if offsets.shape != ssb_dbc.shape or offsets.size < 2 or not np.all(np.isfinite(ssb_dbc)):
        raise BenchError("the oscillator's phase noise is not a finite curve")
    if np.any(np.diff(offsets) <= 0) or offsets[0] > np.min(f) * 1.001 or offsets[-1] < np.max(f) * 0.999:
        raise BenchError(f"the oscillator's phase noise covers {offsets[0]:.3g} to {offsets[-1]:.3g} Hz only")
    level = np.interp(np.log10(f), np.log10(offsets), ssb_dbc)
    _, high_pass = lf.closed_loop(open_loop_values)
    return 2 * 10 ** (level / 10) * np.abs(high_pass) ** 2


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def varactor_shares(netlist):
    """Each varactor pair's share of the tuning gain, taken as its share of the gate width."""
    widths = {}
    for match in re.finditer(r"^xmv(\d)p\s.*?\bw=([0-9.]+)u", netlist, re.M | re.I):
        widths[int(match.group(1))] = float(match.group(2))
    if sorted(widths) != [1, 2, 3, 4, 5]:
        raise BenchError("the vco netlist does not hold varactors xmv1p to xmv5p")
    total = sum(widths.values())
    return [widths[k] / total for k in range(1, 6)]


def measure(setup, run, read_columns, control, nodeset, band, vctrl, frequency, kvco, netlist):
    """Phase noise of the oscillator at band and vctrl, by source, from one kick run and its noise runs.

    run(setup, name, body, options) runs a deck and returns (figures, folder);
    read_columns(path, count) reads a wrdata table; nodeset points the bias
    block at its running state.
    """
    body, kicks = kick_deck(band, vctrl, setup["vdd"], frequency, nodeset, control)
    _, folder = run(setup, "isf_kicks", body, "")
    time, (tank_p, tank_n, base_p, base_n) = read_columns(folder / "kicks.txt", 4)
    wave = tank_p - tank_n
    phases, steps = kick_response(time, wave, kicks)
    tail_push = pushing(time, wave, step_time(frequency), 1 / frequency) / TAIL_STEP
    sensitivity = {}
    for index, node in enumerate(("p", "n")):
        sensitivity[node] = fourier_fit(phases[index::2], steps[index::2] / CHARGE)

    # bias points over the last settled cycle before the first kick
    edges, signs = crossings(time, wave)
    rising = edges[(signs > 0) & (edges < kicks[0] - 0.5 / frequency)]
    if rising.size < 2:
        raise BenchError("no settled cycle before the first kick")
    period = rising[-1] - rising[-2]
    points_at = 2 * np.pi * (np.arange(PHASE_POINTS) + 0.5) / PHASE_POINTS
    moments = rising[-2] + points_at / (2 * np.pi) * period
    points = [tuple(float(np.interp(moment, time, trace)) for trace in (tank_p, tank_n, base_p, base_n))
              for moment in moments]
    cycle = wave[(time > rising[-2]) & (time < rising[-1])]
    amplitude = (cycle.max() - cycle.min()) / 2

    shares = varactor_shares(netlist)
    deck = noise_deck(band, vctrl, setup["vdd"], frequency, nodeset, points, [share / 2 for share in shares], control)
    _, folder = run(setup, "isf_noise", deck, ".options sparse")
    runs = []
    for index in range(PHASE_POINTS):
        runs.append({label: device_densities(read_raw(folder / f"noise_{label}{index}.raw"))
                     for label in ("p", "n", "s")})
    weights_p = evaluate(sensitivity["p"], points_at)
    weights_n = evaluate(sensitivity["n"], points_at)
    offsets, rates = source_densities(runs, weights_p, weights_n, {"tail": 2 * np.pi * tail_push})

    # varactor bias as frequency noise through each pair's share of the gain
    fm = read_raw(folder / "noise_fm0.raw")
    if "onoise_spectrum" not in fm or not np.allclose(fm["frequency"][:-1], offsets):
        raise BenchError("the well noise run holds no spectrum")
    rates["varactor bias"] = rates["varactor bias"] + (2 * np.pi * kvco) ** 2 * fm["onoise_spectrum"][:-1] ** 2
    total = sum(rates.values())
    return {
        "offsets": offsets, "rates": rates, "total": total,
        "phases": phases, "steps": steps, "sensitivity": sensitivity, "amplitude": amplitude,
        "period": period, "corner": flicker_corner(offsets, total), "tail_push": tail_push,
    }

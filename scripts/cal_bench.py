#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cal_bench.py  calibration over the channel grid at one corner
# ----------------------------------------------------------------------------
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import loop_figures as lf  # noqa: E402
from measure import MeasureError, rising_crossings  # noqa: E402
from signoff_corner import BenchError, corner, run_ngspice  # noqa: E402

LOGIC = ["sync_bits.sv", "reset_sync.sv", "edge_counter.sv", "divider.sv", "lock_detect.sv",
         "stiquad_seq.sv", "stiquad_regs.sv", "hk_mash.sv", "pword.sv", "stiquad_logic.sv"]

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

STEP          = 5e-12       # s; at 6 ps the transient stopped above 3.4 GHz at fast and hot
LEAD          = 6e-9        # s, tank start at the first point
SETTLE        = 2e-9        # s, a band step settles within about 0.2 MHz
WINDOW        = 2.5e-9      # s, frequency read over the rest of each point
BAND_EDGE     = 100e-12     # s, band bits; 30 ps edges stopped the transient at fast and hot
START_BANDS   = (16, 8, 4)  # the tank is kicked in one of these, then steps to the first point
PROBE_SPARE   = 2           # bands measured above the first that the probe puts over the grid
RESET_BAND    = 16          # the oscillator runs here from enable until the search starts
TAP_NAMES     = ("vfrc_lo", "vfrc_mid", "vfrc_hi")
STATE_TRIMMED = 8           # the sequencer waits for the RC ramp with the trim written
CAL_CYCLES    = 400000      # reference cycles, the cap of one calibration
FINE_STEP     = 0.1e6       # Hz, channel step of the sweep between the grid's channels
RANGE         = (3.20e9, 3.36e9)
FLAT_CHORDS   = 0.80        # chords about vfrc_mid of the second sweep, bands flatter than the runs give
LOGIC_JOBS    = 2           # calibrations run at a time


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def ngspice(setup, name, body):
    folder = setup["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"stiquad calibration bench {name}\n.include {setup['header']}\n"
                    f".include {setup['netlist']}\n{body}\n.end\n")
    return run_ngspice(folder, deck.name, name), folder


BIAS = """
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
ven en 0 {vdd}
xbias en ibcp ibvco ibqdiv ibbuf0 ibbuf1 ibdiv vfrc_lo vfrc_mid vfrc_hi vdd 0 bias
xdcp ibcp ibcp 0 0 sg13_lv_nmos w=10u l=2u ng=2
.nodeset v(xbias.pg)=0.76 v(xbias.ng)=0.36 v(xbias.ns)=0.12
"""


def force_taps(setup):
    """vfrc_lo, vfrc_mid and vfrc_hi of the bias block at the corner."""
    body = BIAS + """
xdvco ibvco ibvco 0 0 npn13G2 Nx=1
xdqdiv ibqdiv ibqdiv 0 0 npn13G2 Nx=1
xdbuf0 ibbuf0 ibbuf0 0 0 npn13G2 Nx=1
xdbuf1 ibbuf1 ibbuf1 0 0 npn13G2 Nx=1
xddiv ibdiv ibdiv 0 0 npn13G2 Nx=1
.control
op
print v(vfrc_lo) v(vfrc_mid) v(vfrc_hi)
.endc
"""
    output, _ = ngspice(setup, "taps", body)
    taps = []
    for name in TAP_NAMES:
        match = re.search(rf"^v\({name}\)\s*=\s*([-+0-9.eE]+)", output, re.M)
        if not match:
            raise BenchError(f"taps: no {name} printed")
        taps.append(float(match.group(1)))
    if not 0 < taps[0] < taps[1] < taps[2] < setup["vdd"]:
        raise BenchError("taps: vfrc_lo, vfrc_mid and vfrc_hi are not in order: " + ", ".join(map(str, taps)))
    return taps


def oscillator_deck(setup, points, start_band):
    """One transient through (band, vctrl) points, the oscillator loaded as in the top level."""
    span = SETTLE + WINDOW
    starts = LEAD + span * np.arange(len(points))
    tune = [f"0 {points[0][1]}"]
    levels = {bit: [f"0 {setup['vdd'] if (start_band >> bit) & 1 else 0}"] for bit in range(5)}
    for start, (band, level) in zip(starts, points):
        tune.append(f"{start + 20e-12:.4e} {level} {start + span:.4e} {level}")
        for bit in range(5):
            value = setup["vdd"] if (band >> bit) & 1 else 0
            levels[bit].append(f"{start + BAND_EDGE:.4e} {value} {start + span:.4e} {value}")
    sources = "\n".join(f"vb{bit} b{bit} 0 pwl({' '.join(levels[bit])})" for bit in range(5))
    body = BIAS + f"""
vtune tune 0 pwl({" ".join(tune)})
rtune tune vctrl 500
{sources}
xvco vctrl b4 b3 b2 b1 b0 en ibvco vp vn vcc vdd 0 vco
xqdiv vp vn ibqdiv ip in qp qn vcc 0 qdiv
xbufi ip in ibbuf0 iplus iminus vcc 0 clkbuf
xbufq qp qn ibbuf1 qplus qminus vcc 0 clkbuf
cload1 iplus 0 150f
cload2 iminus 0 150f
cload3 qplus 0 150f
cload4 qminus 0 150f
* first divider cell and its converter, as the divider chain loads them
xcml vp vn 0 mod1 mod0 c0p c0n ibdiv vcc vdd 0 div23_cml
xconv c0p c0n clk1 vcc vdd 0 cml2cmos
cclk1 clk1 0 10f
rmod1 mod1 vdd 100k
* The tank starts from its balanced operating point with one differential
* kick, as in the loop's oscillator deck. Without rshunt the operating point
* failed with div23_cml in place at slow, 125 C and vdd 1.26 V.
istart xvco.tank_n xvco.tank_p pulse(0 2m 20p 10p 10p 70p 1)
.options method=trap noopiter rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
save v(vp) v(vn)
tran {STEP:.4e} {starts[-1] + span:.4e} 0 {STEP:.4e}
let d = v(vp) - v(vn)
wrdata osc.txt d
.endc
"""
    return body, starts


def point_frequencies(time_axis, value, starts):
    """Mean frequency over the window of each point, from an even number of periods.

    The divider's first cell and the quadrature divider halve the
    oscillator, so odd and even periods differ a little, and an even count
    cancels that.
    """
    edges = rising_crossings(time_axis, value)
    result = []
    for start in starts:
        inside = edges[(edges >= start + SETTLE) & (edges <= start + SETTLE + WINDOW)]
        if inside.size % 2 == 0:
            inside = inside[:-1]
        if inside.size < 5:
            raise MeasureError(f"{inside.size} rising crossings in the point at {start * 1e9:.2f} ns")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return result


def oscillator(setup, name, points):
    """Frequency at each point. The kicked start fails in the top bands at
    fast and hot (timestep too small in the followers), so the tank starts in
    a middle band, and in a lower one if that start fails too."""
    for start_band in START_BANDS:
        body, starts = oscillator_deck(setup, points, start_band)
        try:
            _, folder = ngspice(setup, name, body)
            break
        except BenchError as error:
            print(f"# {name}: start in band {start_band} failed ({error})", flush=True)
    else:
        raise BenchError(f"{name}: the oscillator did not start in any of bands "
                         + ", ".join(map(str, START_BANDS)))
    try:
        data = np.loadtxt(folder / "osc.txt", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{name}: {error}") from error
    if data.shape[1] != 2 or data.shape[0] < 100 or data[-1, 0] < starts[-1] + SETTLE + WINDOW * 0.99:
        raise BenchError(f"{name}: osc.txt does not hold the whole run")
    try:
        return point_frequencies(data[:, 0], data[:, 1], starts)
    except MeasureError as error:
        raise BenchError(f"{name}: {error}") from error


# ----------------------------------------------------------------------------
# Band frequencies at the force taps
# ----------------------------------------------------------------------------

def candidate_bands(at_mid, frequencies):
    """The band nearest each channel at vfrc_mid and its two neighbours, which a second try can take."""
    at_mid = np.asarray(at_mid, dtype=float)
    nearest = {int(np.argmin(np.abs(at_mid - frequency))) for frequency in frequencies}
    chosen = set()
    for band in nearest:
        chosen.update(b for b in (band - 1, band, band + 1) if 0 <= b < at_mid.size)
    return sorted(chosen)


def band_table(setup, taps, channels, pool):
    """Frequency of the bands that the search visits at vfrc_mid, and of the candidate bands at all three taps.

    The search climbs from band 0 and stops at the first band at or above
    the channel, so a probe of three bands sets how far up the bands are
    measured. The top bands are left out where the grid does not need them,
    because the kicked start and the bank's steps there stop the transient
    at fast and hot.
    """
    frequencies = [f for _, _, f in map(lf.channel_word, channels)]
    low, high = min(frequencies), max(frequencies)
    probe_bands = [0, 8, 16]
    probe = oscillator(setup, "probe", [(band, taps[1]) for band in probe_bands])
    shape = np.polyfit(probe_bands, probe, 2)
    estimate = np.polyval(shape, np.arange(32))
    above = np.nonzero(estimate >= high)[0]
    top = max(RESET_BAND, min(31, (int(above[0]) if above.size else 31) + PROBE_SPARE))

    visited = list(range(top + 1))
    halves = [visited[: len(visited) // 2], visited[len(visited) // 2:]]
    jobs = [pool.submit(oscillator, setup, f"mid{k}", [(band, taps[1]) for band in half])
            for k, half in enumerate(halves)]
    at_mid = np.zeros(32)
    for half, job in zip(halves, jobs):
        at_mid[half] = job.result()
    if np.any(np.diff(at_mid[visited]) <= 0):
        raise BenchError("band frequencies at vfrc_mid do not rise with the band code: "
                         + " ".join(f"{f / 1e9:.4f}" for f in at_mid[visited]))
    if top < 31 and at_mid[top - 1] < high:
        raise BenchError(f"band {top - 1} is under the grid at vfrc_mid, and the bands above band {top} "
                         "were not measured")

    bands = candidate_bands(at_mid[: top + 1], frequencies)
    jobs = [pool.submit(oscillator, setup, name, [(band, taps[k]) for band in bands])
            for k, name in ((0, "low"), (2, "high"))]
    table = np.zeros((32, 3))
    table[:, 1] = at_mid
    for column, job in zip((0, 2), jobs):
        table[bands, column] = job.result()
    return table, bands


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

def build_logic(folder):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--cc", "--exe", "--build", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", "1",
               "-O3", "-CFLAGS", "-O2", "--top-module", "stiquad_logic", "--Mdir", str(folder / "verilator"),
               "-o", "cal_tb", *[str(ROOT / "rtl" / name) for name in LOGIC], str(ROOT / "benches/lib/cal_tb.cpp")]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("calibration testbench build failed: " + (result.stderr.strip().splitlines() or ["?"])[-1])
    return folder / "verilator" / "cal_tb"


CAL_FIELDS = ("state", "cal_fail", "fail_cause", "band", "trim", "trim_valid", "band_count",
              "chord_low", "chord_high", "cycles")


def parse_calibration(text):
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals or name not in CAL_FIELDS or not re.fullmatch(r"-?\d+", value.strip()):
            raise MeasureError(f"unparsed line from the calibration testbench: {line!r}")
        figures[name] = int(value)
    missing = [name for name in CAL_FIELDS if name not in figures]
    if missing:
        raise MeasureError("the calibration testbench printed no " + ", ".join(missing))
    return figures


def calibrate(image, table_path, word):
    run = subprocess.run([str(image), f"+table={table_path}", f"+channel={word}", f"+cycles={CAL_CYCLES}"],
                         capture_output=True, text=True)
    if run.returncode != 0:
        detail = (run.stdout + run.stderr).strip().splitlines()
        raise BenchError(f"calibration of word {word}: exit {run.returncode}: " + " / ".join(detail[-2:]))
    try:
        return parse_calibration(run.stdout)
    except MeasureError as error:
        raise BenchError(f"calibration of word {word}: {error}") from error


def refused(figures):
    """A calibration that did not reach the RC ramp with a valid trim."""
    return (figures["state"] != STATE_TRIMMED or figures["cal_fail"] != 0
            or figures["trim_valid"] != 1)


def summary(results):
    """Channels refused, and the spread of the accepted trims and lock points."""
    accepted = [(figures, vlock) for figures, vlock in results if not refused(figures)]
    figures = {"refused_channels": len(results) - len(accepted)}
    if accepted:
        figures.update({
            "trim_min": min(f["trim"] for f, _ in accepted),
            "trim_max": max(f["trim"] for f, _ in accepted),
            "lock_point_min_v": min(v for _, v in accepted),
            "lock_point_max_v": max(v for _, v in accepted),
        })
    return figures


def fine_channels():
    """Channels through the whole range in FINE_STEP, ends included."""
    count = int(round((RANGE[1] - RANGE[0]) / FINE_STEP))
    return [RANGE[0] + FINE_STEP * k for k in range(count + 1)]


def span_summary(gains, fine_results):
    """Span of the range that calibration refuses, and the spread of the loop gain.

    gains holds the loop gain of every accepted channel, grid and sweep
    alike; fine_results holds the sweep's calibrations.
    """
    if not fine_results:
        raise MeasureError("no channels in the sweep")
    if any(np.isnan(gain) for gain in gains):
        raise MeasureError("a loop gain of an accepted channel is not a number")
    figures = {"refused_span_mhz": sum(map(refused, fine_results)) * FINE_STEP / 1e6}
    if gains:
        figures.update({"loop_gain_min": min(gains), "loop_gain_max": max(gains)})
    return figures


def flattened(table, share):
    """Band table with each band's two chords scaled by share about vfrc_mid.

    A tap that was not measured stays 0.
    """
    if not 0 < share <= 1:
        raise MeasureError(f"chord share {share} is not within (0, 1]")
    table = np.asarray(table, dtype=float)
    result = table.copy()
    for column in (0, 2):
        measured = (table[:, column] > 0) & (table[:, 1] > 0)
        result[measured, column] = table[measured, 1] + share * (table[measured, column] - table[measured, 1])
    return result


def write_table(path, table):
    path.write_text("".join(f"{band} {row[0]:.6e} {row[1]:.6e} {row[2]:.6e}\n"
                            for band, row in enumerate(table)))
    return path


def lock_point(table, band, taps, frequency):
    """Control voltage where the parabola through the band's three taps meets the channel.

    Of the two roots, the one nearest vfrc_mid; nan where a tap of the band
    was not measured or the parabola misses the channel.
    """
    low, mid, high = table[band]
    if min(low, mid, high) <= 0:
        return float("nan")
    d1, d2 = mid - low, high - mid
    a, b, c = (d2 - d1) / 2, (d1 + d2) / 2, mid - frequency
    if abs(a) < 1e-9 * abs(b):
        x = -c / b
    else:
        roots = np.roots([a, b, c])
        roots = roots[np.abs(roots.imag) < 1e-12].real
        if roots.size == 0:
            return float("nan")
        x = roots[np.argmin(np.abs(roots))]
    step = (taps[2] - taps[0]) / 2
    return taps[1] + x * step


def loop_gain(table, band, taps, vlock, trim, vdd):
    """Icp Kvco over 100 uA x 80 MHz/V, with Kvco the slope of the band's parabola at vlock."""
    low, mid, high = table[band]
    if min(low, mid, high) <= 0 or np.isnan(vlock):
        return float("nan")
    step = (taps[2] - taps[0]) / 2
    d1, d2 = mid - low, high - mid
    x = (vlock - taps[1]) / step
    kvco = ((d1 + d2) / 2 + (d2 - d1) * x) / step
    return lf.trim_loop_gain(trim, vdd, kvco)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    setup = corner()
    started = time.monotonic()
    channels = lf.channel_grid()
    fine = fine_channels()

    with ThreadPoolExecutor(max_workers=2) as pool:
        image_job = pool.submit(build_logic, setup["dir"] / "logic")
        taps = force_taps(setup)
        print("# force taps " + ", ".join(f"{v:.4f}" for v in taps) + " V", flush=True)
        table, bands = band_table(setup, taps, channels + fine, pool)
        image = image_job.result()

    table_path = write_table(setup["dir"] / "bands.txt", table)
    flat_table = flattened(table, FLAT_CHORDS)
    flat_path = write_table(setup["dir"] / "bands_flat.txt", flat_table)
    print("# bands with three taps " + " ".join(map(str, sorted(bands))), flush=True)
    for band in sorted(bands):
        low, mid, high = table[band]
        print(f"# band {band}: {low / 1e9:.5f} {mid / 1e9:.5f} {high / 1e9:.5f} GHz, chords "
              f"{(mid - low) / 1e6:.2f} and {(high - mid) / 1e6:.2f} MHz", flush=True)

    def channel(frequency, bands=table, path=table_path):
        nint, x, actual = lf.channel_word(frequency)
        figures = calibrate(image, path, (nint << 13) | x)
        vlock = lock_point(bands, figures["band"], taps, actual)
        gain = float("nan") if refused(figures) else \
            loop_gain(bands, figures["band"], taps, vlock, figures["trim"], setup["vdd"])
        return actual, figures, vlock, gain

    def flat_channel(frequency):
        return channel(frequency, flat_table, flat_path)

    with ThreadPoolExecutor(max_workers=LOGIC_JOBS) as pool:
        rows = list(pool.map(channel, channels))
        fine_rows = list(pool.map(channel, fine))
        flat_rows = list(pool.map(flat_channel, fine))

    for actual, figures, vlock, gain in rows:
        verdict = (f"refused, cause {figures['fail_cause']}" if refused(figures)
                   else f"trim {figures['trim']}, loop gain {gain:.3f}")
        print(f"# {actual / 1e6:9.3f} MHz: band {figures['band']}, lock point {vlock:.3f} V, {verdict}", flush=True)
    for label, sweep in (("sweep", fine_rows), ("flat sweep", flat_rows)):
        for actual, figures, _, _ in sweep:
            if refused(figures):
                print(f"# {label} {actual / 1e6:9.3f} MHz: refused on band {figures['band']}, "
                      f"cause {figures['fail_cause']}", flush=True)

    for name, sweep in (("channels.csv", rows), ("sweep.csv", fine_rows), ("sweep_flat.csv", flat_rows)):
        with open(setup["dir"] / name, "w") as out:
            out.write("frequency_hz,band,lock_point_v,trim,loop_gain,fail_cause,chord_low,chord_high\n")
            for actual, figures, vlock, gain in sweep:
                out.write(f"{actual:.1f},{figures['band']},{vlock:.4f},{figures['trim']},{gain:.4f},"
                          f"{figures['fail_cause']},{figures['chord_low']},{figures['chord_high']}\n")

    figures = summary([(figures, vlock) for _, figures, vlock, _ in rows])
    gains = [gain for _, result, _, gain in rows + fine_rows if not refused(result)]
    flat_gains = [gain for _, result, _, gain in flat_rows if not refused(result)]
    try:
        figures.update(span_summary(gains, [result for _, result, _, _ in fine_rows]))
        flat = span_summary(flat_gains, [result for _, result, _, _ in flat_rows])
        figures["refused_span_flat_mhz"] = flat["refused_span_mhz"]
        if "loop_gain_min" in flat:
            figures["loop_gain_flat_min"] = flat["loop_gain_min"]
    except MeasureError as error:
        raise BenchError(str(error)) from error
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# CPU {usage.ru_utime + usage.ru_stime:.0f} s, wall {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"calibration bench failed: {error}", file=sys.stderr)
        sys.exit(1)
